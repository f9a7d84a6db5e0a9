* cp mismatch: up and down currents of one pump over vctrl, 30 samples with fixed seeds
* run with python3 -m fabclk.run benches/blocks/cp_mismatch_tb.sp --mismatch
.include sg13g2_stdcell.spice
.include blocks/cp.sp

vsup vsup 0 dc {vdd}
rsup vsup vsup_l 0.3
lsup vsup_l vdd_a 0.5n

ibias ibx 0 dc 25u
xrb ib ibx 0 rppd w=1u l=4u

ven en_src 0 dc {vdd}
ren en_src en 50
vup up_src 0 dc {vdd}
rup up_src up 50
vupb upb_src 0 dc 0
rupb upb_src upb 50
vdn dn_src 0 dc 0
rdn dn_src dn 50
vdnb dnb_src 0 dc {vdd}
rdnb dnb_src dnb 50
vsettle settle_src 0 dc 0
rsettle settle_src settle 50

xcp vdd_a 0 up upb dn dnb vctrl ib en settle cp
vforce vctrl 0 dc 0.6
.option rshunt=1e12
.csparam supply_volts={vdd}

.control
set num_threads=1
let samples = 30
let mismatch_030 = vector(samples)
let mismatch_060 = vector(samples)
let mismatch_085 = vector(samples)
let iup_keep = vector(12)

* fixed seeds, one a sample; mc_source re-reads the deck so that agauss draws again
let sample = 0
while sample lt samples
  let seed = 101 + sample
  setseed $&seed
  mc_source
  alter vup dc = $&supply_volts
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&supply_volts
  dc vforce 0.3 0.85 0.05
  let iup = -1e6*i(vforce)
  let point = 0
  while point lt 12
    let iup_keep[point] = iup[point]
    let point = point + 1
  end
  alter vup dc = 0
  alter vupb dc = $&supply_volts
  alter vdn dc = $&supply_volts
  alter vdnb dc = 0
  dc vforce 0.3 0.85 0.05
  let idn = 1e6*i(vforce)
  let mis = 200*(iup_keep-idn)/(iup_keep+idn)
  let mismatch_030[sample] = mis[0]
  let mismatch_060[sample] = mis[6]
  let mismatch_085[sample] = mis[11]
  let sample = sample + 1
end

let three_sigma_030_pct = 3*sqrt(mean(mismatch_030^2) - mean(mismatch_030)^2)
let three_sigma_060_pct = 3*sqrt(mean(mismatch_060^2) - mean(mismatch_060)^2)
let three_sigma_085_pct = 3*sqrt(mean(mismatch_085^2) - mean(mismatch_085)^2)
let worst_030_pct = vecmax(abs(mismatch_030))
let worst_060_pct = vecmax(abs(mismatch_060))
let worst_085_pct = vecmax(abs(mismatch_085))
echo "three_sigma_030_pct = $&three_sigma_030_pct"
echo "three_sigma_060_pct = $&three_sigma_060_pct"
echo "three_sigma_085_pct = $&three_sigma_085_pct"
echo "worst_030_pct = $&worst_030_pct"
echo "worst_060_pct = $&worst_060_pct"
echo "worst_085_pct = $&worst_085_pct"
.endc
.end
