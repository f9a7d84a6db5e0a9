# Logic flow: clock tree power over the logic's share

The first routed logic drew 3.10 mW at typical in LOCKED against the 3 mW of row power_logic. The clock tree took 1.46 mW of it, the flops 1.62 mW and the rest of the logic 0.015 mW. From the stock buffer list the tree builder had put sg13g2_buf_16 at every level of both trees, although each leaf drives at most 8 flops. The figures come from a run of the steps of flow/run.sh with the stock CTS_BUF_LIST and otherwise the present settings (the maximum input delay of phase_ok was then 8.1 ns), with power from flow/power.tcl on the routed netlist and its extracted parasitics.

The tree is now built from sg13g2_buf_2 and sg13g2_buf_4 alone (CTS_BUF_LIST in flow/config.mk). After clock tree synthesis, with placement parasitics and the same activity, the estimate fell from 3.12 to 2.19 mW (2.56 mW with sg13g2_buf_4 and sg13g2_buf_8). The routed figures are in the logic reference (section Place and route).

The flops' own clock pins stay the larger part, because 281 of them see every clk_logic or tap100m edge in LOCKED. Only clock gating in the RTL would reduce that.
