.subckt comparator vdd vss inp inn strobe out ib_cmp

* bias
xmbias ib_cmp ib_cmp vss vss sg13_lv_nmos w=2u l=2u  ; 10 ua, strong inversion for a matched three-way split
xmntail ntail ib_cmp vss vss sg13_lv_nmos w=2u l=2u  ; 10 ua into the nmos pair
xmnleg pdiode ib_cmp vss vss sg13_lv_nmos w=2u l=2u
xmpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=1u  ; 2.5 ua/um, vsg ~0.6 v
xmptail ptail pdiode vdd vdd sg13_lv_pmos w=4u l=1u  ; 10 ua into the pmos pair

* nmos pair, works from 0.45 v to the top of the range
xmn1 outn inp ntail vss sg13_lv_nmos w=16u l=1u  ; gm/id ~20, 16 um2 for 1.4 mv sigma
xmn2 outp inn ntail vss sg13_lv_nmos w=16u l=1u

* pmos pair, works from the bottom of the range to 0.65 v
xmp1 foldp inp ptail vdd sg13_lv_pmos w=8u l=1u  ; gm/id ~13, 8 um2 for 1.1 mv sigma
xmp2 foldn inn ptail vdd sg13_lv_pmos w=8u l=1u

* pmos pair currents folded onto the outputs
xmnfoldp foldp foldp vss vss sg13_lv_nmos w=2u l=2u  ; low gm/id keeps the mirror offset small
xmnfoldn foldn foldn vss vss sg13_lv_nmos w=2u l=2u
xmncopyp outp foldp vss vss sg13_lv_nmos w=2u l=2u
xmncopyn outn foldn vss vss sg13_lv_nmos w=2u l=2u

* loads
* 45 kohm drops 0.45 v at 10 ua, so the nmos pair stays saturated at 0.85 v input
xrloadp vdd outp vss rppd w=0.5u l=86u
xrloadn vdd outn vss rppd w=0.5u l=86u

* the caps soak up the latch kickback before it reaches the input pair overlap caps
xcoutp outp vss cap_cmim w=8u l=8u
xcoutn outn vss cap_cmim w=8u l=8u

* strobe buffer
xmnclk1 strobe_n strobe vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpclk1 strobe_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnclk2 clock strobe_n vss vss sg13_lv_nmos w=1.5u l=0.13u  ; drives the latch tail and 4 precharge gates
xmpclk2 clock strobe_n vdd vdd sg13_lv_pmos w=3u l=0.13u

* latch, evaluates while clock is high
xmltail ltail clock vss vss sg13_lv_nmos w=4u l=0.13u
xmlin1 sidep outp ltail vss sg13_lv_nmos w=2u l=0.26u  ; small, its kickback reaches the inputs
xmlin2 siden outn ltail vss sg13_lv_nmos w=2u l=0.26u
xmlnp decidep decidedn sidep vss sg13_lv_nmos w=2u l=0.13u
xmlnn decidedn decidep siden vss sg13_lv_nmos w=2u l=0.13u
xmlpp decidep decidedn vdd vdd sg13_lv_pmos w=2u l=0.13u
xmlpn decidedn decidep vdd vdd sg13_lv_pmos w=2u l=0.13u

* precharge
xmlrp decidep clock vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlrn decidedn clock vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlrsp sidep clock vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlrsn siden clock vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold between strobes
* equal inverter loads on both decision nodes, since a nand latch loads them by its state and adds hysteresis
xsetinv set decidep vdd vss sg13g2_inv_1
xresetinv clear decidedn vdd vss sg13g2_inv_1
xnorheld held clear held_n vdd vss sg13g2_nor2_1
xnorheldn held_n set held vdd vss sg13g2_nor2_1
xout out held_n vdd vss sg13g2_inv_1

* decoupling for the latch current
xcdec vdd vss cap_cmim w=12u l=12u
.ends comparator
