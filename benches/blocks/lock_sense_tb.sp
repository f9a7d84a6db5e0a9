lock sense bench
.include sg13g2_stdcell.spice
.include blocks/refbuf.sp
.include blocks/pfd.sp
.include blocks/lock_sense.sp
.include blocks/tspc_div2.sp
.include blocks/cp.sp

.param skew=0
.param period=5n
.csparam supply_volts={vdd}

* supplies, the lock sense on its own
vsupply supply 0 {vdd}
rsupply supply supply_l 0.3
lsupply supply_l vdd 0.5n
vaux vdd_aux 0 {vdd}

* reference from the board
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_in 50
xrefbuf vdd_aux 0 ref_in ref refbuf

* feedback as a tspc stage would drive it
vfb fb_source 0 pulse(0 {vdd} {1n+skew} 20p 20p {period/2-20p} {period})
rfb fb_source fb_in 50
xfbdrive fb fb_in vdd_aux 0 sg13g2_buf_2

xpfd vdd_aux 0 ref fb up upb dn dnb pfd
xlock vdd 0 ref fb up dn phase_ok lock_sense

* ref and fb loads
xlogicclock vdd_aux 0 ref clock_logic clock_logic_b tspc_div2
xwref ref 0 cparasitic c=20f
xwfb fb 0 cparasitic c=20f

* pump, wired as in the loop, into a filter held at mid-range
xcp vdd_aux 0 dn dnb up upb vctrl ib_cp pump_enable pump_settle cp
ibias ib_cp_sink 0 25u
xrbias ib_cp ib_cp_sink 0 rppd w=1u l=4u
venable pump_enable 0 {vdd}
vsettle settle_src 0 0
rsettle settle_src pump_settle 50
vctrl vctrl_source 0 0.6
xrctrl vctrl_source vctrl 0 rppd w=1u l=40u
xcctrl vctrl 0 cap_cmim w=40u l=40u
xwup up 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f

* logic input
xlogic phase_ok_logic phase_ok vdd_aux 0 sg13g2_buf_1
xwok phase_ok 0 cparasitic c=5f

.control
set num_threads=1
let half = supply_volts / 2
let align = 0
let skew_value = 0
let phase_ps = 0
let bit = 0
let power_uw = 0
let case = 0

* fixed cases, fb lagging, leading and aligned
let cases = vector(3)
let cases[0] = 1000
let cases[1] = -1000
let cases[2] = 0

* line the two clock pins up first, the board buffer on ref is slower than the feedback driver
tran 1p 3n 0 10p
meas tran first_ref when v(ref)=half rise=1
meas tran first_fb when v(fb)=half rise=1
let align = first_ref - first_fb

* three cycles a case, phase_ok read after the third falling ref edge has retimed
while case lt 3
  let skew_value = cases[case] * 1e-12 + align
  alterparam skew = $&skew_value
  reset
  tran 1p 15n 0 10p
  meas tran ref_rise when v(ref)=half rise=3
  meas tran fb_rise when v(fb)=half rise=3
  meas tran ok find v(phase_ok) at=14.5n
  meas tran supply_current avg i(vsupply) from=5n to=15n
  let phase_ps = (fb_rise - ref_rise) * 1e12
  let bit = ok gt half
  let power_uw = -supply_current * supply_volts * 1e6
  if case eq 0
    echo "phase_ok_lag = $&bit"
    echo "phase_lag_ps = $&phase_ps"
  end
  if case eq 1
    echo "phase_ok_lead = $&bit"
    echo "phase_lead_ps = $&phase_ps"
  end
  if case eq 2
    echo "phase_ok_aligned = $&bit"
    echo "phase_aligned_ps = $&phase_ps"
  end
  let case = case + 1
end
echo "power_uw = $&power_uw"
.endc
.end
