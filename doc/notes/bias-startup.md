# bias start-up

The first bandgap start-up pulled the amplifier output (bandgap_gate) low until the output mirror carried current. On a 10 us or 100 us supply ramp the core then settled with both diodes off. diode_a and diode_b sat at about 0.2 V with a few microamperes in the 1 um rppd legs alone, the amplifier saw no difference between its inputs, and the outputs stayed at 15 to 20 % of their value (icp_r_v 0.37 to 0.51 V at typical and slow cold). The 1 us ramp of the first bench never reached this state. The start-up now watches the diode current itself through a copy of xqa (xqbandgapsense) and releases only above a tenth of it. The bench powers a second bias instance on a 10 us ramp, and the old circuit fails it with slow_ramp_error_pct = 85.

A kick that injected current into diode_a did not start the core at all. The amplifier tail comes from the bandgap output, so the amplifier is unbiased in the zero state and cannot act on the imbalance. The kick must pull bandgap_gate down directly.

With the kick device at 0.5/1 um, a 100 us ramp at fast and -40 C relaxed between kick and release while vdd passed 0.8 to 0.85 V, where the core has no headroom yet, and ngspice stopped with a time step too small in xqbandgapsense. The kick is now 0.5/4 um, and the same ramps at 0.3, 1, 3, 10, 30 and 100 us start cleanly at all five corners.

The figures here are schematic, from runs of benches/blocks/bias_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
