clock path testbench, tank to clk1g6 delay against the supply
.include sg13g2_stdcell.spice
.include blocks/div_cml2.sp
.include blocks/cml2cmos.sp
.include blocks/tspc_div2.sp
.include blocks/outbuf.sp

.param fin=6.4g tank_cm=0.5 tank_swing=0.4 supply_step=0

* quiet and switching domains, each through its supply and ground leads
vsupply supply 0 {vdd + supply_step}
vmeter supply meter 0
rsupply meter supply_r 0.3
lsupply supply_r vdd_quiet 0.5n
rground 0 ground_r 0.3
lground ground_r vss_quiet 0.5n
vlogic logic 0 {vdd}
rlogic logic logic_r 0.3
llogic logic_r vdd_logic 0.5n
rlogic_ground 0 logic_ground_r 0.3
llogic_ground logic_ground_r vss_logic 0.5n
iib vdd_quiet ib_cml 100u

* decoupling of the pll level and the quiet neighbours (oscillator core and bias)
xdquiet1 vdd_quiet dquiet1 cap_cmim w=100u l=100u
xrquiet1 dquiet1 vss_quiet vss_quiet rppd w=20u l=0.5u
xdquiet2 vdd_quiet dquiet2 cap_cmim w=100u l=100u
xrquiet2 dquiet2 vss_quiet vss_quiet rppd w=20u l=0.5u
xdcore1 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdcore2 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdcore3 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdbias vdd_quiet vss_quiet cap_cmim w=20u l=20u
xdswitch1 vdd_logic dswitch1 cap_cmim w=100u l=100u
xrswitch1 dswitch1 vss_logic vss_logic rppd w=20u l=0.5u
xdswitch2 vdd_logic dswitch2 cap_cmim w=100u l=100u
xrswitch2 dswitch2 vss_logic vss_logic rppd w=20u l=0.5u

* tank-like drive
vtankp src_p 0 sin({tank_cm} {tank_swing} {fin} 0 0 0)
vtankn src_n 0 sin({tank_cm} {tank_swing} {fin} 0 0 180)
rtankp src_p tankp 10
rtankn src_n tankn 10

* clock path and its loads
xdiv vdd_quiet vss_quiet tankp tankn half_p half_n ib_cml div_cml2
xconv vdd_quiet vss_quiet half_p half_n clk3g2_a cml2cmos
xwclk clk3g2_a vss_quiet cparasitic c=15f
xfirst vdd_logic vss_logic clk3g2_a div2 div2b tspc_div2
xwdiv2 div2 vss_logic cparasitic c=5f
xout vdd_quiet vss_quiet clk3g2_a clk3g2 clk1g6 outbuf
xw3g2 clk3g2 0 cparasitic c=50f
xload3g2 fabric3g2 clk3g2 vdd_logic vss_logic sg13g2_buf_8
xw1g6 clk1g6 0 cparasitic c=50f
xload1g6 fabric1g6 clk1g6 vdd_logic vss_logic sg13g2_buf_8

.control
set num_threads=1
let tstep = 1 / 6.4e9 / 200
let tank_ps = 1e12 / 6.4e9

* edges are read after 15 ns, once the lead and the decoupling have settled
tran $&tstep 20n 0 $&tstep
meas tran fast_first when v(clk3g2)=0.6 td=15n rise=1
meas tran fast_last when v(clk3g2)=0.6 td=15n rise=13
meas tran slow_first when v(clk1g6)=0.6 td=15n rise=1
meas tran slow_last when v(clk1g6)=0.6 td=15n rise=6
let quiet = v(vdd_quiet) - v(vss_quiet)
meas tran supply_low avg quiet from=15n to=20n
let slow_ghz = 5 / (slow_last - slow_first) / 1e9
echo "clk1g6_ghz = $&slow_ghz"
set fast_reference = $&fast_first
set slow_reference = $&slow_first
set supply_reference = $&supply_low

alterparam supply_step = 0.01
reset
tran $&tstep 20n 0 $&tstep
meas tran fast_first when v(clk3g2)=0.6 td=15n rise=1
meas tran slow_first when v(clk1g6)=0.6 td=15n rise=1
let quiet = v(vdd_quiet) - v(vss_quiet)
meas tran supply_high avg quiet from=15n to=20n
let supply_mv = (supply_high - $supply_reference) * 1e3
echo "supply_step_mv = $&supply_mv"

* the dividers can wake up in another phase, so each shift is taken modulo a tank period
let shift = (fast_first - $fast_reference) * 1e12
let shift = shift - tank_ps * floor(shift / tank_ps + 0.5)
let value = shift / supply_mv
echo "clk3g2_supply_sensitivity_ps_per_mv = $&value"
let shift = (slow_first - $slow_reference) * 1e12
let shift = shift - tank_ps * floor(shift / tank_ps + 0.5)
let value = shift / supply_mv
echo "clk1g6_supply_sensitivity_ps_per_mv = $&value"
.endc
.end
