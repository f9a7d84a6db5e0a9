pfd and pump static offset, open loop at a fixed skew
.include sg13g2_stdcell.spice
.include blocks/refbuf.sp
.include blocks/pfd.sp
.include blocks/lock_sense.sp
.include blocks/cp.sp
.include blocks/tspc_div2.sp
.include blocks/bias.sp
.param skew=-60p
vsupply supply 0 {vdd}
rsupply supply supply_r 0.3
lsupply supply_r vdd 0.5n
xdecap vdd 0 cap_cmim w=100u l=100u
* reference through its source impedance
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rref ref_src ref_in 50
* fb from a tspc stage and the pll's fb buffer, so its edge is the loop's own
vclk clk_src 0 pulse(0 {vdd} {3.4384n+skew} 30p 30p 1.22n 2.5n)
rclk clk_src clk_in 50
xclkbuf clk clk_in vdd 0 sg13g2_buf_4
xdiv vdd 0 clk fb_div fbb tspc_div2
xfbbuf fb fb_div vdd 0 sg13g2_buf_4
xtap vdd 0 fb tap tapb tspc_div2
xref vdd 0 ref_in ref refbuf
xlogic vdd 0 ref lclk lclkb tspc_div2
xpfd vdd 0 ref fb up upb dn dnb pfd
xlock vdd 0 ref fb up dn ok lock_sense
xbias vdd 0 vdd ib_vco ib_cp ib_cml ib_cmp bias
* the bandgap's operating point stalls in gmin stepping without a starting guess
.nodeset v(xbias.bandgap_gate)=0.69 v(xbias.diode_a)=0.70 v(xbias.diode_b)=0.70 v(xbias.ptat)=0.65
+ v(xbias.amp_mirror)=0.69 v(xbias.nbias)=0.38 v(xbias.pbias)=0.63 v(xbias.sink_gate)=0.39
xpv ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u
* pfd up drives the pump's dn, as in the pll level
xbsettle settle 0 vdd 0 sg13g2_buf_1
xpc vdd 0 dn dnb up upb vctrl ib_cp vdd settle cp
xnl ib_cml ib_cml 0 0 sg13_lv_nmos w=4u l=0.26u
xnc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=6u l=2u
* vctrl held at the typical lock point, so its current is the pump's net charge
vctrl vctrl 0 0.662
xwref ref 0 cparasitic c=20f
xwfb fb 0 cparasitic c=20f
xwup up 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
.control
set num_threads=1
* the pump's cascode and dummy nodes take about 100 ns to reach their pulsed averages
tran 2p 160n 0 3p
meas tran charge integ i(vctrl) from=120n to=160n
meas tran tref when v(ref)=0.6 rise=1 td=120n
meas tran tfb when v(fb)=0.6 rise=1 td=119n
meas tran up_avg avg v(up) from=120n to=160n
meas tran dn_avg avg v(dn) from=120n to=160n
meas tran upb_avg avg v(upb) from=120n to=160n
meas tran dnb_avg avg v(dnb) from=120n to=160n
meas tran vdd_avg avg v(vdd) from=120n to=160n

* skew is fb minus ref within one period, widths come from the pulses' mean level
let skew_ps = (tfb - tref)*1e12 - 5000*floor((tfb - tref)/5n + 0.5)
let q_fc = charge/8*1e15
let upw = up_avg/vdd_avg*5000
let dnw = dn_avg/vdd_avg*5000
let upbw = (1 - upb_avg/vdd_avg)*5000
let dnbw = (1 - dnb_avg/vdd_avg)*5000
echo "skew_ps = $&skew_ps"
echo "charge_fc = $&q_fc"
echo "up_width_ps = $&upw"
echo "dn_width_ps = $&dnw"
echo "upb_width_ps = $&upbw"
echo "dnb_width_ps = $&dnbw"
.endc
.end
