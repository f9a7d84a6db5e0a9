.subckt tail_filter vdd vss ib_vco tail_gate bias_settle
* low-pass between the mirror diode and the tail's gate
* corner near 100 khz (79 to 119 khz over the corners, with the tail's gate), well under the
* loop's 3.3 mhz, so the bias block's noise, mirrored fifteen times onto the tail, is cut where
* the loop no longer suppresses the oscillator; 100 kohm adds 41 nv/rthz of its own below the corner
xr ib_vco tail_gate vss rppd w=1u l=385u
xc tail_gate vdd cap_cmim w=100u l=100u

* bypass while the bias settles
* the 1.5 us time constant would outlast the logic's bias wait, so bias_settle shorts the resistor
* until that wait ends (the gate settles within 0.1 mv in 280 ns at slow_cold); the gate sits near
* 0.6 to 0.8 v, where an nmos does not turn on, and the well on ib_vco takes the pmos's body effect away
xinv settle_n bias_settle vdd vss sg13g2_inv_1
xsw ib_vco settle_n tail_gate ib_vco sg13_lv_pmos w=20u l=0.13u ng=4
* a half-width dummy on the opposite phase takes back the switch's charge when it opens, which
* alone moves the gate by 0.4 mv and the tail by 0.5 %, decaying over the trim search; fingers of
* 5 um, because a single 20 um finger conducts a tenth as well at slow_cold in the kit's model
xdummy tail_gate bias_settle tail_gate ib_vco sg13_lv_pmos w=10u l=0.13u ng=2
.ends tail_filter
