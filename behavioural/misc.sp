* stand-ins for the blocks that do not act on the settling run
.subckt lock_sense vdd vss ref fb up dn phase_ok
rok phase_ok vss 100k
.ends lock_sense

.subckt comparator vdd vss inp inn strobe out ib_cmp
bout out vss v = v(vdd, vss) / (1 + exp(-2000 * v(inp, inn)))
rbias ib_cmp vss 100k
.ends comparator

.subckt outbuf vdd vss in clk3g2 clk1g6
x1 vdd vss in clk1g6 half tspc_div2
bbuf clk3g2 vss v = v(in, vss)
.ends outbuf
