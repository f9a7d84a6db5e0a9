# trim_sense: slow settling of vhalf

With 200 kohm legs in the tail divider and 50 fF filter capacitors, vhalf still lagged half the tail node by 1 mV after 30 ns. Each 200 kohm rppd of 385 um adds about 18 fF at each end, so the time constant was near 10 ns. The divider legs were reduced to 100 kohm and both filter capacitors to about 20 fF. The divider now settles within 10 ns, and the common-mode node in about 25 ns from the DC operating point. The ripple on vcm is 0.3 mV peak to peak at typical.

The figures here are schematic, from runs of benches/blocks/vco_tb.sp, swept by scripts/trim_spread.py with `python3 -m fabclk.run`, at typical unless a corner is named.
