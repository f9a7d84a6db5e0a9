# Filter pole extraction

A pole-zero analysis of the filter with the kit's rppd and cap_cmim models returned hundreds of spurious roots and hit ngspice's iteration limit, so it cannot print the filter's poles. The bench instead reads the zero and the third pole from the -3 dB points of the ratios v(zero)/v(vctrl) and v(vtune)/v(vctrl), which are exact for those RC sections. The second pole comes from the frequency of peak phase of the impedance at vctrl.

The figures here are schematic, from runs of benches/blocks/lpf_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.

## Zero row

Row lpf_zero holds the zero at 650 kHz at most. R1 and C1 (4.5 kohm, 84 pF) place it at 421 kHz, about a sixth of the 2.6 MHz crossover, and a zero at a quarter of the crossover would take about 5 deg from the phase margin. The row catches fault lpf_r1_short, whose R1 is drawn at a tenth of its length, without a run of the model bench.

| Corner | zero_khz, as drawn | zero_khz, lpf_r1_short |
|---|---|---|
| typical | 417.2 | 3,663.6 |
| slow | 338.8 | 3,045.5 |
| fast | 518.5 | 4,450.5 |

The figures come from `signoff sim signoff/pll.toml lpf --corner C -j 1`, schematic, on this project and on a copy with the fault's patch applied. `signoff run signoff/pll.toml --only =spec --items=lpf_zero -j 1`, the command that the faults check runs for this fault, gives the same figures with the oscillator core extracted, and takes about 70 s for the three corners.
