# Reference buffer edges

The first refbuf was two inverters. With the 0.6 V peak sine input, the first stage switched slowly and the output edge was 92 ps from 20 to 80 percent into about 45 fF. Two more tapered stages were added, and both the square and the sine input now give about 46 ps edges.

The figures here are schematic, from runs of benches/blocks/refbuf_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
