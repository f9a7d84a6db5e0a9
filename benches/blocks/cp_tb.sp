* cp testbench: static up and down currents, and net charge per reference cycle into the loop filter
.include sg13g2_stdcell.spice
.include blocks/cp.sp
.include blocks/lpf.sp

.param tref=5n width=150p edge=25p start=1n

* supplies
vsup vsup 0 dc {vdd}
rsup vsup vsup_l 0.3
lsup vsup_l vdd_a 0.5n
vsup_dc vsup_dc 0 dc {vdd}
rsup_dc vsup_dc vsup_dcl 0.3
lsup_dc vsup_dcl vdd_d 0.5n

* bias current, sunk as the bias block will
ibias_dc ibx_dc 0 dc 25u
xrb_dc ib_dc ibx_dc 0 rppd w=1u l=4u
ibias_up ibx_up 0 dc 25u
xrb_up ib_up ibx_up 0 rppd w=1u l=4u
ibias ibx 0 dc 25u
xrb ib ibx 0 rppd w=1u l=4u

* static pumps, one steering up and one steering down into a swept vctrl
ven en_src 0 dc {vdd}
ren en_src en 50
vhi hi_src 0 dc {vdd}
rhi hi_src hi 50
vlo lo_src 0 dc 0
rlo lo_src lo 50
xcp_up vdd_d 0 hi lo lo hi vup ib_up en lo cp
xcp_dn vdd_d 0 lo hi hi lo vdn ib_dc en lo cp
vforce vforce 0 dc 0.6
vamp_up vforce vup dc 0
vamp_dn vforce vdn dc 0

* both sides asserted with en low
vlo_en lo_en_src 0 dc 0
rlo_en lo_en_src en_lo 50
ibias_off ibx_off 0 dc 25u
xrb_off ib_off ibx_off 0 rppd w=1u l=4u
xcp_off vdd_d 0 hi lo hi lo voff ib_off en_lo lo cp
vamp_off vforce voff dc 0

* pfd-like pulses, both sides high for 150 ps each reference cycle
vp_on p_on 0 dc 0 pulse(0 {vdd} {start} {edge} {edge} {width} {tref})
vp_off p_off 0 dc {vdd} pulse({vdd} 0 {start} {edge} {edge} {width} {tref})
rp_up p_off up_in 50
rp_upb p_on upb_in 50
rp_dn p_off dn_in 50
rp_dnb p_on dnb_in 50
xdrv_up up up_in vdd_d 0 sg13g2_inv_2
xdrv_upb upb upb_in vdd_d 0 sg13g2_inv_2
xdrv_dn dn dn_in vdd_d 0 sg13g2_inv_2
xdrv_dnb dnb dnb_in vdd_d 0 sg13g2_inv_2
xw_up up 0 cparasitic c=5f
xw_upb upb 0 cparasitic c=5f
xw_dn dn 0 cparasitic c=5f
xw_dnb dnb 0 cparasitic c=5f

* pump into the filter, with vtune loaded as by the varactor and the window comparators
* the pump is enabled at 18.5 ns, between two reference edges, as when the loop closes
ven_tr en_tr_src 0 dc 0 pulse(0 {vdd} 18.5n {edge} {edge} 1u 2u)
ren_tr en_tr_src en_tr 50
xcp vdd_a 0 up upb dn dnb vctrl_cp ib en_tr lo cp
vamp vctrl_cp vctrl dc 0
xw_vctrl vctrl 0 cparasitic c=10f
vpre vpre 0 dc 0.6
xlpf vdd_d 0 vctrl vtune vpre lo vlow vhigh lpf
xvar vtune 0 cap_cmim w=13.4u l=13.4u
xw_vtune vtune 0 cparasitic c=30f

.ic v(vctrl)=0.6 v(xlpf.zero)=0.6 v(vtune)=0.6 v(xcp.dummy)=0.6

* keeps the floating filter nodes defined in the dc sweep
.option rshunt=1e12

.control
set num_threads=1

dc vforce 0.1 1.1 0.005
let iup = -1e6*i(vamp_up)
let idn = 1e6*i(vamp_dn)
let mis = 200*(iup-idn)/(iup+idn)
meas dc iup_030_ua find iup at=0.3
meas dc idn_030_ua find idn at=0.3
meas dc mismatch_030_pct find mis at=0.3
meas dc iup_045_ua find iup at=0.45
meas dc idn_045_ua find idn at=0.45
meas dc mismatch_045_pct find mis at=0.45
meas dc iup_060_ua find iup at=0.6
meas dc idn_060_ua find idn at=0.6
meas dc mismatch_060_pct find mis at=0.6
meas dc iup_075_ua find iup at=0.75
meas dc idn_075_ua find idn at=0.75
meas dc mismatch_075_pct find mis at=0.75
meas dc iup_085_ua find iup at=0.85
meas dc idn_085_ua find idn at=0.85
meas dc mismatch_085_pct find mis at=0.85
let ioff = -1e9*i(vamp_off)
meas dc off_current_na find ioff at=0.6
let up_margin = iup - 0.98*iup_060_ua
let dn_margin = idn - 0.98*idn_060_ua
meas dc up_compliance_v when up_margin=0 fall=last
meas dc dn_compliance_v when dn_margin=0 rise=1

tran 2p 106.5n 0 5p
meas tran wake integ i(vamp) from=10n to=26n
meas tran wake_min min v(vctrl) from=10n to=26n
meas tran wake_max max v(vctrl) from=10n to=26n
meas tran charge integ i(vamp) from=26n to=106n
meas tran vctrl_start find v(vctrl) at=26n
meas tran vctrl_end find v(vctrl) at=106n
meas tran isup avg i(vsup) from=26n to=106n
meas tran vsupply avg v(vsup) from=26n to=106n
meas tran dummy_error avg v(xcp.dummy) from=26n to=106n
meas tran vctrl_avg avg v(vctrl) from=26n to=106n
let wake_fc = 1e15*wake
let wake_swing_mv = 1e3*(wake_max-wake_min)
echo "wake_charge_fc = $&wake_fc"
echo "wake_swing_mv = $&wake_swing_mv"
let charge_fc = 1e15*charge/16
let offset_ps = 1e12*charge/16/600u
let drift_mv = 1e3*(vctrl_end-vctrl_start)
let power_uw = -1e6*isup*vsupply
let dummy_mv = 1e3*(dummy_error-vctrl_avg)
echo "net_charge_fc = $&charge_fc"
echo "equivalent_offset_ps = $&offset_ps"
echo "vctrl_drift_mv = $&drift_mv"
echo "dummy_error_mv = $&dummy_mv"
echo "power_uw = $&power_uw"
.endc
.end
