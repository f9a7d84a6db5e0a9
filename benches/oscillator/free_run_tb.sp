oscillator free-running runs
.param stop=32n maxstep=3.125p

.include blocks/vco.sp
.include sg13g2_stdcell.spice

vsup_a sup_a 0 {vdd}
rsup_a sup_a supr_a 0.3
lsup_a supr_a vdd_a 0.5n
vsup_d sup_d 0 {vdd}
rsup_d sup_d supr_d 0.3
lsup_d supr_d vdd_d 0.5n

* bias block, enabled through a kit buffer
ven en_src 0 {vdd}
ren en_src en_in 100
xben en en_in vdd_d 0 sg13g2_buf_1
xbias vdd_a 0 en ib_vco ib_cp ib_cml ib_cmp bias
xrxcp ib_cp ib_cp vdd_a vdd_a sg13_lv_pmos w=48u l=1u ng=8
xrxcmp0 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u
xrxcmp1 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u
xrxcmp2 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u

* codes and vtune
* the band and trim bits (vband*, vtrim*) and vtune (vtn) of each run are written in here
rtn vtn vtune 1k
xctn vtune 0 cap_cmim w=25.8u l=25.8u

* oscillator supply, read through a 0 v source for its power
vsense_vco vdd_a vdd_vco 0
xvco vdd_vco 0 vtune ib_vco trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0 en
+ tankp tankn tail vcm vhalf settle vco

* tail filter on, as in lock
vsettle settle_in 0 0
xbsettle settle settle_in vdd_d 0 sg13g2_buf_1

* divider and converter as the tank's load
xwlp tankp 0 cparasitic c=5f
xwln tankn 0 cparasitic c=5f
xdiv vdd_d 0 tankp tankn divp divn ib_cml div_cml2
xwdp divp 0 cparasitic c=5f
xwdn divn 0 cparasitic c=5f
xconv vdd_d 0 divp divn clk3g2 cml2cmos
xwclk clk3g2 0 cparasitic c=10f
xload clk3g2_out clk3g2 vdd_d 0 sg13g2_buf_1

* kick and pushing currents
* the kicks (ikick_*) and pushing currents (ipush_*) of each run are written in here. they stay after
* the loads, because a source placed earlier renumbers the nodes and can move the results in the last digits

.ic v(tankp)=0.55 v(tankn)=0.45
.options klu
.option rshunt=1e12
.tran 1p {stop} 0 {maxstep}

.control
set num_threads=1
save v(tankp) v(tankn) v(tail) v(vtune) i(vsense_vco)
run
wrdata oscillator.txt v(tankp) v(tankn) v(tail) v(vtune) i(vsense_vco)
rusage all
.endc
.end
