div16 testbench, whole chain from cml2cmos
.include sg13g2_stdcell.spice
.include blocks/tspc_div2.sp
.include blocks/div16.sp
.include blocks/decoupling.sp

.param fin=3.2g state1=0 state2=0 state3=0 state4=0

* power-up state of each stage
.ic v(xdut.xstage1.q)={state1 * vdd} v(xdut.xstage2.q)={state2 * vdd} v(xdut.xstage3.q)={state3 * vdd} v(xdut.xstage4.q)={state4 * vdd}

* switching domain through its supply and ground leads, with the pll level's decoupling
* and that of the switching neighbours (pfd, pump, reference buffer, comparators)
vsupply supply 0 {vdd}
rsupply supply supply_r 0.3
lsupply supply_r vdd 0.5n
rground 0 ground_r 0.3
lground ground_r vss 0.5n
xdswitch1 vdd vss decoupling
xdswitch2 vdd vss decoupling
xdpfd vdd dpfd cap_cmim w=30u l=30u
xrpfd dpfd vss vss rppd w=20u l=1.5u
xdcp vdd dcp cap_cmim w=50u l=50u
xrcp dcp vss vss rppd w=20u l=0.5u
xdref vdd vss cap_cmim w=10u l=10u
xdcmp1 vdd vss cap_cmim w=12u l=12u
xdcmp2 vdd vss cap_cmim w=12u l=12u
xdcmp3 vdd vss cap_cmim w=12u l=12u
vmeter vdd vdd_dut 0

* the clock comes from the quiet domain, through its own leads
vquiet quiet 0 {vdd}
rquiet quiet quiet_r 0.3
lquiet quiet_r vdd_quiet 0.5n
rquiet_ground 0 quiet_ground_r 0.3
lquiet_ground quiet_ground_r vss_quiet 0.5n
xdquiet1 vdd_quiet vss_quiet decoupling
xdquiet2 vdd_quiet vss_quiet decoupling

* 3.2 ghz clock through 50 ohm and a kit inverter, which stands for the converter's output stage
vclock source 0 pulse(0 {vdd} 0 25p 25p {0.5 / fin - 25p} {1 / fin})
rclock source clock_in 50
xdrive in clock_in vdd_quiet vss_quiet sg13g2_inv_4
xwin in vss_quiet cparasitic c=15f

* chain, loaded by the fb buffer, the pfd wire and the tap stage as in the pll level
xdut vdd_dut vss in fb fbb div16
xfbbuf fb_pfd fb vdd vss sg13g2_buf_4
xwfb fb_pfd vss cparasitic c=20f
xtap vdd vss fb_pfd tap tapb tspc_div2

.control
set num_threads=1
let period = 1 / 3.2e9
let tstep = period / 50
tran $&tstep 45n 0 $&tstep
meas tran fb_first when v(fb)=0.6 cross=1
meas tran fb_period trig v(fb) val=0.6 rise=3 targ v(fb) val=0.6 rise=8
meas tran tap_period trig v(tap) val=0.6 rise=2 targ v(tap) val=0.6 rise=3
let fb_mhz = 5 / fb_period / 1e6
let tap_mhz = 1 / tap_period / 1e6
let ratio = 3.2e9 * fb_period / 5
let start_ns = fb_first * 1e9
meas tran supply_current avg i(vmeter) from=20n to=45n
let idd = supply_current * 1e3
let power = idd * v(supply)[0]
echo "fb_mhz = $&fb_mhz"
echo "division_ratio = $&ratio"
echo "tap_mhz = $&tap_mhz"
echo "fb_first_edge_ns = $&start_ns"
echo "idd_ma = $&idd"
echo "power_mw = $&power"

* start-up from other stage states
alterparam state1 = 1
alterparam state2 = 1
alterparam state3 = 1
alterparam state4 = 1
reset
tran $&tstep 25n 0 $&tstep
meas tran start_period trig v(fb) val=0.6 rise=2 targ v(fb) val=0.6 rise=3
let value = 3.2e9 * start_period
echo "start_1111_ratio = $&value"
alterparam state1 = 1
alterparam state2 = 0
alterparam state3 = 1
alterparam state4 = 0
reset
tran $&tstep 25n 0 $&tstep
meas tran start_period trig v(fb) val=0.6 rise=2 targ v(fb) val=0.6 rise=3
let value = 3.2e9 * start_period
echo "start_1010_ratio = $&value"
alterparam state1 = 0
alterparam state2 = 1
alterparam state3 = 1
alterparam state4 = 0
reset
tran $&tstep 25n 0 $&tstep
meas tran start_period trig v(fb) val=0.6 rise=2 targ v(fb) val=0.6 rise=3
let value = 3.2e9 * start_period
echo "start_0110_ratio = $&value"
alterparam state1 = 1
alterparam state2 = 0
alterparam state3 = 0
alterparam state4 = 1
reset
tran $&tstep 25n 0 $&tstep
meas tran start_period trig v(fb) val=0.6 rise=2 targ v(fb) val=0.6 rise=3
let value = 3.2e9 * start_period
echo "start_1001_ratio = $&value"
.endc
.end
