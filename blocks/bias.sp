.subckt bias vdd vss en ib_vco ib_cp ib_cml ib_cmp

* enable
xenbuf enable en vdd vss sg13g2_buf_1
xeninv disable enable vdd vss sg13g2_inv_1

* beta multiplier
xmn1 nbias nbias vss vss sg13_lv_nmos w=3u l=1u ; gm/id 12 at 10 ua, l 1u keeps the current off short-channel spread
xmn2 pbias nbias beta_source vss sg13_lv_nmos w=3u l=1u m=4 ; k = 4 units of xmn1
xrbeta beta_source vss vss rppd w=1u l=34.2u ; 8.9 kohm sets 10 ua at typical
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=5u l=1u ; gm/id 8.5 at 10 ua, l 1u for copy accuracy
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=5u l=1u

* beta multiplier start-up
xmpkickload kick disable vdd vdd sg13_lv_pmos w=0.15u l=10u ; 0.6 ua pull-up, the only current left once running
xmnkicksense kick nbias vss vss sg13_lv_nmos w=1u l=1u ; can sink 3 ua against the 0.6 ua pull-up
xmnkick pbias kick nbias vss sg13_lv_nmos w=1u l=0.5u

* beta multiplier outputs
xmpcml ib_cml pbias vdd vdd sg13_lv_pmos w=5u l=1u m=10 ; 100 ua
xmpcmp ib_cmp pbias vdd vdd sg13_lv_pmos w=5u l=1u m=3 ; 30 ua for three comparators

* bandgap error amplifier
* the tail comes from the bandgap's own output, so the load current density
* tracks xmpa and xmpb and the systematic offset stays under 0.3 mv at every corner
xmntail amp_tail sink_gate vss vss sg13_lv_nmos w=4u l=2u ; 10 ua, 0.8 of the reference unit
xmninb amp_mirror diode_b amp_tail vss sg13_lv_nmos w=8u l=2u ; gm/id 17 at 5 ua, l 2u for gain and matching
xmnina bandgap_gate diode_a amp_tail vss sg13_lv_nmos w=8u l=2u
xmploadb amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=8u l=2u ; same current density as xmpa
xmploada bandgap_gate amp_mirror vdd vdd sg13_lv_pmos w=8u l=2u
xccompensation vdd bandgap_gate cap_cmim w=18u l=18u ; 0.5 pf dominant pole

* bandgap core, every resistor 1 um wide like the loop filter resistor
* self-heating is off (selft=0): at 12 ua it is negligible, and its thermal node broke the whole loop's operating point
xmpa diode_a bandgap_gate vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ; gm/id 10 at 12.5 ua, 0.35 v of vds left at slow and cold
xmpb diode_b bandgap_gate vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xqa diode_a diode_a vss vss npn13G2 nx=1 selft=0
xrptat diode_b ptat vss rppd w=1u l=53.5u ; 13.8 kohm, length set for flat icp times r over temperature
xqb1 ptat ptat vss vss npn13G2 nx=1 selft=0
xqb2 ptat ptat vss vss npn13G2 nx=1 selft=0
xqb3 ptat ptat vss vss npn13G2 nx=1 selft=0
xqb4 ptat ptat vss vss npn13G2 nx=1 selft=0
xqb5 ptat ptat vss vss npn13G2 nx=1 selft=0
xqb6 ptat ptat vss vss npn13G2 nx=1 selft=0
xqb7 ptat ptat vss vss npn13G2 nx=1 selft=0
xqb8 ptat ptat vss vss npn13G2 nx=1 selft=0
xrctata diode_a vss vss rppd w=1u l=326.5u ; 84 kohm, length sets 25 ua at ib_cp
xrctatb diode_b vss vss rppd w=1u l=326.5u

* bandgap start-up
* the core also balances with both diodes off and a few ua in the resistors,
* so the start-up watches the diode current through a copy of xqa, not the output
xqbandgapsense bandgap_sense diode_a vss vss npn13G2 nx=1 selft=0
xmpbandgapsense bandgap_sense bandgap_sense vdd vdd sg13_lv_pmos w=4u l=1u
xmpbandgapcopy diode_on bandgap_sense vdd vdd sg13_lv_pmos w=4u l=1u
xmnbandgapload diode_on nbias vss vss sg13_lv_nmos w=0.5u l=4u ; 0.7 ua, diode_on rises above a tenth of the diode current
xmnbandgaprelease bandgap_kick diode_on vss vss sg13_lv_nmos w=1u l=1u
xmpbandgapkickload bandgap_kick pbias vdd vdd sg13_lv_pmos w=0.5u l=4u ; 0.3 ua
xmnbandgapkick bandgap_gate bandgap_kick vss vss sg13_lv_nmos w=0.5u l=4u ; weak, a strong kick relaxes against the release on slow ramps

* reference outputs
xmpref cascode_gate bandgap_gate vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ; 12.5 ua, one copy of xmpa
xrcascode cascode_gate sink_gate vss rppd w=1u l=50u ; 0.16 v, tracks the bandgap over corners
xmnrefcascode sink_gate cascode_gate sink_ref vss sg13_lv_nmos w=10u l=1u ; gm/id 16, low vdsat for compliance
xmnref sink_ref sink_gate vss vss sg13_lv_nmos w=5u l=2u ; gm/id 10 at 12.5 ua, l 2u for matching
xmncpcascode ib_cp cascode_gate sink_cp vss sg13_lv_nmos w=10u l=1u m=2
xmncp sink_cp sink_gate vss vss sg13_lv_nmos w=5u l=2u m=2 ; 25 ua
xmnvcocascode ib_vco cascode_gate sink_vco vss sg13_lv_nmos w=10u l=1u m=8
xmnvco sink_vco sink_gate vss vss sg13_lv_nmos w=5u l=2u m=8 ; 100 ua

* power-down
xmpoffbeta pbias enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnoffbeta nbias disable vss vss sg13_lv_nmos w=1u l=0.13u
xmnoffkick kick disable vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpoffbandgap bandgap_gate enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnoffsink sink_gate disable vss vss sg13_lv_nmos w=1u l=0.13u
xmnoffcascode cascode_gate disable vss vss sg13_lv_nmos w=1u l=0.13u
xmnoffbandgapkick bandgap_kick disable vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnoffdiodeon diode_on disable vss vss sg13_lv_nmos w=0.5u l=0.13u

xcdecouple vdd vss cap_cmim w=20u l=20u ; 0.6 pf

.ends bias
