reference buffer bench
.include sg13g2_stdcell.spice
.include blocks/refbuf.sp
.include blocks/pfd.sp
.include blocks/lock_sense.sp
.include blocks/tspc_div2.sp
.include blocks/decoupling.sp

.param period=5n
.csparam supply_volts={vdd}

* switching domain through its supply and ground leads, with the pll level's decoupling
* and that of the switching neighbours; the two buffers under test share it with their loads
vsupply supply 0 {vdd}
rsupply supply supply_l 0.3
lsupply supply_l vdd 0.5n
rground 0 ground_l 0.3
lground ground_l vss 0.5n
xdswitch1 vdd vss decoupling
xdswitch2 vdd vss decoupling
xdcp vdd dcp cap_cmim w=50u l=50u
xrcp dcp vss vss rppd w=20u l=0.5u
xddiv16 vdd vss cap_cmim w=20u l=20u
xdcmp1 vdd vss cap_cmim w=12u l=12u
xdcmp2 vdd vss cap_cmim w=12u l=12u
xdcmp3 vdd vss cap_cmim w=12u l=12u
vmeter vdd vdd_dut 0

* square input, 100 ps edges from a 50 ohm board source
vsquare square_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rsquare square_source square_in 50
xsquare vdd_dut vss square_in ref_square refbuf

* sine input, 0.6 v peak around 0.6 v
vsine sine_source 0 sin(0.6 0.6 200meg 1n)
rsine sine_source sine_in 50
xsine vdd_dut vss sine_in ref_sine refbuf

* feedback clock for the two pfd loads
vfb fb_source 0 pulse(0 {vdd} 1.2n 20p 20p {period/2-20p} {period})
rfb fb_source fb_in 50
xfbdrive fb fb_in vdd vss sg13g2_buf_2

* loads of each buffer: pfd, lock sense, the logic clock divider behind its kit buffer, wire
xpfd_square vdd vss ref_square fb up_square upb_square dn_square dnb_square pfd
xlock_square vdd vss ref_square fb up_square dn_square ok_square lock_sense
xlogic_square ref_logic_square ref_square vdd vss sg13g2_buf_1
xtspc_square vdd vss ref_logic_square clock_square clockb_square tspc_div2
xw_square ref_square vss cparasitic c=20f
xpfd_sine vdd vss ref_sine fb up_sine upb_sine dn_sine dnb_sine pfd
xlock_sine vdd vss ref_sine fb up_sine dn_sine ok_sine lock_sense
xlogic_sine ref_logic_sine ref_sine vdd vss sg13g2_buf_1
xtspc_sine vdd vss ref_logic_sine clock_sine clockb_sine tspc_div2
xw_sine ref_sine vss cparasitic c=20f

.control
set num_threads=1
let half = supply_volts / 2
let low = supply_volts * 0.2
let high = supply_volts * 0.8
tran 1p 18n 0 5p
meas tran supply_current avg i(vmeter) from=6n to=16n
let power_uw = supply_current * supply_volts * 1e6 / 2
echo "power_uw_each = $&power_uw"
foreach name square sine
  meas tran in_rise when v({$name}_in)=0.6 rise=1 td=10n
  meas tran out_rise when v(ref_{$name})=half rise=1 td=10n
  meas tran out_fall when v(ref_{$name})=half fall=1 td=10n
  meas tran out_next when v(ref_{$name})=half rise=2 td=10n
  meas tran edge_low when v(ref_{$name})=low rise=1 td=10n
  meas tran edge_high when v(ref_{$name})=high rise=1 td=10n
  meas tran swing_low min v(ref_{$name}) from=10n to=16n
  meas tran swing_high max v(ref_{$name}) from=10n to=16n
  meas tran in_next when v({$name}_in)=0.6 rise=2 td=10n
  let delay_ps = (out_rise - in_rise) * 1e12
  let alternation_ps = ((out_next - in_next) - (out_rise - in_rise)) * 1e12
  let rise_ps = (edge_high - edge_low) * 1e12
  let duty_pct = (out_fall - out_rise) / (out_next - out_rise) * 100
  echo "delay_ps_$name = $&delay_ps"
  echo "alternation_ps_$name = $&alternation_ps"
  echo "rise_20_80_ps_$name = $&rise_ps"
  echo "duty_pct_$name = $&duty_pct"
  echo "low_v_$name = $&swing_low"
  echo "high_v_$name = $&swing_high"
end
.endc
.end
