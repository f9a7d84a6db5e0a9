.subckt lock_sense_delay vdd vss in out
xmn1 stage1 in vss vss sg13_lv_nmos w=0.5u l=0.13u  ; slow stages, the caps set the delay
xmp1 stage1 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xc1 stage1 vss cap_cmim w=4.2u l=4.2u
xmn2 stage2 stage1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp2 stage2 stage1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc2 stage2 vss cap_cmim w=4.2u l=4.2u
xmn3 stage3 stage2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp3 stage3 stage2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc3 stage3 vss cap_cmim w=4.2u l=4.2u
xmn4 out stage3 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; sharp edge into the flop clock
xmp4 out stage3 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends lock_sense_delay

.subckt lock_sense vdd vss ref fb up dn phase_ok

* delayed sampling clocks
xrefdelay vdd vss ref ref_late lock_sense_delay
xfbdelay vdd vss fb fb_late lock_sense_delay

* high while neither pump input is on
xquiet quiet up dn vdd vss sg13g2_nor2_1

* one sample after each edge
xrefsample ref_ok ref_late quiet vdd vdd vss sg13g2_dfrbpq_1
xfbsample fb_ok fb_late quiet vdd vdd vss sg13g2_dfrbpq_1
xboth both_ok ref_ok fb_ok vdd vss sg13g2_and2_1

* retimed on the falling reference edge, half a cycle away from the logic clock edges
xreffall ref_fall ref vdd vss sg13g2_inv_1
xretime phase_ok ref_fall both_ok vdd vdd vss sg13g2_dfrbpq_1
.ends lock_sense
