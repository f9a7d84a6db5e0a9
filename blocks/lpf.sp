.subckt lpf vdd vss vctrl vtune vpreset hold vlow vhigh

* the third pole's capacitor is the rf bypass at the varactor, inside vco_core, so vtune
* must see that core; r3 sets the pole at 42 mhz with the bypass, the wells and 30 ff of wire
.param r3_length=7u

* zero and second pole
* c1 is sixteen times the 5.2 pf that c2 and the oscillator's bypass put at vctrl, which holds the
* margin near 59 deg with the 600 ua pump
xr1 vctrl zero vss rppd w=1u l=17.4u                      $ 4.5 kohm, same width as the bias v/r resistor
xc1a zero vss cap_cmim w=63.2u l=63.2u                   $ 6 pf a unit, 84 pf in all
xc1b zero vss cap_cmim w=63.2u l=63.2u
xc1c zero vss cap_cmim w=63.2u l=63.2u
xc1d zero vss cap_cmim w=63.2u l=63.2u
xc1e zero vss cap_cmim w=63.2u l=63.2u
xc1f zero vss cap_cmim w=63.2u l=63.2u
xc1g zero vss cap_cmim w=63.2u l=63.2u
xc1h zero vss cap_cmim w=63.2u l=63.2u
xc1i zero vss cap_cmim w=63.2u l=63.2u
xc1j zero vss cap_cmim w=63.2u l=63.2u
xc1k zero vss cap_cmim w=63.2u l=63.2u
xc1l zero vss cap_cmim w=63.2u l=63.2u
xc1m zero vss cap_cmim w=63.2u l=63.2u
xc1n zero vss cap_cmim w=63.2u l=63.2u
xc2 vctrl vss cap_cmim w=25.7u l=25.7u

* third pole
xr3 vctrl vtune vss rppd w=2u l={r3_length}

* hold switch
xbuf_hold hold_i hold vdd vss sg13g2_buf_1
xinv_hold hold_n hold_i vdd vss sg13g2_inv_1
xmn_hold vctrl hold_i vpreset vss sg13_lv_nmos w=2u l=0.26u   $ l 0.26u to keep the off leakage low
xmp_hold vctrl hold_n vpreset vdd sg13_lv_pmos w=4u l=0.26u

* window taps, 24 equal segments of 50 mv at 1.2 v
xrt24 vdd t23 vss rppd w=1u l=12.5u
xrt23 t23 t22 vss rppd w=1u l=12.5u
xrt22 t22 t21 vss rppd w=1u l=12.5u
xrt21 t21 t20 vss rppd w=1u l=12.5u
xrt20 t20 t19 vss rppd w=1u l=12.5u
xrt19 t19 t18 vss rppd w=1u l=12.5u
xrt18 t18 t17 vss rppd w=1u l=12.5u
xrt17 t17 vhigh vss rppd w=1u l=12.5u
xrt16 vhigh t15 vss rppd w=1u l=12.5u
xrt15 t15 t14 vss rppd w=1u l=12.5u
xrt14 t14 t13 vss rppd w=1u l=12.5u
xrt13 t13 t12 vss rppd w=1u l=12.5u
xrt12 t12 t11 vss rppd w=1u l=12.5u
xrt11 t11 t10 vss rppd w=1u l=12.5u
xrt10 t10 t9 vss rppd w=1u l=12.5u
xrt9 t9 t8 vss rppd w=1u l=12.5u
xrt8 t8 vlow vss rppd w=1u l=12.5u
xrt7 vlow t6 vss rppd w=1u l=12.5u
xrt6 t6 t5 vss rppd w=1u l=12.5u
xrt5 t5 t4 vss rppd w=1u l=12.5u
xrt4 t4 t3 vss rppd w=1u l=12.5u
xrt3 t3 t2 vss rppd w=1u l=12.5u
xrt2 t2 t1 vss rppd w=1u l=12.5u
xrt1 t1 vss vss rppd w=1u l=12.5u
xclow vlow vss cap_cmim w=26u l=26u
xchigh vhigh vss cap_cmim w=26u l=26u

.ends lpf
