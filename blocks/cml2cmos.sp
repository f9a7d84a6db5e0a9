.subckt cml2cmos vdd vss inp inn out

* tail reference
xr_reference vdd reference vss rppd w=1u l=19u $ 5 kohm, about 130 ua
xm_reference reference reference vss vss sg13_lv_nmos w=2u l=0.26u $ 65 ua/um
xm_tail tail reference vss vss sg13_lv_nmos w=2u l=0.26u m=3 $ 3:1, 0.4 ma

* comparator stage with mirror load
xm_pair_n mirror inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 50 ua/um at balance
xm_pair_p stage inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xm_mirror_diode mirror mirror vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 $ 40 ua/um, mirror pole near 10 ghz
xm_mirror_out stage mirror vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* self-biased inverter
* The mirror stage does not settle at the inverter threshold over corners, so
* its output is ac-coupled and the inverter is held at its own threshold.
xc_couple stage first cap_cmim w=6u l=6u $ 54 ff, twenty times the inverter gate
xm_first_n second first vss vss sg13_lv_nmos w=1u l=0.13u $ 30 ua class-a at threshold
xm_first_p second first vdd vdd sg13_lv_pmos w=2.2u l=0.13u $ 2.2:1 puts the threshold near mid-supply
xr_feedback second first vss rhigh w=0.5u l=6.5u $ 20 kohm, rhigh keeps substrate capacitance off the input

* inverter
xm_second_n third second vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 $ fanout 2.5 each way
xm_second_p third second vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=2

* output driver
xm_out_n out third vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ drives about 40 ff of tspc, outbuf and wire
xm_out_p out third vdd vdd sg13_lv_pmos w=13.2u l=0.13u ng=4

.ends cml2cmos
