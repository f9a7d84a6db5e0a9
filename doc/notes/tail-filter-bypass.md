# Tail filter: the bypass at slow_cold, the testbench's false step and the flow's antenna diodes

## Bypass too weak at slow_cold

The first bypass across the tail filter's 100 kohm was one PMOS finger 10 um wide. At slow_cold (ss, 1.14 V, -40 C) the gate node sits at 0.59 V, so the switch has only 0.59 V of source-gate voltage. A start-up deck of the design review that included the bias block (row 6.1) left the tail 0.36 % short of its final current when the default bias wait ended. A wait programmed down to 35 cycles would have left it 5.9 % short. Widening the single finger made it worse: a 40 um finger left the gate 40 mV high after 500 ns. The on-resistance read at the diode's operating point at slow_cold was 2.5 kohm for 10 um, 3.7 kohm for 20 um and 51 kohm for 40 um as one finger, against 1.3 kohm for 20 um as four 5 um fingers, so the kit's model gives a single wide finger far less conductance there.

Fix: the bypass is 20/0.13 um in four fingers, with its dummy as 10 um in two. In benches/blocks/tail_filter_tb.sp the tail's gate now settles within 0.1 mV in 273 ns from en at slow_cold, against 395 ns with one 10 um finger.

## Larger filter

The filter is now 1 Mohm of rhigh with 34 pF, and about 6 pF of the longer tail's gate adds to it (design note "Oscillator: frequency pushing by the tail current and the noise it carries"). The 100 uA bias slews the 40 pF down from vdd in about 250 ns, which leaves about half of the bias wait for the rest. The bypass is now sixteen 5 um fingers, so that the diode's own 1/gm sets the rest. In the first sizing (25 pF with the tail at 0.78 um) a dummy of half the switch's width left a step of 0.35 mV at fast_hot, and nine fingers (45 um) balance fast_hot against slow_cold.

| Corner | Settled within 0.1 mV (ns) | Step at the opening (mV) | Tail change (%) | Corner frequency (kHz) |
|---|---|---|---|---|
| typical | 376 | -0.01 | 0.01 | 3.6 |
| slow | 450 | -0.07 | 0.07 | 3.5 |
| fast | 305 | 0.13 | -0.21 | 4.5 |
| slow_cold | 379 | -0.20 | 0.32 | 4.6 |
| fast_hot | 401 | 0.24 | -0.28 | 3.5 |

The step decays with the filter's 40 us time constant, over the trim search. The tail's gate current now flows through 1 Mohm and moves the gate by up to 2.6 mV over the same time (figures in the design note above). These are runs of benches/blocks/tail_filter_tb.sp on the schematic, in build/runs/tf_a5_C.

## False step at the bypass opening

With trap integration and the testbench's 0.5 ns print step, the gate appeared to step by 0.4 to 1 mV when the bypass opened, and the tail current appeared to fall by up to 4 % while its source-gate voltage stayed within 20 uV. Gear integration with a 1 ns step limit gives a step under 0.07 mV and a tail change under 0.08 % at every corner and crossing, and a reading of the supply in the trap run showed the lead ringing on the kit buffer's edge. The apparent step is taken to be trap ringing, which a finer trap run was not made to confirm. Fix: the testbench runs on gear with a 1 ns step limit.

## Flow report and antenna diodes

The first flow run with bias_settle failed in flow/report.py, because the router had placed an antenna diode (sg13g2_antennanp) on clk_logic, and the replayed activity has no value for a pin that the routed Verilog leaves out. Fix: the report accepts unannotated pins only when 6_final.def names their instance as that diode, and it names them in a note. Any other unannotated pin still fails (tests/test_flow_report.py).
