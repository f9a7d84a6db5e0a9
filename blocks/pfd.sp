.subckt pfd_flop vdd vss clock reset y
xmp1 top clock vdd vdd sg13_lv_pmos w=2u l=0.13u  ; precharge of x, off while the clock is high
xmp2 x reset top vdd sg13_lv_pmos w=2u l=0.13u
xmn1 x reset vss vss sg13_lv_nmos w=2.5u l=0.13u  ; reset pull-down, fanout 2.4 on x
xmp3 y x vdd vdd sg13_lv_pmos w=3u l=0.13u  ; pulls y back up on reset, sets the falling edge of q
xmn2 y clock bottom vss sg13_lv_nmos w=3u l=0.13u  ; 2-stack, clock-to-y path
xmn3 bottom x vss vss sg13_lv_nmos w=3u l=0.13u
.ends pfd_flop

.subckt pfd_output vdd vss y q qb active
* q takes a pass gate in place of the first inverter of qb, so the two edges line up
xmn1 passed vdd y vss sg13_lv_nmos w=0.6u l=0.13u  ; always on, about one inverter delay
xmp1 passed vss y vdd sg13_lv_pmos w=1.2u l=0.13u
xmn2 q passed vss vss sg13_lv_nmos w=1.5u l=0.13u  ; ~20 ff of pump driver gates, wire and lock sense
xmp2 q passed vdd vdd sg13_lv_pmos w=3u l=0.13u

xmn3 active y vss vss sg13_lv_nmos w=1.2u l=0.13u  ; feeds the reset nand as well as qb
xmp3 active y vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmn4 qb active vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp4 qb active vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends pfd_output

.subckt pfd vdd vss ref fb up upb dn dnb

* flops
xup vdd vss ref reset yup pfd_flop
xdn vdd vss fb reset ydn pfd_flop

* outputs
xoup vdd vss yup up upb upactive pfd_output
xodn vdd vss ydn dn dnb dnactive pfd_output

* reset nand and inverter
* the nand reads the first inverter of each side, so the later pulse is full swing before reset starts
xmna1 both upactive stack vss sg13_lv_nmos w=2.5u l=0.13u  ; 2-stack, twice the inverter width
xmna2 stack dnactive vss vss sg13_lv_nmos w=2.5u l=0.13u
xmpa1 both upactive vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpa2 both dnactive vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnr reset both vss vss sg13_lv_nmos w=2u l=0.13u  ; drives 9 um of reset gates
xmpr reset both vdd vdd sg13_lv_pmos w=4u l=0.13u

* decoupling
* the series rppd damps the ring with the supply inductance
xcdec vdd decap cap_cmim w=30u l=30u
xrdec decap vss vss rppd w=20u l=1.5u  ; ~20 ohm, near sqrt(l/c) for 0.5 nh and 1.35 pf
.ends pfd
