# Bands bench: start state of the free runs

The bands bench finds the trim code in band 8 at mid-window, then free-runs the oscillator core, bank, coil, tail filter and loads through the loop filter at every band code and four vtune presets (0.30 V, both window taps and 0.85 V). Seven more points follow in the band that holds 6.4 GHz nearest mid-window. Each point is one transient from a kicked operating point, read over its last window (1.5 ns of 5 ns in the band run, 2 ns of 10 ns in the gain run).

| Figure | Points read |
|---|---|
| cover_low_ghz, cover_high_ghz, overlap_min_pct, span_min_mhz, step_max_mhz | every band at 0.30 and 0.85 V |
| overlap_window_min_pct | every band at both taps, interpolated 10 mV inside them |
| band_6g4, vtune_6g4_v | every point of every band |
| kvco_low_tap, kvco_mid, kvco_high_tap, kvco_tap_spread | the 6.4 GHz band, 25 mV either side of each tap and of mid-window |
| ripple_2f_mv, vcm_ripple_2f_mv, freq_6g4_ghz, swing_6g4_vpp, tail_6g4_v | the 6.4 GHz point of that band |

Every point of the band run is read by a row, so none could be dropped there. The two points at the preset trim code, which gave cover_low_preset_trim_ghz and cover_high_preset_trim_ghz and are read by no row, were dropped.

## Start-up error of the old kick

The operating point of each run held the tank at 0.55 and 0.45 V. The tank then runs about a common mode of 0.434 V at typical, so the operating point had charged the coupling capacitors of the varactor gates and the bottom plates of the off bank bits for a tank 66 mV higher on average and unevenly between its sides. Once released, those nodes start displaced and recover through their bias resistors, and the frequency rises with them.

| Band 7, trim 17, vtune 0.80 V, typical, 2 ns windows ending at | 3 ns | 15 ns | 59 ns |
|---|---|---|---|
| frequency (GHz) | 6.37801 | 6.38440 | 6.38672 |
| gate_a1 (mV) | -66.9 | -8.1 | 0.0 |
| gate_b1 (mV) | 531.7 | 586.4 | 602.8 |
| vbias_b (mV) | 589.4 | 595.9 | 602.9 |
| bit 3 bottom plate b3p (mV) | -46.7 | -18.6 | 1.0 |

The runs in this section and the next are the band run's deck from the CI run at typical, with the kick, the preset source or the saved nodes changed by hand. They are not committed.

The old reading (3.5 to 5 ns) was 6.0 MHz below the settled frequency at this point, and the run was still 2.9 MHz low at 12 ns, so the pending row that compared with 12 ns understated the error. The error also grows with vtune. In band 0 at typical it was 4.6 MHz at 0.30 V and 6.3 MHz at 0.85 V, which narrowed no span by much but made every gain read high. The gain run's 10 ns did not remove it. In band 7 its points were still 2.1 MHz low at 0.32 V and 3.7 MHz low at 0.77 V.

## Stepping vtune within one run

A band run in which the oscillator starts once and the preset steps from point to point was measured first. A 50 mV step of the preset (0.80 to 0.85 V with a 100 ps edge, band 7, typical) had moved vtune by only 30.8 mV 55 ns later, and vtune was still rising by about 0.1 mV/ns. The filter's 84 pF zero capacitor charges through its 4.5 kohm resistor and the preset path with a time constant near 0.5 us, and a vtune step also displaces the varactor gates through the varactor capacitance. Four points a band would take microseconds against 20 ns for four kicked runs, so every point stays its own transient.

## Centred kick

The kick is now split evenly about the tank common mode, 50 mV either side of vcm0. The control block sets vcm0, tail0 and vhalf0 before each run to the means of the run before over its read window (meas and alterparam), so each point starts from a neighbour's state. The first band point would take the trim search's state (band 8, mid-window), whose common mode is 6 mV off at band 0 and 0.30 V, so that point is run twice and its first run is dropped. The gain run starts from the band run's point of the same band nearest its first point.

With the centred kick, band 7 at 0.80 V reads between 6.38687 and 6.38696 GHz in every 1.5 ns window from 3.5 to 15.5 ns. That is the old kick's value at 59 ns within 0.25 MHz, and vtune sits 0.7 mV lower in the short run, which accounts for 0.12 MHz of it.

