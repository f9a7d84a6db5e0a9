# Model: the oscillator's RF bypass was missing from the filter measurement

The model bench fits R1, C1, C2, R3 and C3 to an AC run of the lpf block. That run loaded vtune with a bare pair of varactor devices, a load left from the time when C3 sat inside the lpf. Since the 3.75 pF RF bypass moved into vco_core and became the third pole's capacitor (doc/notes/lpf-vtune-ripple.md), the fit saw only the varactor and returned C3 of 0.14 pF at typical. The model's loop therefore had its second pole near 13 MHz, and its bandwidth and phase margin were optimistic.

The AC run now loads vtune with the oscillator core switched off, as the lpf testbench does. The fit then gives 10.99 kohm, 48.0 pF, 1.15 pF, 0.92 kohm and 4.05 pF at typical, against 0.14 pF for C3 before. A test of the fit recovers a 4 pF C3 behind 0.93 kohm.

## Effect on the loop

Below the third pole (about 42 MHz) the bypass adds to C2, so about 5.2 pF sits beside C1 at vctrl, and the second pole falls from about 12.7 MHz to about 3 MHz with R1 at 11 kohm. With C1 of 48 pF the ratio of the two capacitances limits the phase margin to about 55 deg before the third pole takes its share. The first row of the table comes from the model bench at the three corners. The others give the phase-domain model on the gains, pump currents and filter that the model bench measured at each corner, with the slow and fast filters scaled from the typical fit by the ratios of their own fits.

| Loop (pump current, R1, C1, C2) | bandwidth at typical (MHz) | least bandwidth at a tap (MHz) | least phase margin (deg) |
|---|---|---|---|
| 200 uA, 11 kohm, 48 pF, 1.15 pF (as drawn, model bench) | 2.91 | 2.64 | 46.4 |
| 200 uA, 14 kohm, 48 pF, 1.15 pF | 3.23 | 2.89 | 40.1 |
| 200 uA, 13 kohm, 72 pF, none | 3.36 | 3.04 | 48.1 |
| 600 uA, 4.5 kohm, 72 pF, 1.15 pF | 3.96 | 3.56 | 56.0 |
| 600 uA, 4.5 kohm, 72 pF, none | 3.94 | 3.51 | 59.7 |

At 200 uA no choice of R1 and C1 meets rows bandwidth_at_taps_min and phase_margin together. The best margin found on a grid of R1 from 8 to 20 kohm and C1 from 36 to 72 pF is 60.7 deg, at 2.3 MHz closed-loop bandwidth at typical (8 kohm, 72 pF, no C2), and 58.5 deg at 2.6 MHz (9 kohm). R1 was briefly set to 14 kohm on the fit without the bypass, where the model gave 3.89 MHz and 68.4 deg at typical. With the bypass that value gives about 43 deg at typical, so R1 is back at 11 kohm.

The fix is a loop with about three times the pump current, R1 near 4.5 kohm and C1 near 72 pF, or a smaller bypass, which row vtune_ripple_2f bounds. Removing C2 gives 4 deg more margin but leaves the window comparators on vctrl with only R3 and the bypass behind them.

## Outcome

The pump now delivers 600 uA. Its source and sink mirrors copy the bias's 25 uA at 24:1 instead of 8:1, so Icp times R1 still tracks the bias's V/R reference. The steering switches are three times wider, and the dummy buffer's output stage and its 1 pF capacitor are three times larger. R1 is 4.5 kohm (rppd 17.4 um long) and C1 is 84 pF, fourteen of the 6 pF units. C1 was taken above the 72 pF of the table to give the slow corner about 2 deg more margin. C2, R3, the hold switch and the window taps are unchanged.

| Corner | bandwidth (MHz) | at the taps (MHz) | phase margin (deg) | at the taps (deg) | pump current (uA) | R1 fit (kohm) | C1 fit (pF) |
|---|---|---|---|---|---|---|---|
| typical | 3.97 | 3.65 to 3.83 | 58.7 | 59.0 | 602 | 4.53 | 84.0 |
| slow | 3.68 | 3.71 to 3.78 | 57.1 | 56.7 | 535 | 5.07 | 92.5 |
| fast | 3.87 | 3.55 to 3.92 | 60.2 | 60.1 | 678 | 4.04 | 75.6 |

Every bandwidth and margin row is met at every corner. The jitter estimates fell to 0.71, 0.75 and 0.64 ps trimmed and 0.75, 0.73 and 0.67 ps in fallback at typical, slow and fast. The figures come from `signoff sim signoff/pll.toml model --corner C` on the schematic, one run a corner. The pump bench (`signoff sim signoff/pll.toml pump --corner C -j 1`, schematic) gives a reference spur of -78.3, -77.3 and -79.5 dBc and a worst static phase error over ten mismatch samples of 13.5, 25.0 and 15.0 ps at typical, slow and fast. The random pump mismatch is 2.05 % at 3 sigma at typical (1.59 % slow, 2.52 % fast). The loop and lockstep benches have not yet been run on the new pump and filter.

## Gate bias of varactor section b

A typical run of the static gain points with section b's gate bias 0.01 vdd lower (the divider's upper resistor 47.9 um long) gave 208.7 MHz/V at the lock point against 201.3, and 195.2 and 188.3 MHz/V at the taps against 194.0 and 184.4. The lock point moved from 0.578 to 0.576 V. The bandwidth at the taps would rise by at most about 2 % and the bandwidth at the lock point by about 3 %, which leaves the conclusions above unchanged.

Figures from `signoff sim signoff/pll.toml model --corner C` (schematic), from the model bench's own small-signal and oscillator runs, and from the phase-domain model in fabclk.model evaluated on them.
