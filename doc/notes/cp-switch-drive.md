# Charge pump switch drive

With the pump's steering switches driven straight from the complementary inputs (or through plain kit inverters), the up pulses delivered less charge than the down pulses of the same width. At the crossing of up and upb both PMOS switches are off, because their common source sits only 0.1 V above vctrl, and the 24 um gates slowed the edges further. The net charge per reference cycle was -1.2 fC at typical and -5 fC at slow (about -25 ps of static offset).

The inputs now go through skewed gates inside cp. Those driving the PMOS pair have a strong pull-down and those driving the NMOS pair a strong pull-up, so each steering pair makes before it breaks. The pfd sees about the same small load on all four inputs.

The enable was first added as a full NAND or NOR stage with equal series devices. That moved the up pulse width by 20 ps between the slow and fast corners, and the net charge at slow grew to -3.5 fC. The enable devices are now four times the width of the signal devices they are stacked with, so the signal path keeps the timing of the plain skewed inverters.

The figures here are schematic, from runs of benches/blocks/cp_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
