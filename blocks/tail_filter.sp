.subckt tail_filter vdd vss ib_vco tail_gate bias_settle
* low-pass between the mirror diode and the tail's gate
* 1 mohm of rhigh with 34 pf here and about 6 pf of the tail's gate, a corner near 4 khz
* its own noise at the gate is sqrt(4kt/r)/(2 pi f c), 0.5 nv/rthz at 1 mhz and 5 nv/rthz at 100 khz
* the tail's gate current (0.3 to 3 na) flows through it and holds the gate 0.3 to 2.6 mv above the
* diode once the bypass opens, which costs 0.4 to 3 % of the tail current; a larger resistor costs more
xr ib_vco tail_gate vss rhigh w=0.5u l=338u
xc tail_gate vdd cap_cmim w=150u l=150u

* bypass while the bias settles
* the 40 us time constant would outlast the logic's bias wait, so bias_settle shorts the resistor
* until that wait ends; the gate sits near 0.6 to 0.8 v, where an nmos does not turn on, and the
* well on ib_vco takes the pmos's body effect away
* the 100 ua bias slews the 40 pf down from vdd in about 250 ns, so the switch is sixteen fingers
* and leaves the diode's own 1/gm to set the rest (within 0.1 mv in 450 ns at slow)
xinv settle_n bias_settle vdd vss sg13g2_inv_1
xsw ib_vco settle_n tail_gate ib_vco sg13_lv_pmos w=80u l=0.13u ng=16
* fingers of 5 um, because a single wide finger conducts a tenth as well at slow_cold in the kit's model
* a dummy on the opposite phase takes back the switch's charge when it opens; nine fingers leave the
* least step over the corners and crossings (0.24 and 0.2 mv at fast_hot and slow_cold, of opposite signs)
xdummy tail_gate bias_settle tail_gate ib_vco sg13_lv_pmos w=45u l=0.13u ng=9
.ends tail_filter
