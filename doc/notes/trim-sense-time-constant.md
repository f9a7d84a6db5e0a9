# Trim search: slow sense filter under the comparator's load

The trim search was planned on a sense filter time constant of about 2 ns, so that two logic cycles a bit (100 ns for the search) would be enough. The trim bench measures the time for vcm to cover 63 % of a step of the tank common mode, with trim_sense loaded by the trim comparator's inputs. With 200 kohm legs on vcm and a 100 kohm divider on the tail that time was 14.7 ns at typical, against 5.5 ns in the same run with the comparator removed. The comparator's preamplifier inputs add about 1.7 times the filter's own capacitance at vcm (100 kohm Thevenin resistance), and the 200 kohm rppd legs add their own distributed capacitance of about 18 fF at each end.

The bench sets the wait from the measured time constant: two time constants plus the cycle by which the comparator's strobe leads the decision, which came to 4 cycles a bit at typical and 5 at slow. The search took 200 ns and the whole run about 94,000 time steps (285 s of transient analysis on one thread). The slow filter also cost accuracy. In the typical seed-1 run vcm still lagged the tank's common mode by 4 mV 10 ns after the first trial code, and 5 ns after that change vhalf was still 3 mV from its settled value. The search kept code 24 although it put the tank 6.4 mV low, and ended 6.5 mV from balance. The comparator's kickback, averaged through 100 kohm, also held vcm 0.6 mV below the tank's common mode (0.1 mV with the new legs).

## Fix

Both halves of trim_sense now have 26 kohm legs, so vcm and vhalf each see 13 kohm, and the comparator is left as it is, because its input pairs are sized for offset. The 20 fF capacitors on vcm and vhalf are kept. The legs are wider than before:

- The vcm legs are 1.8 um wide (178 um long), so that the end of each leg loads its tank side with about the same capacitance as a 200 kohm leg did. The bands, presets and cover margins therefore stay where they were.
- The divider legs are 1.4 um wide (138 um long) for the ratio's mismatch. Over 30 seeds of the kit's resistor mismatch at typical, the sigma of vhalf is 0.30 mV, against 0.63 mV with the former 0.5 um legs and 1.44 mV with 0.5 um legs of the new value.
- The top divider leg is still 0.17 % longer, which puts vhalf 0.36 mV under half the tail node (0.34 mV before).

The 52 kohm across the tank costs about 0.7 % of its Q, and the divider draws 17 uA from the tail node instead of 4 uA. Both are small against the start-up gain of 2.0 at slow.

| Figure | Before | After | Run |
|---|---|---|---|
| sense time constant, typical / slow / fast (ns) | 14.7 / 16.1 / 13.8 | 1.84 / 2.10 / 1.64 | trim bench's time-constant run, seed 1 (fast before: no mismatch, signoff sim) |
| vhalf time constant for a step of the tail node, typical (ns) | 6.2 | 1.65 | same run with the step on the tail |
| settling written, typical / slow / fast (cycles) | 4 / 5 / 4 | 2 / 2 / 2 | trim bench, seed 1 |
| free-running frequency, band 8, trim 16, vtune 0.65 V, typical (GHz) | 6.39041 | 6.39124 | 25 ns oscillator run, no mismatch |
| differential swing in the same run (Vpp) | 1.551 | 1.542 | same run |
| tail node in the same run (V) | 0.8716 | 0.8691 | same run |
| ripple on vcm in the same run, peak to peak (mV) | 0.066 | 0.122 | same run |

The frequency rises by 0.83 MHz (130 ppm), about one fiftieth of a band step.

The bands bench at fast, the corner with the least cover margin, still meets its cover and overlap rows:

| Figure at fast | Before | After |
|---|---|---|
| band_cover_low (GHz) | 6.1437 | 6.1450 |
| band_cover_high (GHz) | 6.7786 | 6.7802 |
| band_overlap (%) | 65.20 | 65.20 |
| band_overlap_window (%) | 57.47 | 57.44 |
| vtune_ripple_2f (mV) | 1.559 | 1.553 |
| ripple on vcm at the 6.4 GHz point (mV) | | 0.136 |
| swing at the 6.4 GHz point (Vpp) | 1.564 | 1.555 |
| kvco_tap_spread (%) | 15.43 | 16.68 |
| Kvco at the lower tap, mid-window, upper tap (MHz/V) | 214.7, 186.0, 187.2 | 215.2, 184.5, 187.9 |

kvco_tap_spread, already unmet at fast, grows by 1.25 points, mostly because the mid-window gain falls by 1.5 MHz/V. The swing falls by 0.6 %, and about half of that fall comes from the divider's extra tail current. A variant with 52 kohm divider legs (8.7 uA) gave 1.560 Vpp and 16.28 %, but its vhalf time constant is 4.1 ns at slow, twice that of vcm, which the bench's settling rule does not see. That variant was therefore not taken.

trim_common_mode is met at every corner and sample with the new legs. The worst samples of `signoff sim signoff/pll.toml trim --corner C --samples 10` are 2.94 mV at typical, 3.97 mV at slow and 5.30 mV at fast (2.8, 4.1 and 5.2 mV in the CI run before the change). A sample costs 182-209 s of transient analysis at typical, 185-225 s at slow and 191-240 s at fast, against 285 s for the typical seed-1 run before.

The bench now also writes one register less. The band override code is loaded into the band search on every cycle of the bias wait, so the preset band needs no write of its own, and the search starts at 75 ns instead of 85 ns. The run is 184 ns and 59,208 time steps at every corner.

The figures here are schematic. The trim bench figures come from `python3 -m fabclk.trim --corner C --seed 1` (the kit's MOS, resistor and capacitor mismatch libraries, seed 1), the divider mismatch from 30 seeds of an operating point of the divider alone, the frequency from a free run of fabclk/oscillator.py at typical without mismatch, and the bands figures from `signoff sim signoff/pll.toml bands --corner fast` on the sources before and after the change.

## Steps a cycle

The trim bench reads the tank's common mode, not its frequency, so it runs at 32 steps a tank cycle instead of 50. The same typical seed-1 run (`python3 -m fabclk.trim --corner typical --seed 1 --steps-per-cycle N`) read cm_error_mv 2.0907 at 32 steps and 2.0905 at 25, against 2.09 at 50, with the same code (19). It took 36,012 steps and 149 s of transient analysis at 32 steps and 31,656 steps and 134 s at 25, against 59,208 steps and 204 s at 50. The figures are schematic.
