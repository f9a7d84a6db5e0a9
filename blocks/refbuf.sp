.subckt refbuf vdd vss ref_in ref

* input stage
xmn1 stage1 ref_in vss vss sg13_lv_nmos w=0.6u l=0.13u  ; small pad load, 2.5:1 puts the threshold near vdd/2
xmp1 stage1 ref_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* sharpening stages, a sine input leaves the first stage with slow edges
xmn2 stage2 stage1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp2 stage2 stage1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn3 stage3 stage2 vss vss sg13_lv_nmos w=1u l=0.13u  ; fanout 3 taper
xmp3 stage3 stage2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* driver
xmn4 ref stage3 vss vss sg13_lv_nmos w=3u l=0.13u  ; ~45 ff of wire, pfd, lock sense and logic clock divider
xmp4 ref stage3 vdd vdd sg13_lv_pmos w=7u l=0.13u

* decoupling
xcdec vdd vss cap_cmim w=10u l=10u
.ends refbuf
