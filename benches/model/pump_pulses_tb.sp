pfd and pump at a fixed skew, open loop
.param stop=25n cycles=2
.csparam stop=stop cycles=cycles start={stop - cycles * 5n} tdref={stop - cycles * 5n - 0.5n}
.csparam tdfb={stop - cycles * 5n - 1n} half={vdd / 2}
* the control lines see these values at six significant digits, so the stop time must not need more

.include sg13g2_stdcell.spice

vsup_a sup_a 0 {vdd}
rsup_a sup_a supr_a 0.3
lsup_a supr_a vdd_a 0.5n
xdecap vdd_a 0 cap_cmim w=100u l=100u
* reference through its source impedance and the reference buffer
vref ref_src 0 pulse(0 {vdd} 6.0000e-09 100p 100p 2.4000e-09 5.0000e-09)
rref ref_src ref_in 50
xref vdd_a 0 ref_in ref refbuf
* feedback from a tspc stage and the fb buffer, as in the pll level
* feedback clock
* the script writes the clock (vclk) at the run's skew here and the held vctrl below as numbers, because
* ngspice writes a .param value back at 16 digits, and reading that can move a source in its last bit
rclk clk_src clk_in 50
xclkbuf clk clk_in vdd_a 0 sg13g2_buf_4
xdiv vdd_a 0 clk fb_div fbb tspc_div2
xfbbuf fb fb_div vdd_a 0 sg13g2_buf_4
xtap vdd_a 0 fb tap tapb tspc_div2
xlogic vdd_a 0 ref lclk lclkb tspc_div2
xpfd vdd_a 0 ref fb up upb dn dnb pfd
xlock vdd_a 0 ref fb up dn ok lock_sense
xbias vdd_a 0 vdd_a ib_vco ib_cp ib_cml ib_cmp bias
xpv ib_vco ib_vco vdd_a vdd_a sg13_lv_pmos w=10u l=0.5u
xnl ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.26u
xnc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=6u l=2u
* the divider's first edge falls in either half of the clock by corner, so the pump is
* enabled only after the first pair of edges, to keep the pfd's first long pulse off vctrl
ven en_src 0 pwl(0 0 8.5000e-09 0 8.5500e-09 {vdd})
ren en_src en_in 100
xben pump_en en_in vdd_a 0 sg13g2_buf_1
* pfd up drives the pump's dn, as in the pll level
xbsettle pump_settle 0 vdd_a 0 sg13g2_buf_1
xcp vdd_a 0 dn dnb up upb vctrl ib_cp pump_en pump_settle cp
* vctrl held at the lock point
xwref ref 0 cparasitic c=20f
xwfb fb 0 cparasitic c=20f
xwup up 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
* the bandgap's operating point can stall at slow, so the bias alone gives the start
* bias hints
.options klu
.tran 2p {stop} 0 3p

.control
set num_threads=1
run
meas tran charge integ i(vctrl) from=$&start to=$&stop
meas tran up_avg avg v(up) from=$&start to=$&stop
meas tran dn_avg avg v(dn) from=$&start to=$&stop
meas tran vdd_a_avg avg v(vdd_a) from=$&start to=$&stop

* edges of the last cycles
let total = 0
let index = 0
while index < cycles
  let rise = index + 1
  meas tran tref$&index when v(ref)=$&half rise=$&rise td=$&tdref
  meas tran tfb$&index when v(fb)=$&half rise=$&rise td=$&tdfb
  let total = total + tfb$&index - tref$&index
  let index = index + 1
end

let skew_s = total / cycles
let up_width = up_avg / vdd_a_avg * 5.0000e-09
let dn_width = dn_avg / vdd_a_avg * 5.0000e-09
let charge_c = charge / cycles
echo skew_s = $&skew_s
echo up_width = $&up_width
echo dn_width = $&dn_width
echo charge_c = $&charge_c
rusage all
.endc
.end
