.subckt outbuf vdd vss in clk3g2 clk1g6

* input stage
xm_in_n clock_b in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ about 8 ff on the cml2cmos output
xm_in_p clock_b in vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2
xm_div_clock_n clock_div in vss vss sg13_lv_nmos w=1.5u l=0.13u $ own buffer keeps the divider clock edge fast
xm_div_clock_p clock_div in vdd vdd sg13_lv_pmos w=3.3u l=0.13u
xm_pass_n clock_true vdd in vss sg13_lv_nmos w=1.5u l=0.13u $ always-on pass gate, delay matched to the clock_div inverter
xm_pass_p clock_true vss in vdd sg13_lv_pmos w=3.3u l=0.13u

* 3.2 ghz driver
xm_fast_mid_n fast_mid clock_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fanout 2.5
xm_fast_mid_p fast_mid clock_b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 $ wide pmos evens the rise and fall of the 3.2 ghz path
xm_fast_out_n clk3g2 fast_mid vss vss sg13_lv_nmos w=9u l=0.13u ng=6 $ fanout 2.5, about 60 ff of buf_8 and wire
xm_fast_out_p clk3g2 fast_mid vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10

* divide by 2, clocked-inverter master and slave
* A tspc stage here rises one gate later than it falls and gave 59 % duty at
* 1.6 ghz. Both clocked inverters pull up and down through matched stacks, so the
* duty error is only the skew between clock_true and clock_div.
xm_master_p1 master_p div_d vdd vdd sg13_lv_pmos w=3u l=0.13u $ stacks of two at twice the unit width
xm_master_p2 div_m clock_true master_p vdd sg13_lv_pmos w=3u l=0.13u
xm_master_n2 div_m clock_div master_n vss sg13_lv_nmos w=1.5u l=0.13u
xm_master_n1 master_n div_d vss vss sg13_lv_nmos w=1.5u l=0.13u
xm_slave_p1 slave_p div_m vdd vdd sg13_lv_pmos w=3u l=0.13u
xm_slave_p2 div_q clock_div slave_p vdd sg13_lv_pmos w=3u l=0.13u
xm_slave_n2 div_q clock_true slave_n vss sg13_lv_nmos w=1.5u l=0.13u
xm_slave_n1 slave_n div_m vss vss sg13_lv_nmos w=1.5u l=0.13u
xm_feedback_n div_d div_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_feedback_p div_d div_q vdd vdd sg13_lv_pmos w=1.1u l=0.13u

* 1.6 ghz driver
xm_slow_a_n slow_a div_q vss vss sg13_lv_nmos w=1u l=0.13u $ light load on the dynamic node
xm_slow_a_p slow_a div_q vdd vdd sg13_lv_pmos w=2.2u l=0.13u
xm_slow_mid_n slow_mid slow_a vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm_slow_mid_p slow_mid slow_a vdd vdd sg13_lv_pmos w=6.6u l=0.13u ng=2
xm_slow_out_n clk1g6 slow_mid vss vss sg13_lv_nmos w=9u l=0.13u ng=6 $ same final stage as the 3.2 ghz path
xm_slow_out_p clk1g6 slow_mid vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10

* decoupling
xc_decap1 vdd vss cap_cmim w=30u l=30u $ 1.35 pf each, keeps the driver current off the package inductance
xc_decap2 vdd vss cap_cmim w=30u l=30u

.ends outbuf
