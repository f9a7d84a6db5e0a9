* pair, extracted by Magic
.subckt pair outp outn tail vss gate
X0 outp inn tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0
X1 tail inn outp vss sg13_lv_nmos ad=0.3p pd=2u as=0.6p ps=3.5u w=2u l=0.13u pre_layout=0
X2 outp inn tail vss sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 outn inp tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.13u pre_layout=0
X4 outp inn tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=2u l=0.26u pre_layout=0
X5 outp inn tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2.5u w=1u l=0.13u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1u as=12.5n ps=0.5m w=2u l=0.13u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1u as=0 ps=0 w=2u l=0.13u pre_layout=0
X8 inp gate vss rppd l=10u w=0.5u
X9 outp outn cap_cmim l=5u w=5u
Cw0 outp vss 1.5e-15
Cw1 outn vss 1.4e-15
Cw2 outp outn
+ 2.1e-16
Rfloat0 net_1_2 0 1e15
.ends pair
