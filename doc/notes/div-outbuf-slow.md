# outbuf 3.2 GHz path at the slow corner

The first input inverter (1 um and 2.2 um) drove the 3.2 GHz chain and its own divider. At slow its edges took about 100 ps, so clk3g2 stopped between 0.3 V and 1.2 V. The input stage is now twice as wide, the divider has its own clock inverter, and the chain tapers by about 2.5 a stage. The wide PMOS in the middle stage keeps the 3.2 GHz duty within 1 % of the inverse of the input duty.

The figures here are schematic, from runs of benches/blocks/outbuf_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
