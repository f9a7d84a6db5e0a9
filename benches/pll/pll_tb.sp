pll whole deck
* includes
* the script writes in $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the run's levels here
.include sg13g2_stdcell.spice

* supply
* only vdd goes through .param. ngspice reads a .param back from 16 digits, which moves about
* one value in five in its last bit, so the preset, stop time and step limit are written as text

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

* preset of the filter through 1 kohm
rpreset preset_src vpreset 1k

* logic
* the sources or the d_cosim logic go in ahead of the loads, because a source placed later
* renumbers the nodes and moves the results in the last digits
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
* filter as well made the operating point fail with klu
.ic v(xpll.tankp)=0.55 v(xpll.tankn)=0.45
* start state

.options klu

.control
set num_threads=1
set stop = "30n" maxstep = "3.125p"
* run
* stop and maxstep are quoted so that tran takes them as written
save $probes
tran 1p $stop 0 $maxstep
wrdata waves.txt $probes
rusage all
.endc
.end
