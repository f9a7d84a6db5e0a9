# vco benches: slow settling of short runs

Short free-running runs of the oscillator had not settled. In band 8 at vtune 0.3 V at typical, the frequency read over 1.5 ns was 22 MHz low after 4 ns and 12 MHz low after 6 ns, against a 30 ns run. The tail node starts at its operating-point value (0.94 V) and falls to 0.87 V with a time constant of about 3 ns as the swing builds up. The bias of the upper varactor section was also pulled down by 27 mV by the charge that its AC-coupled gates return at start-up, and it recovered over about 30 ns through a 100 kohm divider.

The divider of that bias was lowered to 24 kohm (50 uA). The benches now settle one run for 25 ns and start every later run of the same corner from its tail, vcm and vhalf voltages (fabclk.oscillator, argument initial). A 5 ns run then reads 6 to 9 MHz below its settled frequency, which is common to neighbouring points, so gains and overlaps are barely affected. Cover figures from 5 ns runs are low by that amount, and the core and bands figures are read that way.

The figures come from runs of fabclk.oscillator at typical (band 8, trim 16, vtune 0.3 and 0.85 V, stops of 4 to 30 ns), schematic.
