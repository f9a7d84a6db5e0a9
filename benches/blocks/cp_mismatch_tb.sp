* cp mismatch sample: up and down currents of one pump over vctrl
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

xcp vdd_a 0 up upb dn dnb vctrl ib en cp
vforce vctrl 0 dc 0.6
.option rshunt=1e12

.control
set num_threads=1

dc vforce 0.3 0.85 0.05
let iup = -1e6*i(vforce)
let supply = v(vsup)[0]

alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vforce 0.3 0.85 0.05
let idn = 1e6*i(vforce)
let mis = 200*(dc1.iup-idn)/(dc1.iup+idn)
meas dc mismatch_030_pct find mis at=0.3
meas dc mismatch_060_pct find mis at=0.6
meas dc mismatch_085_pct find mis at=0.85
.endc
.end
