# vco_tb: resistor bias over corners

The first bench drew ib_vco through an rppd resistor to ground. Its current was 84 uA at slow and 123 uA at fast, because it follows the supply, the diode voltage and the resistor corner. This is a wider spread than the V/R reference (within 12 %), and it made the slow start-up and swing look worse than the design. The bench now sinks a fixed 100 uA (parameter ibias) in place of the bias block, and the slow corner is also run at 88 uA.

The figures here are schematic, from runs of benches/blocks/vco_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
