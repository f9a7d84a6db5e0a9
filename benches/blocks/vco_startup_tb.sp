vco small-signal start-up gain at the operating point
.param band=9 trim=16 vtune=0.6
.param ibias=100u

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
iib ib_vco 0 dc {ibias}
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

* differential test current
iinj tankn tankp dc 0 ac 1

.control
set num_threads=1
op
* segments switched off carry no current and add no gm
let gmn = @n.xvco.xcore.xmn1.nsg13_lv_nmos[gm]
let gmn = gmn + @n.xvco.xcore.xms41.nsg13_lv_nmos[gm] + @n.xvco.xcore.xms31.nsg13_lv_nmos[gm]
let gmn = gmn + @n.xvco.xcore.xms21.nsg13_lv_nmos[gm] + @n.xvco.xcore.xms11.nsg13_lv_nmos[gm]
let gmn = gmn + @n.xvco.xcore.xms01.nsg13_lv_nmos[gm]
let gmp = @n.xvco.xcore.xmp1.nsg13_lv_pmos[gm]
let gmn_ms = gmn*1000
let gmp_ms = gmp*1000
let gm_ratio = gmn/gmp
echo gmn_ms = $&gmn_ms
echo gmp_ms = $&gmp_ms
echo gm_ratio = $&gm_ratio
let tail_op_v = v(tail)
let itail_op_ma = @n.xvco.xcore.xmt.nsg13_lv_pmos[ids]*1000
echo tail_op_v = $&tail_op_v
echo itail_op_ma = $&itail_op_ma
* the op plot is left behind by ac, so carry the sum as a variable
let gactive = (gmn + gmp)/2
set gactive = $&gactive

ac lin 601 5e9 8e9
let ydiff = 1/(v(tankp) - v(tankn))
let yim = imag(ydiff)
let yre = real(ydiff)
meas ac fres when yim=0
meas ac gnet find yre when yim=0
let startup_gain = $gactive/(gnet + $gactive)
let fres_ghz = fres/1e9
echo fres_ghz = $&fres_ghz
echo startup_gain = $&startup_gain
.endc
.end
