.subckt vco_core vdd vss tankp tankn tail vtune ib_vco trim4 trim3 trim2 trim1 trim0 en tail_gate
* tail mirror
* at the tail's length so that the ratio holds
* 15.4:1 gives back the swing at fast, where the short tail drew more current at its larger drain
* voltage and the filter's drop now takes about 2 %; the swing sets the gain at the lower tap there
xmd ib_vco ib_vco vdd vdd sg13_lv_pmos w=97.5u l=0.52u ng=10
* 1.5 ma; w/l as at 0.26 um keeps vdsat near 0.1 v for 150 mv headroom at 1.14 v
* l 0.52 um cuts the tail's flicker by 6 db against 0.26 um, and its 6 pf of gate is part of the
* tail filter's capacitance; 150 fingers of 10 um, six rows of 25
* at 0.78 um the tail node settled too slowly for the bands bench's 5 ns points, and it draws more
* gate current through the filter
* its gate comes back from the tail filter outside the core
xmt tail tail_gate vdd vdd sg13_lv_pmos w=1500u l=0.52u ng=150
* no capacitor on the tail: 1 to 3 pf there moved the bands bench's points by 0.8 to 1.4 mhz in
* their last 5 ns at slow, for 0.2 db of phase noise at 1 mhz

* en low pulls the mirror gate to vdd
xmen ib_vco en vdd vdd sg13_lv_pmos w=2u l=0.13u

* pmos pair
* l 0.13u, the pmos is strongest at minimum length; width sets vcm = tail/2 while oscillating
xmp1 tankp tankn tail tail sg13_lv_pmos w=112u l=0.13u ng=28
xmp2 tankn tankp tail tail sg13_lv_pmos w=112u l=0.13u ng=28

* main nmos pair
* l 0.26u for vth 0.31 v; with segment 4 balanced at typical
xmn1 tankp tankn vss vss sg13_lv_nmos w=23u l=0.26u ng=7
xmn2 tankn tankp vss vss sg13_lv_nmos w=23u l=0.26u ng=7

* trim segments
* binary from 1.25u fingers, sized for -11 mv untrimmed at the slow and cold crossing plus the
* comparator offset; the largest step stays under 8 mv
* switches 1.5x the segment width to keep their drop small
xms41 tankp tankn s4 vss sg13_lv_nmos w=20u l=0.26u ng=16
xms42 tankn tankp s4 vss sg13_lv_nmos w=20u l=0.26u ng=16
xsw4 s4 trim4 vss vss sg13_lv_nmos w=30u l=0.13u ng=4
xms31 tankp tankn s3 vss sg13_lv_nmos w=10u l=0.26u ng=8
xms32 tankn tankp s3 vss sg13_lv_nmos w=10u l=0.26u ng=8
xsw3 s3 trim3 vss vss sg13_lv_nmos w=15u l=0.13u ng=2
xms21 tankp tankn s2 vss sg13_lv_nmos w=5u l=0.26u ng=4
xms22 tankn tankp s2 vss sg13_lv_nmos w=5u l=0.26u ng=4
xsw2 s2 trim2 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1
xms11 tankp tankn s1 vss sg13_lv_nmos w=2.5u l=0.26u ng=2
xms12 tankn tankp s1 vss sg13_lv_nmos w=2.5u l=0.26u ng=2
xsw1 s1 trim1 vss vss sg13_lv_nmos w=3.8u l=0.13u ng=1
xms01 tankp tankn s0 vss sg13_lv_nmos w=1.25u l=0.26u ng=1
xms02 tankn tankp s0 vss sg13_lv_nmos w=1.25u l=0.26u ng=1
xsw0 s0 trim0 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1

* varactor
* two sections with staggered gate bias keep kvco within 6.8 % of its mid-window value between the taps
* at typical, 13.7 % at slow and 10.9 % at fast on the extracted core and bank; a single section peaks
* at vtune = vgate + 0.38 v and falls by 30 % at 0.23 v from its peak
* gates ac-coupled through 540 ff, 3.5 times the largest gate capacitance, and biased through rppd
* section a inverts from vtune about 0.38 v with its gates at vss and carries the low end of the window
* its gates move the frequency by about 100 mhz/v each at mid-window, so a resistor's 4ktr reaches
* the phase unfiltered below 50 mhz; 4 kohm puts the pair near -122 dbc/hz at 1 mhz and loads each
* tank side with about 7 kohm
xcca1 tankp gate_a1 cap_cmim w=17.7u l=17.7u
xcca2 tankn gate_a2 cap_cmim w=17.7u l=17.7u
xrba1 gate_a1 vss vss rppd w=0.5u l=7.6u
xrba2 gate_a2 vss vss rppd w=0.5u l=7.6u
xva1 vtune gate_a1 vtune vtune sg13_lv_pmos w=35u l=0.26u ng=8
xva2 vtune gate_a2 vtune vtune sg13_lv_pmos w=35u l=0.26u ng=8

* section b, gates on vbias_b (section b gate bias below), carries the top of the window
* its gates move the frequency by 12 to 27 mhz/v each at mid-window, so 10 kohm stays
xccb1 tankp gate_b1 cap_cmim w=17.7u l=17.7u
xccb2 tankn gate_b2 cap_cmim w=17.7u l=17.7u
xrbb1 vbias_b gate_b1 vss rppd w=0.5u l=19u
xrbb2 vbias_b gate_b2 vss rppd w=0.5u l=19u
xvb1 vtune gate_b1 vtune vtune sg13_lv_pmos w=31u l=0.26u ng=8
xvb2 vtune gate_b2 vtune vtune sg13_lv_pmos w=31u l=0.26u ng=8

* section b gate bias
* a pmos diode in the lower leg makes vbias_b follow the threshold, 0.573, 0.603 and 0.608 v at slow,
* typical and fast against 0.566, 0.596 and 0.626 v from a plain divider; a larger rise at slow cuts the
* window overlap of bands 7 and 8 below 30 %; 31 to 45 ua and at most 4.8 kohm, so start-up charge moves
* it by a few mv
xrdt vdd vbias_b vss rppd w=1u l=63u
xmdb vbias_b vbias_d vbias_d vbias_b sg13_lv_pmos w=20u l=0.26u ng=4
xrdb vbias_d vss vss rppd w=1u l=13.5u
xcdb vbias_b vss cap_cmim w=20u l=20u

* rf bypass
* 3.75 pf on the varactor wells returns the 2f current locally, under 5 mv peak to peak on vtune;
* it is also the capacitor of the filter's third pole
xcbyp vtune vss cap_cmim w=50u l=50u

* decoupling
* about 4 pf against the 0.5 nh supply lead
xcd1 vdd vss cap_cmim w=30u l=30u
xcd2 vdd vss cap_cmim w=30u l=30u
xcd3 vdd vss cap_cmim w=30u l=30u
.ends vco_core
