* ideal bias currents, same ports as the transistor bias
.subckt bias vdd vss en ib_vco ib_cp ib_cml ib_cmp
ivco ib_vco vss 100u
icp ib_cp vss 25u
icml vdd ib_cml 100u
icmp vdd ib_cmp 30u
.ends bias
