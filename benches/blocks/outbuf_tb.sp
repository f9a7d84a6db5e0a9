outbuf testbench, fabric loads
.include sg13g2_stdcell.spice
.include blocks/outbuf.sp
.include blocks/decoupling.sp

.param fin=3.2g supply_step=0

* quiet domain through its supply and ground leads, with the pll level's decoupling
* and that of the quiet neighbours (oscillator core, bias and cml divider)
vsupply supply 0 {vdd + supply_step}
rsupply supply supply_r 0.3
lsupply supply_r vdd_quiet 0.5n
rground 0 ground_r 0.3
lground ground_r vss_quiet 0.5n
xdquiet1 vdd_quiet vss_quiet decoupling
xdquiet2 vdd_quiet vss_quiet decoupling
xdcore1 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdcore2 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdcore3 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdbias vdd_quiet vss_quiet cap_cmim w=20u l=20u
xddiv vdd_quiet vss_quiet cap_cmim w=25u l=25u
vmeter vdd_quiet vdd_dut 0

* fabric loads on their own supply
vloads loads 0 {vdd}
rloads loads loads_r 0.3
lloads loads_r vdd_loads 0.5n
rloads_ground 0 loads_ground_r 0.3
lloads_ground loads_ground_r vss_loads 0.5n

* 3.2 ghz cmos clock through 50 ohm and a kit inverter, which stands for the
* converter's output stage on the same domain
vclock source 0 pulse(0 {vdd} 0 25p 25p {0.5 / fin - 25p} {1 / fin})
rclock source clock_in 50
xdrive in clock_in vdd_quiet vss_quiet sg13g2_inv_4
xwin in vss_quiet cparasitic c=10f

* device under test and the fabric loads
xdut vdd_dut vss_quiet in clk3g2 clk1g6 outbuf
xw3g2 clk3g2 vss_loads cparasitic c=50f
xload3g2 fabric3g2 clk3g2 vdd_loads vss_loads sg13g2_buf_8
xw1g6 clk1g6 vss_loads cparasitic c=50f
xload1g6 fabric1g6 clk1g6 vdd_loads vss_loads sg13g2_buf_8

.control
set num_threads=1
let tstep = 1 / 3.2e9 / 200

* Edges are read after 20 ns, once the supply network has settled from power-up.
tran $&tstep 27.5n 0 $&tstep
meas tran fast_period trig v(clk3g2) val=0.6 td=20n rise=1 targ v(clk3g2) val=0.6 td=20n rise=21
meas tran slow_period trig v(clk1g6) val=0.6 td=20n rise=1 targ v(clk1g6) val=0.6 td=20n rise=11
meas tran fast_rise_start when v(clk3g2)=0.24 td=20n rise=1
meas tran fast_rise trig v(clk3g2) val=0.24 td=20n rise=1 targ v(clk3g2) val=0.96 td=$&fast_rise_start rise=1
meas tran fast_fall_start when v(clk3g2)=0.96 td=20n fall=1
meas tran fast_fall trig v(clk3g2) val=0.96 td=20n fall=1 targ v(clk3g2) val=0.24 td=$&fast_fall_start fall=1
meas tran slow_rise_start when v(clk1g6)=0.24 td=20n rise=1
meas tran slow_rise trig v(clk1g6) val=0.24 td=20n rise=1 targ v(clk1g6) val=0.96 td=$&slow_rise_start rise=1
meas tran slow_fall_start when v(clk1g6)=0.96 td=20n fall=1
meas tran slow_fall trig v(clk1g6) val=0.96 td=20n fall=1 targ v(clk1g6) val=0.24 td=$&slow_fall_start fall=1
meas tran in_rise when v(in)=0.6 td=20n rise=1
meas tran fast_out when v(clk3g2)=0.6 td=$&in_rise fall=1
meas tran slow_out when v(clk1g6)=0.6 td=$&in_rise cross=1
let fast_delay = fast_out - in_rise
let slow_delay = slow_out - in_rise
meas tran supply_current avg i(vmeter) from=20n to=27.5n
let fast_ghz = 20 / fast_period / 1e9
let slow_ghz = 10 / slow_period / 1e9
let power = supply_current * v(supply)[0] * 1e3
set fast_reference = $&fast_delay
set slow_reference = $&slow_delay
echo "clk3g2_ghz = $&fast_ghz"
echo "clk1g6_ghz = $&slow_ghz"
let value = fast_rise * 1e12
echo "clk3g2_rise_20_80_ps = $&value"
let value = fast_fall * 1e12
echo "clk3g2_fall_80_20_ps = $&value"
let value = slow_rise * 1e12
echo "clk1g6_rise_20_80_ps = $&value"
let value = slow_fall * 1e12
echo "clk1g6_fall_80_20_ps = $&value"
let value = fast_delay * 1e12
echo "clk3g2_delay_ps = $&value"
let value = slow_delay * 1e12
echo "clk1g6_delay_ps = $&value"
echo "power_mw = $&power"
linearize
let window = time ge 20n
let fast_high = v(clk3g2) gt 0.6
let slow_high = v(clk1g6) gt 0.6
let fast_duty = mean(fast_high * window) / mean(window) * 100
let slow_duty = mean(slow_high * window) / mean(window) * 100
let in_high = v(in) gt 0.6
let in_duty = mean(in_high * window) / mean(window) * 100
echo "in_duty_pct = $&in_duty"
echo "clk3g2_duty_pct = $&fast_duty"
echo "clk1g6_duty_pct = $&slow_duty"

* supply sensitivity of both delays, 10 mv step
alterparam supply_step = 0.01
reset
tran $&tstep 27.5n 0 $&tstep
meas tran in_rise when v(in)=0.6 td=20n rise=1
meas tran fast_out when v(clk3g2)=0.6 td=$&in_rise fall=1
meas tran slow_out when v(clk1g6)=0.6 td=$&in_rise cross=1
let fast_delay_up = fast_out - in_rise
let slow_delay_up = slow_out - in_rise
let value = (fast_delay_up - $fast_reference) * 1e12 / 10
echo "clk3g2_supply_sensitivity_ps_per_mv = $&value"
let value = (slow_delay_up - $slow_reference) * 1e12 / 10
echo "clk1g6_supply_sensitivity_ps_per_mv = $&value"
.endc
.end