Each point is still read over the same window. The bench now fails a point unless the window before it (2 to 3.5 ns in the band run, 6 to 8 ns in the gain run) gives the same frequency within 0.5 MHz, and it prints the largest difference as drift_max_mhz.

## Figures

The figures before come from the clean-clone CI run at 2a3e6d9, and those after from `signoff sim signoff/pll.toml bands --corner CORNER -j 1` (run folders build/sim/bands_t, bands_s and bands_f), both on the extracted core and bank with the other cells from their schematics.

| Figure | typical before | typical after |
|---|---|---|
| cover_low_ghz | 6.12648 | 6.13250 |
| cover_high_ghz | 6.70743 | 6.71206 |
| overlap_min_pct | 56.11 | 55.25 |
| overlap_window_min_pct | 44.33 | 43.51 |
| span_min_mhz | 79.83 | 78.47 |
| step_max_mhz | 40.22 | 40.29 |
| ripple_2f_mv | 2.24 | 3.06 |
| vcm_ripple_2f_mv | 0.091 | 0.123 |
| kvco_tap_spread_pct | 6.7 | 8.0 |
| kvco_low_tap_mhz_per_v | 164.7 | 159.7 |
| kvco_mid_mhz_per_v | 167.5 | 159.8 |
| kvco_high_tap_mhz_per_v | 156.3 | 147.0 |
| trim_code | 17 | 17 |
| band_6g4 | 7 | 8 |
| vtune_6g4_v | 0.6801 | 0.4758 |
| freq_6g4_ghz | 6.40133 | 6.39883 |
| swing_6g4_vpp | 1.5608 | 1.5550 |
| tail_6g4_v | 0.8684 | 0.8676 |

The cover figures rose by the start-up error they had carried, and more at the low end, which is read at 0.85 V. The spans and overlaps fell a little because the old error was larger at the upper vtune end of every band. The gains fell for the same reason. In band 7 at typical the new bench's gain run (run on its own from the band run's points) gives 161.1, 162.9 and 149.8 MHz/V at the lower tap, mid-window and upper tap (164.7, 167.5 and 156.3 before), a spread of 8.03 % against 6.70 %, and the 6.4 GHz point has moved from 0.680 to 0.717 V. Band 8 now crosses 6.4 GHz at 0.476 V, nearer mid-window (0.575 V), so the bench takes its gains and ripple there. The 2f ripple is larger at low vtune. Band 7 at 0.717 V reads 2.19 mV (2.24 mV before at 0.680 V), against 3.06 mV in band 8 at 0.476 V.

## Every corner in CI

The clean-clone CI run at 6136e13 ran the bench at every corner on the merged extracted core and bank. Typical repeats the figures above. The figures before come from the clean-clone CI run at 2a3e6d9.

| Figure | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| cover_low_ghz | 6.041 | 6.047 | 6.179 | 6.187 |
| cover_high_ghz | 6.680 | 6.684 | 6.695 | 6.701 |
| overlap_min_pct | 48.48 | 47.30 | 64.16 | 63.24 |
| overlap_window_min_pct | 31.03 | 29.62 | 56.13 | 55.29 |
| kvco_tap_spread_pct | 13.74 | 13.56 | 11.11 | 16.01 |
| ripple_2f_mv | 2.34 | 2.27 | 2.44 | 2.30 |

Two own rows now miss. band_overlap_window reads 29.62 % at slow against 30 %, 1.4 points lower than before, for the reason given at typical. kvco_tap_spread reads 16.01 % at fast against 15 %. There band 8 holds 6.4 GHz at 0.652 V, and the gains are 179.0, 154.3 and 155.7 MHz/V at the lower tap, mid-window and upper tap. The old error grew with vtune, so it added a different amount to each gain. The old run's gains at fast were not kept in the repository, so which tap's gain moved most is not shown. Both rows stand in signoff/pending until the bank or the varactor's bias is changed.

## Cost

| Corner | Time points before | Time points after | Wall time before (min) | Wall time after (min) |
|---|---|---|---|---|
| typical | 155,184 | 150,376 | 34.1 | 29.2 |

Every corner runs 150,376 time points against 155,184. The pilot adds 1,608 and the two dropped points save 6,416. The wall time before was read from the run folder of the CI run, with up to nine runs on the machine. The runs after shared it with the other work on the machine at the time, so the wall times are not a like-for-like comparison, and the time points are.
