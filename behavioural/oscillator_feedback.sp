* oscillator and feedback dividers as one phase integrator, whose output is fb at the reference rate
.subckt oscillator_feedback vdd_quiet vss_quiet vdd vss vtune ib_vco fb
+ v0=0.6 f0=6.4e9 k1=-200e6 k2=0 divide=32 fref=200e6 edge=40p first=1.25n

* phase of fb less fref times time, in cycles on 1 nf, so the node stays near zero and
* no oscillator waveform has to be resolved
bphase vss_quiet phase i = 1n * ((f0 + k1 * (v(vtune, vss_quiet) - v0)
+ + k2 * (v(vtune, vss_quiet) - v0) * (v(vtune, vss_quiet) - v0)) / divide - fref)
cphase phase vss_quiet 1n
.ic v(phase)=0

* the last flop's outb, with its measured 20-80 % time, into that flop's own output inverter
bdrive drive vss v = v(vdd, vss) * 0.5 * (1 - tanh(1.3863 / (6.2832 * fref * edge)
+ * sin(6.2832 * (fref * (time - first) + v(phase, vss_quiet)))))
xoutn fb drive vss vss sg13_lv_nmos w=1.5u l=0.13u
xoutp fb drive vdd vdd sg13_lv_pmos w=3u l=0.13u

* vtune load: the core with its tail off, tank at ground, which leaves the varactor and its rf bypass
xcore vdd_quiet vss_quiet vss_quiet vss_quiet tail vtune core_bias vdd_quiet vdd_quiet vdd_quiet
+ vdd_quiet vdd_quiet vss_quiet core_bias vco_core

* the bias's oscillator current into the core's own tail mirror diode
xmirror ib_vco ib_vco vdd_quiet vdd_quiet sg13_lv_pmos w=50u l=0.26u ng=5
.ends oscillator_feedback
