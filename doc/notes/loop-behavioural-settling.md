# Loop bench: settling run with a behavioural oscillator and dividers

## Failure

The settling run on the whole transistor deck took more than 30 minutes a corner. The deck has to resolve the 6.4 GHz tank, so a 300 ns run needs about 100,000 time steps at 12 to 27 ms a step. In the clean-clone CI run the loop bench took 40 minutes of wall time at fast (1,604 s for the settling run and about 180 s for each of three free runs) and more than an hour at typical, where the whole deck's operating point failed on KLU and the transients fell back to the default solver. The tail had not settled by 300 ns either: lock_drift read 6.7 ps at typical and 4.2 ps at slow.

The specification allows two runs in place of one when the transistor settling run takes more than 30 minutes a corner. One is a settling run with a behavioural oscillator and dividers, fitted to their benches at that corner. The other is ten reference cycles on transistors alone, started in lock, which the lockstep bench provides.

## Fix

In the settling run the oscillator level (core, bank, coil, trim sense) and the dividers (div_cml2, cml2cmos, outbuf and div16) are replaced by one behavioural block, behavioural/oscillator_feedback.sp. Every other block is transistors as in the whole deck: bias, refbuf, pfd, lock_sense, cp, lpf, the three comparators, the tap and logic-clock flops, the kit buffers, the fb buffer, the wire loads, the decoupling and every supply and ground lead. fabclk/deck.py writes this pll level from blocks/pll.sp into the run folder, so the two stay in step.

The block integrates f(vtune) / 32 as the phase of fb. Its node holds the phase less 200 MHz times time, which keeps it near zero, so the 6.4 GHz waveform is never resolved and the time step follows the reference and the pump pulses. The phase drives a copy of the last divider flop's output inverter (the sizes of tspc_div2), which drives fb_div and the kit fb buffer as at the pll level. The drive into that inverter has the 20-80 % time of the flop's own outb, measured at the corner. vtune is loaded by the oscillator core itself with its tail off and its tank at ground, which leaves the varactor sections, their gate bias and the 3.75 pF RF bypass. The bias's oscillator current flows into a copy of the core's mirror diode. The clock outputs carry no clock, so they are tied low through rppd. The trim comparator reads an rppd divider that puts vcm about 18 mV above vhalf, so that its latch never sits balanced.

| Parameter | Source |
|---|---|
| f0, k1, v0 | straight line through two transistor runs of the oscillator with its dividers at the corner |
| edge | 20-80 % time of outb of the last div16 stage in those runs |
| divide, fref | 32 and 200 MHz |

### Fit

The bench runs two copies of the oscillator level with its dividers in one ngspice process, 40 mV either side of a centre that lies near the corner's 6.4 GHz point (0.66, 0.75 and 0.575 V). Each copy has its own bias block, supply leads and decoupling, kit buffers on the codes, the CML divider, the converter, the output buffer with its fabric loads, div16, the fb buffer and the tap flop, as at the pll level, with vtune fed through 1 kohm. The runs last 24 ns at 50 steps a tank cycle, and the frequency and the mean vtune are read over the second half. When the vtune of 6.4 GHz lies more than 40 mV from the centre, the pair is run once more about it.

The oscillator still creeps after 24 ns. A 40 ns run of three copies at typical (vtune 0.61, 0.65 and 0.69 V) read 6.4022 GHz at 0.65 V over 20-25 ns and 6.4030 GHz over 35-40 ns, about 120 ppm more, which moves the lock point by about 4 mV. The gain read from the same windows fell by 1.6 %. At 50 steps a cycle the trapezoidal integration reads the tank about 0.13 % slower than very fine steps would. The fit keeps that reading, as the bands and pump benches and the presets do, so the loop locks where the whole deck at 50 steps a cycle would.

### Run

A free run of four reference cycles with the hold closed and the pump off gives the reference path's delay and the feedback edge. The settling run then places the reference 100 ps ahead of the feedback edge, opens the hold and enables the pump 16.25 ns in, and runs 160 reference cycles after that, at most 25 ps a step. In 30 ns free runs at typical a 100 ps limit on the step let the feedback period scatter by up to 2.7 ps, against 0.7 ps at 25 ps.

