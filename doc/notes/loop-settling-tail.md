# Loop: slow tail of the reference-leading step

The settling run now starts with the reference 100 ps ahead (the feedback edge 100 ps late) and ends 300 ns after the hold opens. Row lock_drift bounds the change of the mean error between the last two groups of ten reference cycles at 2 ps.

## Failure

With the first filter (R1 12.5 kohm, C1 24 pF, C2 1 pF) the typical run undershot to -36 ps at 165 ns and was still climbing at the end.

| Figure | Value |
|---|---|
| phase_error_ps | 34.5 |
| error_mean_ps | -29.1 |
| drift_ps | +5.07 |
| vtune over the last reference cycle | 0.6632 V |

The loop is type II, so a phase step leaves a slow real pole near the zero (1/R1C1, 530 kHz) whose residue grows with the ratio of zero to crossover. scripts/settling_tail.py models the loop linearly (pump, filter with its third pole, oscillator gain) and samples the error at the reference edges as the bench does. For the first filter it gives a mean of -11.5 ps and a drift of +2.0 ps at -255 MHz/V over the same cycles, already at the row. The transistor tail is about twice the model's, with a slower first 40 ns and a deeper undershoot. No single gain or third pole in the linear model fits both, so the cause of the gap is still open.

A frequency error left at release adds its own tail. In the model 100 ppm gives 0.57 ps of drift at 300 ns, so the preset search now stops within 30 ppm instead of 300 ppm.

## Fix

The drift falls roughly with the square of the zero frequency, because both the residue of the slow pole and its rate fall with it. C1 is now 48 pF and R1 11 kohm, which moves the zero to 300 kHz and re-centres the bandwidth on the measured oscillator gain (-255 MHz/V at typical rather than the -220 MHz/V that the first filter assumed). C2 stays at 1 pF. The bias's V/R resistor keeps the filter resistor's width, so Icp times R1 still tracks.

| Model at | first filter | R1 11 kohm, C1 48 pF |
|---|---|---|
| -220 MHz/V: bandwidth, margin | 4.08 MHz, 63.8 deg | 3.34 MHz, 70.5 deg |
| -255 MHz/V: bandwidth, margin | 4.80 MHz, 63.1 deg | 3.96 MHz, 69.6 deg |
| -290 MHz/V: bandwidth, margin | 5.54 MHz, 62.2 deg | 4.61 MHz, 68.5 deg |
| drift at 300 ns, -220 to -290 MHz/V | +1.5 to +2.0 ps | -0.7 to +0.6 ps |
| mean error at -255 MHz/V | -11.5 ps | -8.5 ps |

The whole deck at typical with the new filter and the new pump drivers:

| Figure | Value |
|---|---|
| phase_error_ps | 27.1 |
| error_mean_ps | -25.0 |
| drift_ps | +1.55 |
| vtune over the last reference cycle | 0.6623 V |

The C1 area doubles, to about 32,000 um2 of cap_cmim.

At slow the same run read 44.0 ps, a mean of -42.4 ps and a drift of +2.10 ps, so lock_corners and lock_drift stay unmet there.

## Oscillator creep

The loop ends on a vtune 6 mV (typical) and 12 mV (slow) above the vpreset that gave 6.4 GHz in the free run, so the free-running oscillator speeds up by about 240 and 470 ppm during the run. The oscillator bench shows the cause. One oscillator with its bias and divider load, band 9 at vtune 0.6564 V, runs at 6.397010 GHz over 16-20 ns and at 6.397605 GHz over 56-60 ns (+93 ppm), still rising. Over the same time the bottom plates of the switched-off bank units (bits 1 and 2, which have no DC path while off) rise from -21 mV to +13 mV as the tank swing rectifies through the switch junctions, and their junction capacitance falls with it.

The loop follows that frequency ramp with a phase error of its own, which the linear model of the loop does not hold and which explains most of the gap between model and transistors. The bank's bottom plates need a DC path while off.

As a check, the slow run was repeated with a 100 kohm rppd from every bottom plate to vss, in a copy of the bank outside blocks/. The loop then ended 0.7 mV above its preset vtune (0.5667 V against 0.5660 V) instead of 12 mV above it, and phase_error_ps fell to 22.4 ps with a mean of -19.7 ps. The resistors' own capacitance moved the lock point to 0.566 V, where the oscillator's gain is lower, so that loop was slower and still coming out of its undershoot at the end (drift -4.07 ps). The check confirms the creep but gives no figure for the bank as it will be mended.

| Settling run at slow | phase_error_ps | error_mean_ps | drift_ps |
|---|---|---|---|
| first filter, reference leading, 450 ns after release | 36.5 | | |
| C1 48 pF, R1 11 kohm | 44.0 | -42.4 | +2.10 |
| the same with the bank's bottom plates held | 22.4 | -19.7 | -4.07 |

The whole-deck figures come from `python3 -m fabclk.loop --corner C` (KLU, about 106,800 time steps, 1,084-1,309 s of transient analysis a run), the model figures from `python3 -m scripts.settling_tail`, and the creep from a 60 ns run of one oscillator with bias and divider at typical. Every run simulates the schematic.
