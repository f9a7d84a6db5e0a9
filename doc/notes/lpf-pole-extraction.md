# Filter pole extraction

A pole-zero analysis of the filter with the kit's rppd and cap_cmim models returned hundreds of spurious roots and hit ngspice's iteration limit, so it cannot print the filter's poles. The bench instead reads the zero and the third pole from the -3 dB points of the ratios v(zero)/v(vctrl) and v(vtune)/v(vctrl), which are exact for those RC sections. The second pole comes from the frequency of peak phase of the impedance at vctrl.

The figures here are schematic, from runs of benches/blocks/lpf_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
