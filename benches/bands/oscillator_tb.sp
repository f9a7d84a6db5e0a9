bands bench: oscillator free run through the loop filter
.param band=8 trim=16 vset=0.575 ibias=100u
.param tail0=0.87 vcm0=0.434 vhalf0=0.433 kick=0.1

* supplies
vsup vsup 0 dc {vdd}
rsup vsup vsup1 0.3
lsup vsup1 vdda 0.5n
vsupd vsupd 0 dc {vdd}
rsupd vsupd vsupd1 0.3
lsupd vsupd1 vddd 0.5n
vdig vdig 0 dc {vdd}

* bias currents
iib ib_vco 0 dc {ibias}
iibc vddd ib_cml dc 100u

* filter with its hold switch closed to vpreset
vpre preset_src 0 dc {vset}
rpre preset_src vpreset 1k
vhold hold_src 0 dc {vdd}
rhold hold_src hold 100
xlpf vdda 0 vctrl vtune vpreset hold vlow vhigh lpf
xwctrl vctrl 0 cparasitic c=20f
xwtune vtune 0 cparasitic c=30f

* control bits through kit buffers
ven en_in 0 dc {vdd}
xben en en_in vdig 0 sg13g2_buf_1
vband3 band3_in 0 dc {vdd*(floor(band/8)-2*floor(band/16))}
xbband3 band3 band3_in vdig 0 sg13g2_buf_1
vband2 band2_in 0 dc {vdd*(floor(band/4)-2*floor(band/8))}
xbband2 band2 band2_in vdig 0 sg13g2_buf_1
vband1 band1_in 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
xbband1 band1 band1_in vdig 0 sg13g2_buf_1
vband0 band0_in 0 dc {vdd*(floor(band/1)-2*floor(band/2))}
xbband0 band0 band0_in vdig 0 sg13g2_buf_1
vtrim4 trim4_in 0 dc {vdd*(floor(trim/16)-2*floor(trim/32))}
xbtrim4 trim4 trim4_in vdig 0 sg13g2_buf_1
vtrim3 trim3_in 0 dc {vdd*(floor(trim/8)-2*floor(trim/16))}
xbtrim3 trim3 trim3_in vdig 0 sg13g2_buf_1
vtrim2 trim2_in 0 dc {vdd*(floor(trim/4)-2*floor(trim/8))}
xbtrim2 trim2 trim2_in vdig 0 sg13g2_buf_1
vtrim1 trim1_in 0 dc {vdd*(floor(trim/2)-2*floor(trim/4))}
xbtrim1 trim1 trim1_in vdig 0 sg13g2_buf_1
vtrim0 trim0_in 0 dc {vdd*(floor(trim/1)-2*floor(trim/2))}
xbtrim0 trim0 trim0_in vdig 0 sg13g2_buf_1

vsettle settle_in 0 dc 0
xbsettle bias_settle settle_in vdig 0 sg13g2_buf_1

xvco vdda 0 vtune ib_vco trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 en tankp tankn tail vcm vhalf bias_settle vco

* divider load
xwlp tankp 0 cparasitic c=5f
xwln tankn 0 cparasitic c=5f
xdiv vddd 0 tankp tankn divp divn ib_cml div_cml2
xwdp divp 0 cparasitic c=5f
xwdn divn 0 cparasitic c=5f
xconv vddd 0 divp divn clk3g2 cml2cmos
xwclk clk3g2 0 cparasitic c=10f
xload clk3g2_out clk3g2 vdig 0 sg13g2_buf_1

* start from the settled state of a free run
* the kick is split evenly about the tank's common mode (vcm0) so that the ac-coupled varactor
* gates and bank plates start at their running charge; a kick of 0.55/0.45 v shifts them by up to
* 70 mv, and the frequency then creeps up by several mhz over tens of ns
.ic v(tankp)={vcm0+kick/2} v(tankn)={vcm0-kick/2}
.ic v(vctrl)={vset} v(vtune)={vset} v(xlpf.zero)={vset}
.ic v(tail)={tail0} v(vcm)={vcm0} v(vhalf)={vhalf0}

.option rshunt=1e12
.options klu
