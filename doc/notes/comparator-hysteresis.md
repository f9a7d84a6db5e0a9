# Comparator hysteresis

The first latch held its decision in a NAND set-reset latch driven straight from the two StrongARM decision nodes. The input capacitance of each NAND depends on the state of its other input, so the decision nodes were loaded unequally according to the last decision. A slow ramp flipped the output at +2.9 mV going up and at -2.9 mV going down (CM 0.8 V), although the preamplifier output showed no memory. Both decision nodes now drive identical inverters, and a NOR latch holds the result. The hysteresis fell below the 0.1 mV step of the ramp resolution (0.2 mV printed).

The figures here are schematic, from runs of benches/blocks/comparator_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
