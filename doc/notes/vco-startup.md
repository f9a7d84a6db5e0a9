# vco_core: tail mirror out of saturation at start-up

With the first sizes (PMOS pair 80 um, NMOS 33 um at code 16, tail 600 um), the small-signal start-up gain at the slow corner was 1.69. At the DC operating point, before the oscillation builds up, the two pairs need 1.06 V between the tail node and ground, which leaves the tail device 80 mV at 1.14 V. The tail then runs in triode and passes about 1 mA instead of 1.5 mA, and the gm of both pairs drops with it.

The pairs and the segments were widened by 1.4 times and the tail mirror to 750 um, so the tail node sits at 1.03 V at start-up. The start-up gain at slow is now 2.06 at the preset band and 1.88 at band 15, or 1.81 at band 15 with the tail reference 12 % low. The extra device capacitance was taken from the fixed capacitor of the bank. While oscillating, the tail node falls to about 0.87 V at typical and 0.91 V at slow (1.14 V supply), so the 150 mV headroom at 1.14 V is kept.

The figures here are schematic, from runs of benches/blocks/vco_startup_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