The run was first 120 cycles long, where the linear model of the loop gives a drift of 0.6 to 0.9 ps for gains from 190 to 230 MHz/V. At fast the loop undershot to a mean of -23.6 ps over cycles 50-59 and was still drifting by 2.13 ps at the end (`signoff sim signoff/pll.toml loop --corner fast` with 120 cycles), against 0.66 ps at typical. That tail decays with the filter zero's time constant (R1 C1, about 380 ns), so 40 more cycles cut it by about 40 %, and the run now lasts 160 cycles.

The model comparison (row model_agreement) compares the model's phase-step response with this settling run. The model takes its oscillator gain and lock point from the bench's own fit, and its pump, filter and static offset from its small-signal and pump-pulse runs at the fitted lock point.

## Results

| Figure | typical | slow | fast |
|---|---|---|---|
| fit_kvco_mhz_per_v | -195.1 | -196.8 | -193.2 |
| fit_vtune_6g4_v | 0.6586 | 0.7505 | 0.5757 |
| fit_frequency_at_preset_ghz (preset vtune 0.65, 0.74 and 0.64 V) | 6.4017 | 6.4021 | 6.3876 |
| outb edge of the last flop, 20-80 % (ps) | 44.9 | 60.3 | 35.4 |
| fb_div rise / fall, transistor divider (ps) | 21.0 / 19.9 | 29.6 / 27.9 | 16.6 / 14.9 |
| initial_error_ps | 100.6 | 100.9 | 99.9 |
| phase_error_ps (rows lock_typical and lock_corners, at most 30) | 5.13 | 8.69 | 7.63 |
| error_mean_ps | -4.15 | -7.48 | -5.81 |
| lock_drift_ps (row lock_drift, at most 2) | 0.03 | 0.47 | 1.38 |
| final_vtune_v | 0.6590 | 0.7508 | 0.5766 |
| step_error_pct (row model_agreement, at most 20), offset from two pump runs | 13.2 | 26.1 | 18.9 |
| model_offset_ps, two pump runs | -4.75 | -12.78 | -9.60 |
| step_error_pct and model_offset_ps with the offset from one pump run | 12.6, -3.67 | 31.8, -20.12 | 15.8, +3.26 |
| ngspice transient time: fit, free run, settling run (s) | 76.7, 12.4, 560.9 | 60.1, 13.0, 467.2 | 85.2, 13.4, 565.7 |
| settling steps | 60,604 | 55,395 | 62,320 |
| ngspice total analysis time of every run of the bench (s) | 713.9 | 608.6 | 725.1 |

The figures come from `signoff sim signoff/pll.toml loop --corner C`, one corner a command, at most two runs at once, on a machine shared with other runs. They are schematic with a behavioural oscillator and dividers. The last row sums the "Total analysis time" that ngspice prints in the log of every run of the bench (the fit, the free run, the settling run and the model comparison's small-signal and pump-pulse runs), which includes each run's operating point. Each bench took 10 to 12 minutes of wall time.

The bench also prints fb_div's 20-80 % times in its free run (25 to 35 ps). The 25 ps step limit samples those edges with few points, so they read slower than the edge is. A 12 ns run of the behavioural block alone into the fb buffer and 20 fF, at 1 ps steps, gave 19.0 / 16.7 ps at typical and 14.2 / 13.0 ps at fast, against the transistor divider's 21.0 / 19.9 and 16.6 / 14.9 ps. The fb buffer regenerates the edge in either case, and the reference is placed from the free run of the same deck.

At slow the model comparison misses its row. The settling run's error first fell as if its loop gain were about 30 % below the model's. It reads 38.7 ps at 90 ns after release, which the model with its first offset of -20.1 ps reaches at 59 ns, and then settles at a mean of -7.5 ps. The note "Loop: model agreement at slow, static offset and the first pump pulse" finds two causes. The model's offset, carried from one pump run with the dc current as its slope, was 7.3 ps too negative and is now read from two runs. The rest is the first pump pulse after the release, which puts charge into vctrl the wrong way because pump_en reaches the pump while the pfd pulses run. The loop gain agrees with the model's within 5 %.
