pfd overlap and dead-zone bench
.include sg13g2_stdcell.spice
.include blocks/refbuf.sp
.include blocks/pfd.sp
.include blocks/lock_sense.sp
.include blocks/tspc_div2.sp
.include blocks/cp.sp

.param skew=0
.param period=5n
.csparam supply_volts={vdd}

* supplies, the pfd on its own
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

xpfd vdd 0 ref fb up upb dn dnb pfd

* ref and fb loads
xlogicclock vdd_aux 0 ref clock_logic clock_logic_b tspc_div2
xlock vdd_aux 0 ref fb up dn phase_ok lock_sense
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

.control
set num_threads=1
let half = supply_volts / 2

* offsets from -200 ps, since compose folds a list of negative numbers into one sum
compose steps values 0 50 100 130 150 170 180 190 195 200 205 210 220 230 250 270 300 350 400
let skews = steps - 200
let points = length(skews)
let phase = vector(points)
let width = vector(points)
let overlap = vector(points)
let power = vector(points)
let point_phase = 0
let point_width = 0

let skew_value = 0
let index = 0
let align = 0

* line the two clock pins up first, the board buffer on ref is slower than the feedback driver
tran 1p 7n 0 5p
meas tran first_ref when v(ref)=half rise=1
meas tran first_fb when v(fb)=half rise=1
let align = first_ref - first_fb

while index lt points
  let skew_value = skews[index] * 1e-12 + align
  alterparam skew = $&skew_value
  reset
  tran 1p 12n 0 2p
  meas tran ref_rise when v(ref)=half rise=1 td=5.5n
  meas tran fb_rise when v(fb)=half rise=1 td=5.5n
  meas tran up_rise when v(up)=half rise=1 td=5.5n
  meas tran up_fall when v(up)=half fall=1 td=5.5n
  meas tran dn_rise when v(dn)=half rise=1 td=5.5n
  meas tran dn_fall when v(dn)=half fall=1 td=5.5n
  meas tran up_area integ v(up) from=5.5n to=10.5n
  meas tran dn_area integ v(dn) from=5.5n to=10.5n
  meas tran supply_current avg i(vsupply) from=5.5n to=10.5n
  let phase[index] = (fb_rise - ref_rise) * 1e12
  let width[index] = (up_area - dn_area) / supply_volts * 1e12
  let overlap[index] = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
  let power[index] = -supply_current * supply_volts * 1e6
  let point_phase = phase[index]
  let point_width = width[index]
  echo "phase_ps = $&point_phase width_difference_ps = $&point_width"
  let index = index + 1
end

* overlap and power at the point nearest zero
let nearest = 9
let overlap_ps = overlap[nearest]
let power_uw = power[nearest]
echo "overlap_ps = $&overlap_ps"
echo "power_uw = $&power_uw"

* dead-zone gain, a straight-line fit over the whole sweep and over +-25 ps
let slope_all = (mean(phase * width) - mean(phase) * mean(width)) / (mean(phase * phase) - mean(phase) ^ 2)
let centre_phase = phase[6,12]
let centre_width = width[6,12]
let slope_centre = (mean(centre_phase * centre_width) - mean(centre_phase) * mean(centre_width)) / (mean(centre_phase * centre_phase) - mean(centre_phase) ^ 2)
let offset_ps = mean(centre_width) - slope_centre * mean(centre_phase)
let residual = width - slope_all * phase - (mean(width) - slope_all * mean(phase))
let linearity_error_ps = vecmax(abs(residual))
let local = (width[1,18] - width[0,17]) / (phase[1,18] - phase[0,17])
let gain_min = vecmin(local)
let gain_max = vecmax(local)
echo "dead_zone_gain = $&slope_all"
echo "dead_zone_gain_centre = $&slope_centre"
echo "local_gain_min = $&gain_min"
echo "local_gain_max = $&gain_max"
echo "linearity_error_ps = $&linearity_error_ps"
echo "offset_ps = $&offset_ps"
.endc
.end
