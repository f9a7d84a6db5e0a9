.subckt div_cml2 vdd vss tankp tankn outp outn ib_cml

* tail mirror
xm_diode ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=0.26u ng=2 $ 25 ua/um, gm/id 9, l 0.26u for mirror accuracy
xm_tail_master tail_master ib_cml vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=8 $ 8:1, 0.8 ma a latch
xm_tail_slave tail_slave ib_cml vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=8

* clock bias replica
xm_mirror_sink mirror_gate ib_cml vss vss sg13_lv_nmos w=2u l=0.26u $ 50 ua
xm_mirror_diode mirror_gate mirror_gate vdd vdd sg13_lv_pmos w=4u l=0.26u $ 12 ua/um
xm_mirror_source clock_bias mirror_gate vdd vdd sg13_lv_pmos w=4u l=0.26u $ near triode at 1 v out, harmless for a bias
xr_shift clock_bias replica vss rppd w=0.5u l=7u $ 180 mv, about the tail vds
xm_replica replica replica vss vss sg13_lv_nmos w=0.4u l=0.13u $ a tenth of a clock device

* clock coupling
* The clock pairs are ac-coupled and biased from the replica, because their
* sources sit on the tail node, well above the tank common mode.
xc_clockp tankp clockp cap_cmim w=6u l=6u $ 54 ff, leaves 0.31 v of the 0.4 v tank swing
xc_clockn tankn clockn cap_cmim w=6u l=6u
xr_biasp clock_bias clockp vss rppd w=0.5u l=38u $ 20 kohm, corner 150 mhz
xr_biasn clock_bias clockn vss rppd w=0.5u l=38u

* master latch, tracks while tankp is high
xm_master_track master_track clockp tail_master vss sg13_lv_nmos w=4u l=0.13u ng=2 $ kept small for the tank load
xm_master_hold master_hold clockn tail_master vss sg13_lv_nmos w=4u l=0.13u ng=2
xm_master_inp master_n outn master_track vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 33 ua/um at 0.4 ma, low vgs for headroom
xm_master_inn master_p outp master_track vss sg13_lv_nmos w=12u l=0.13u ng=4
xm_master_latp master_n master_p master_hold vss sg13_lv_nmos w=12u l=0.13u ng=4 $ gm/id 9, loop gain 2 with the load
xm_master_latn master_p master_n master_hold vss sg13_lv_nmos w=12u l=0.13u ng=4
xr_master_loadp vdd master_p vss rppd w=2u l=4u $ 560 ohm
* One master load is 4 % longer, so the divider leaves its balanced state
* at power-up without a reset. A noiseless simulation would otherwise stay there.
xr_master_loadn vdd master_n vss rppd w=2u l=4.16u

* slave latch, tracks while tankn is high
xm_slave_track slave_track clockn tail_slave vss sg13_lv_nmos w=4u l=0.13u ng=2
xm_slave_hold slave_hold clockp tail_slave vss sg13_lv_nmos w=4u l=0.13u ng=2
xm_slave_inp outn master_p slave_track vss sg13_lv_nmos w=12u l=0.13u ng=4
xm_slave_inn outp master_n slave_track vss sg13_lv_nmos w=12u l=0.13u ng=4
xm_slave_latp outn outp slave_hold vss sg13_lv_nmos w=12u l=0.13u ng=4
xm_slave_latn outp outn slave_hold vss sg13_lv_nmos w=12u l=0.13u ng=4
xr_slave_loadp vdd outp vss rppd w=2u l=4u
xr_slave_loadn vdd outn vss rppd w=2u l=4u

* decoupling
xc_decap vdd vss cap_cmim w=25u l=25u

.ends div_cml2
