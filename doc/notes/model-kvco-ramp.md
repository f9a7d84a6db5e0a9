# Model: oscillator gain at the taps from the tuning ramp

The model bench read the oscillator gain at the window taps as 152.6 and 67.5 MHz/V at typical, while the bands bench found about 195 and 184 MHz/V on the same oscillator. Rows bandwidth_at_taps_min and bandwidth_at_taps_max judged the loop on the model's figures, so the lower one failed at every corner (1.06 to 1.24 MHz against at least 3 MHz).

The model took the gain from a fifth-order fit to a vtune ramp of 0.55 V in 24 ns. The ramp drives vtune through 1 kohm into the 3.75 pF RF bypass, and vtune at the varactor lags its source by about 0.11 V, so the ramp ended at 0.736 V at typical. The 0.80 V tap lay beyond the data and the fit was extrapolated there, and near the 0.30 V start the fit's slope was also poor (152.6 MHz/V at 0.35 V against 194.0 MHz/V from static points).

The gain now comes from settled free runs, one a point, run by fabclk.oscillator as the bands bench runs them. Pairs of points 50 mV apart are placed about each tap, the window centre and the lock point, and each gain is the difference of the pair's frequencies over the difference of its vtune, both read over whole cycles. The taps follow vdd as the filter's divider does (7 and 16 of 24 segments). The lock point is the 6.4 GHz crossing of its pair, and a pair that misses it by more than 25 mV is run again about the new point. The ramps still choose the band that holds 6.4 GHz nearest the window centre. The tail mirror of the static runs is fed the ib_vco that the model bench measures from the bias block.

| Gain at typical (MHz/V) | lower tap | centre | upper tap | lock point |
|---|---|---|---|---|
| ramp fit, band 8 | 152.6 | 190.7 | 67.5 | |
| static points, band 8 | 194.0 | 201.4 | 184.4 | 201.3 at 0.578 V |

The static lock point lies 37 mV below the ramp's (0.615 V). Tests of the measurement are in tests/test_characterise.py.

Ramp figures from the tuning runs of `python3 -m fabclk.loop --stage model --corner typical` before the change, static figures from `signoff sim signoff/pll.toml model --corner typical`, schematic.
