* lpf testbench: transimpedance from vctrl to vtune, window taps, hold settling and leakage
.include sg13g2_stdcell.spice
.include blocks/lpf.sp
.include blocks/vco_core.sp
.include blocks/comparator.sp

* supply
vsup vsup 0 dc {vdd}
rsup vsup vsup_l 0.3
lsup vsup_l vdd 0.5n

* logic level hold, released in the ac and leakage copies
vlo lo_src 0 dc 0
rlo lo_src lo 50

* ac copy, pump current injected at vctrl
iin 0 vctrl dc 0 ac 1
vpre vpre 0 dc 0.6
xlpf vdd 0 vctrl vtune vpre lo vlow vhigh lpf
xw_vctrl vctrl 0 cparasitic c=20f
xw_vtune vtune 0 cparasitic c=30f

* vtune loads, the oscillator core switched off (its rf bypass and varactor sections),
* and the two window comparators, idle between strobes, on vctrl as in the pll level
xcore vdd 0 tankp tankn tail vtune ib_core 0 0 0 0 0 lo ib_core vco_core
vsup_cmp vdd_cmp 0 dc {vdd}
icmp vdd_cmp ib_cmp dc 20u
xchigh vdd_cmp 0 vctrl vhigh lo high_out ib_cmp comparator
xclow vdd_cmp 0 vctrl vlow lo low_out ib_cmp comparator
xw_vlow vlow 0 cparasitic c=5f
xw_vhigh vhigh 0 cparasitic c=5f

* off leakage of the hold switch, both directions at the window ends
vleak_hi lk_hi 0 dc 0.85
vleak_lo lk_lo 0 dc 0.3
vamp_hi lk_lo pre_hi dc 0
vamp_lo lk_hi pre_lo dc 0
xlpf_hi vdd 0 lk_hi vt_hi pre_hi lo vl_hi vh_hi lpf
xlpf_lo vdd 0 lk_lo vt_lo pre_lo lo vl_lo vh_lo lpf

* hold copy, vctrl starts at 0.3 v and is tied to 0.6 v from 10 ns
vhold_src hold_src 0 dc {vdd} pulse({vdd} 0 10n 25p 25p 10u 20u)
rhold hold_src hold_in 50
xdrv_hold hold hold_in vdd 0 sg13g2_inv_1
xlpf_hold vdd 0 vc_hold vt_hold vpre hold vl_hold vh_hold lpf
xvar_hold vt_hold 0 cap_cmim w=9.6u l=9.6u
.ic v(vc_hold)=0.3 v(xlpf_hold.zero)=0.3 v(vt_hold)=0.3

.option rshunt=1e12

.control
set num_threads=1

op
let vlow_v = v(vlow)
let vhigh_v = v(vhigh)
let leak_out_pa = -1e12*i(vamp_hi)
let leak_in_pa = 1e12*i(vamp_lo)
let divider_ua = -1e6*i(vsup)/4
let power_uw = -1e6*i(vsup)*v(vsup)/4
echo "vlow_v = $&vlow_v"
echo "vhigh_v = $&vhigh_v"
let window_v = vhigh_v - vlow_v
echo "window_v = $&window_v"
echo "hold_leak_out_pa = $&leak_out_pa"
echo "hold_leak_in_pa = $&leak_in_pa"
echo "divider_ua = $&divider_ua"
echo "power_uw = $&power_uw"

ac dec 50 1k 1g
let zero_ratio = db(v(xlpf.zero)) - db(v(vctrl))
let pole3_ratio = db(v(vtune)) - db(v(vctrl))
let vctrl_phase = 180/pi*cph(v(vctrl))
meas ac zero_hz when zero_ratio=-3.0103
meas ac pole3_hz when pole3_ratio=-3.0103
let zero_khz = zero_hz / 1e3
echo "zero_khz = $&zero_khz"
meas ac phase_peak_deg max vctrl_phase from=100k to=20meg
let phase_near = vctrl_phase - phase_peak_deg + 1
meas ac phase_rise_hz when phase_near=0 rise=1
meas ac phase_fall_hz when phase_near=0 fall=1
let zmag = mag(v(vctrl))
meas ac z_low find zmag at=1k
let pole2_hz = phase_rise_hz*phase_fall_hz/zero_hz
let ctot_pf = 1e12/(2*pi*1e3*z_low)
echo "pole2_hz = $&pole2_hz"
echo "ctot_pf = $&ctot_pf"

tran 50p 3u 0 1n
let hold_error = v(vc_hold) - v(vpre)
meas tran hold_settle_10mv_s when hold_error=-10m cross=last
meas tran hold_settle_1mv_s when hold_error=-1m cross=last
meas tran hold_error_end find hold_error at=3u
let hold_end_mv = 1e3*hold_error_end
echo "hold_error_end_mv = $&hold_end_mv"
.endc
.end
