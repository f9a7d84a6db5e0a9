pll whole deck
* includes
* the header ($SIGNOFF_HEADER), the cells ($SIGNOFF_NETLIST) and the levels of the run (blocks/vco.sp,
* blocks/div16.sp and blocks/pll.sp, or the behavioural stand-in and its pll level) are written in here
.include sg13g2_stdcell.spice

* supply
* the header sets vdd, and the run's .param vdd line, the setup's supply, is written in here. the
* corners' 1.2, 1.14 and 1.26 V come through a .param unchanged, but about one value in five moves
* in its last bit that way, so the run's other values are written as they stand: the preset source
* below, and the stop time and step limit in the control block

* supplies and grounds through the package
vvdd vdd_pin 0 {vdd}
rvdd vdd_pin vdd_lead 0.3
lvdd vdd_lead vdd 5e-10
vvdd_quiet vdd_quiet_pin 0 {vdd}
rvdd_quiet vdd_quiet_pin vdd_quiet_lead 0.3
lvdd_quiet vdd_quiet_lead vdd_quiet 5e-10
vvdd_loads vdd_loads_pin 0 {vdd}
rvdd_loads vdd_loads_pin vdd_loads_lead 0.3
lvdd_loads vdd_loads_lead vdd_loads 5e-10
rvss 0 vss_lead 0.3
lvss vss_lead vss 5e-10
rvss_quiet 0 vss_quiet_lead 0.3
lvss_quiet vss_quiet_lead vss_quiet 5e-10
rvss_loads 0 vss_loads_lead 0.3
lvss_loads vss_loads_lead vss_loads 5e-10

* reference through its source impedance
* the reference source (vref ref_src, a pulse, or a pwl with the logic) and its 50 ohm rref to ref_in
* are written in here

* preset of the filter through 1 kohm
* the preset source, vpreset preset_src 0 VOLTS, is written in here
rpreset preset_src vpreset 1k

* logic
* the drive of the logic's pins is written in here: sources through 100 ohm (band, trim, en, hold,
* pump_en and bias_settle), or the logic through d_cosim with en from a source. the sources come
* before the loads below, because a source placed later renumbers the nodes and can move the results
* in the last digits
xlogic0 logic0 phase_ok vdd_loads vss_loads sg13g2_buf_1
xlogic1 logic1 trim_high vdd_loads vss_loads sg13g2_buf_1
xlogic2 logic2 vtune_high vdd_loads vss_loads sg13g2_buf_1
xlogic3 logic3 vtune_low vdd_loads vss_loads sg13g2_buf_1
xlogic4 logic4 tap100m vdd_loads vss_loads sg13g2_buf_1
xlogic5 logic5 clk_logic vdd_loads vss_loads sg13g2_buf_1

xpll vdd vss ref_in clk3g2 clk1g6 vpreset band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ en hold pump_en bias_settle phase_ok trim_high vtune_high vtune_low tap100m clk_logic vdd_quiet vss_quiet pll

* fabric loads
xfabric3 fabric3 clk3g2 vdd_loads vss_loads sg13g2_buf_8
xfabric1 fabric1 clk1g6 vdd_loads vss_loads sg13g2_buf_8
xwire3 clk3g2 vss_loads cparasitic c=50f
xwire1 clk1g6 vss_loads cparasitic c=50f

* the hold switch sets the filter to vpreset at the operating point, and an .ic on the
* filter as well made the operating point fail with klu. a run without the tank start (the
* behavioural oscillator has no tank) leaves the next line out
.ic v(xpll.tankp)=0.55 v(xpll.tankn)=0.45
* start state
* the .ic of the logic's pins at their reset values (with the logic), the .ic of the set state and
* the .nodeset hints of the run are written in here

* a run on the default solver leaves the next line out
.options klu

.control
set num_threads=1
set stop = "30n" maxstep = "3.125p"
* an operating point runs "op" and "print all" in place of the save, tran, wrdata and rusage lines
* run
* the run's probes, in the order of the wave columns, its stop time and its step limit are written in
* here: set probes = ( ... ), set stop = "..." and set maxstep = "...", quoted, so that tran takes them
* as written
save $probes
tran 1p $stop 0 $maxstep
wrdata waves.txt $probes
rusage all
.endc
.end
