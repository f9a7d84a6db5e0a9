.subckt tspc_div2 vdd vss clk out outb

* input stage, follows not(q) while clk is low
xm_in_p1 in_mid q vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_in_p2 first clk in_mid vdd sg13_lv_pmos w=2u l=0.13u
xm_in_n first q vss vss sg13_lv_nmos w=1u l=0.13u

* precharged stage
xm_pre_p second clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm_pre_n1 second first pre_mid vss sg13_lv_nmos w=2u l=0.13u
xm_pre_n2 pre_mid clk vss vss sg13_lv_nmos w=2u l=0.13u

* output stage
xm_q_p q second vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_q_n1 q clk q_mid vss sg13_lv_nmos w=2u l=0.13u
xm_q_n2 q_mid second vss vss sg13_lv_nmos w=2u l=0.13u

* buffers
xm_outb_n outb q vss vss sg13_lv_nmos w=0.6u l=0.13u
xm_outb_p outb q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xm_out_n out outb vss vss sg13_lv_nmos w=1.5u l=0.13u
xm_out_p out outb vdd vdd sg13_lv_pmos w=3u l=0.13u

.ends tspc_div2
