vco level, free running at one band, trim code and vtune
.param band=9 trim=16 vtune=0.6 tstop=30n tmeas=3n
.param ibias=100u
.csparam tstop={tstop}
.csparam tmeas={tmeas}
.csparam vsupply={vdd}

.include sg13g2_stdcell.spice
.include blocks/vco_core.sp
.include blocks/tail_filter.sp
.include blocks/cap_bank.sp
.include blocks/coil.sp
.include blocks/trim_sense.sp
.include blocks/vco.sp
.include blocks/div_cml2.sp
.include blocks/cml2cmos.sp
.include blocks/lpf.sp

* supplies
vsup vsup 0 dc {vdd}
rsup vsup vsup1 0.3
lsup vsup1 vdda 0.5n
vsupd vsupd 0 dc {vdd}
rsupd vsupd vsupd1 0.3
lsupd vsupd1 vddd 0.5n
vdig vdig 0 dc {vdd}

* bias block's sinks and sources, from the v/r reference and the beta multiplier
vib ib_vco ib_sense dc 0
iib ib_sense 0 dc {ibias}
iibc vddd ib_cml dc 100u

* vtune through the filter, its hold switch closed to vpreset
vpre preset_src 0 dc {vtune}
rpre preset_src vpreset 1k
vhold hold_src 0 dc {vdd}
rhold hold_src hold 100
xlpf vsup1 0 vctrl vtune vpreset hold vlow vhigh lpf
xwctrl vctrl 0 cparasitic c=20f
xwtune vtune 0 cparasitic c=30f

* control bits through kit buffers
ven en_in 0 dc {vdd}
xben en en_in vdig 0 sg13g2_buf_1
vsettle settle_in 0 dc 0
xbsettle bias_settle settle_in vdig 0 sg13g2_buf_1
vb3 b3_in 0 dc {vdd*floor(band/8)}
vb2 b2_in 0 dc {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1_in 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0_in 0 dc {vdd*(band-2*floor(band/2))}
xbb3 band3 b3_in vdig 0 sg13g2_buf_1
xbb2 band2 b2_in vdig 0 sg13g2_buf_1
xbb1 band1 b1_in vdig 0 sg13g2_buf_1
xbb0 band0 b0_in vdig 0 sg13g2_buf_1
vt4 t4_in 0 dc {vdd*floor(trim/16)}
vt3 t3_in 0 dc {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 t2_in 0 dc {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 t1_in 0 dc {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0_in 0 dc {vdd*(trim-2*floor(trim/2))}
xbt4 trim4 t4_in vdig 0 sg13g2_buf_1
xbt3 trim3 t3_in vdig 0 sg13g2_buf_1
xbt2 trim2 t2_in vdig 0 sg13g2_buf_1
xbt1 trim1 t1_in vdig 0 sg13g2_buf_1
xbt0 trim0 t0_in vdig 0 sg13g2_buf_1

* oscillator
xvco vdda 0 vtune ib_vco trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 en tankp tankn tail vcm vhalf bias_settle vco

* divider on the tank, with its own load
xwlp tankp 0 cparasitic c=5f
xwln tankn 0 cparasitic c=5f
xdiv vddd 0 tankp tankn divp divn ib_cml div_cml2
xwdp divp 0 cparasitic c=5f
xwdn divn 0 cparasitic c=5f
xconv vddd 0 divp divn clk3g2 cml2cmos
xwclk clk3g2 0 cparasitic c=10f
xload clk3g2_out clk3g2 vdig 0 sg13g2_buf_1

* start-up kick, released after the operating point
.ic v(tankp)=0.55 v(tankn)=0.45 v(vctrl)={vtune} v(vtune)={vtune} v(xlpf.zero)={vtune}

* some mismatch seeds leave an rppd internal node singular at the first
* operating-point step, so every node gets a 1 tohm shunt
.option rshunt=1e12

.control
set num_threads=1
tran 2.5p $&tstop 0 2.5p
let vdiff = v(tankp) - v(tankn)
let vsense = v(vcm) - v(vhalf)
let vbalance = (v(tankp) + v(tankn))/2 - v(tail)/2
let tend = $&tstop
let tfrom = tend - $&tmeas

* figures over ten whole cycles at the end
meas tran tcross1 when vdiff=0 rise=1 td=$&tfrom
meas tran tcross11 when vdiff=0 rise=11 td=$&tfrom
let cycles_from = tcross1
let cycles_to = tcross11
meas tran swing_pp pp vdiff from=$&cycles_from to=$&cycles_to
meas tran tail_avg avg v(tail) from=$&cycles_from to=$&cycles_to
meas tran vtune_avg avg v(vtune) from=$&cycles_from to=$&cycles_to
meas tran vtune_ripple pp v(vtune) from=$&cycles_from to=$&cycles_to
meas tran sense_avg avg vsense from=$&cycles_from to=$&cycles_to
meas tran balance_avg avg vbalance from=$&cycles_from to=$&cycles_to
meas tran ibias_avg avg i(vib) from=$&cycles_from to=$&cycles_to
meas tran vcm_ripple pp v(vcm) from=$&cycles_from to=$&cycles_to
meas tran isup_avg avg i(vsup) from=$&cycles_from to=$&cycles_to
let freq_ghz = 10/(tcross11-tcross1)/1e9
let swing_vpp = swing_pp
let tail_v = tail_avg
let headroom_v = $&vsupply - tail_avg
let vcm_minus_vhalf_mv = sense_avg*1000
let cm_error_mv = balance_avg*1000
let ibias_ua = ibias_avg*1e6
let vcm_ripple_mv = vcm_ripple*1000
let idd_ma = -isup_avg*1000
echo freq_ghz = $&freq_ghz
echo swing_vpp = $&swing_vpp
echo tail_v = $&tail_v
let vtune_v = vtune_avg
let vtune_ripple_mv = vtune_ripple*1000
echo vtune_v = $&vtune_v
echo vtune_ripple_mv = $&vtune_ripple_mv
echo headroom_v = $&headroom_v
echo vcm_minus_vhalf_mv = $&vcm_minus_vhalf_mv
echo cm_error_mv = $&cm_error_mv
echo ibias_ua = $&ibias_ua
echo vcm_ripple_mv = $&vcm_ripple_mv
echo idd_ma = $&idd_ma
.endc
.end
