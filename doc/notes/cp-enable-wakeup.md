# Pump wake-up

The first enable cut the pump off by pulling the mirror gates to the rails. On enable the source mirror gate recovered through the reference diode faster than the sink, whose reference is a copy of the source, so for about 100 ns the dummy buffer had to absorb up to 200 uA. It saturated, the dummy node ran to the rail, and each pulse then emptied the steering nodes into the filter. One enable moved vctrl from 0.60 V to 0.95 V.

The mirrors now run whenever the bias does, and en low only forces the two main switches off and the two dummy switches on. On enable the switches start to follow up and dn with the currents already flowing, and the enable in the pump testbench (between two reference edges) moves vctrl by about 5 mV for a few nanoseconds and leaves less than 2 fC behind.

The figures here are schematic, from runs of benches/blocks/cp_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
