lock sense threshold bench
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
let good = 0
let bad = 0
let good_phase = 0
let bad_phase = 0
let trial = 0
let step = 0
let threshold = 0
let side = 1

* line the two clock pins up first, the board buffer on ref is slower than the feedback driver
tran 1p 7n 0 5p
meas tran first_ref when v(ref)=half rise=1
meas tran first_fb when v(fb)=half rise=1
let align = first_ref - first_fb

* bisection on each side of lock, seven steps from 500 ps
let side = 1
while side gt -2
  let good = 0
  let bad = side * 500
  let good_phase = 0
  let bad_phase = 0
  let step = 0
  while step lt 7
    let trial = (good + bad) / 2
    let skew_value = trial * 1e-12 + align
    alterparam skew = $&skew_value
    reset
    tran 1p 25n 0 5p
    meas tran ref_rise when v(ref)=half rise=4
    meas tran fb_rise when v(fb)=half rise=4
    meas tran ok find v(phase_ok) at=24.5n
    if ok gt half
      let good = trial
      let good_phase = (fb_rise - ref_rise) * 1e12
    else
      let bad = trial
      let bad_phase = (fb_rise - ref_rise) * 1e12
    end
    let step = step + 1
  end
  let threshold = (good_phase + bad_phase) / 2
  if side gt 0
    echo "threshold_lag_ps = $&threshold"
  else
    echo "threshold_lead_ps = $&threshold"
  end
  let side = side - 2
end
.endc
.end
