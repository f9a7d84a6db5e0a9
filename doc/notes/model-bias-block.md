# Model: oscillator runs fed by the bias block

The first oscillator transients of the model and phase-noise benches fed the tail mirror and the divider bias from ideal current sources set to the bias block's currents at the corner. That put ideal sources between two of the IP's analog blocks. Every oscillator transient (trim balance, tuning ramps and charge kicks) now runs the bias block itself, enabled like the oscillator through a kit buffer from a source with 100 ohm, with the pump's mirror diode and the three comparator diodes on its other outputs.

The bias block raised the cost of an oscillator time step from 1.44 ms (the first kick run's transient time a point) to about 2.0 ms of CPU, so the benches were cut back where the figures allowed:

| Change | Effect on the figures | Saving |
|---|---|---|
| kick transient at 100 steps a cycle instead of 200 | phase noise at 100 kHz moved 0.12 dB, white part 0.3 % (two runs of the same kick deck at typical) | half the kick run |
| 8 bias points a cycle for .noise instead of 16 | 0.001 dB at 100 kHz, white part 0.6 % (the 16-point run read at every other point) | half the noise runs |
| tuning ramp of the preset band alone, a neighbour only when the lock point lies more than 0.05 V from the window centre | none, since a neighbour cannot come nearer the centre before 0.06 V | two thirds of the tuning run |
| pump run of 25 ns, enabled after the first pair of edges | static offset within 0.3 ps of the 160 ns run at typical (doc/notes/model-static-offset.md) | the 160 ns run |

The trim balance kept its 5 codes and 6 ns dwell, because the first run's trim waveform still settled by about 0.3 mV after 4 ns, a third of a trim step near the preset code. The 50 steps a cycle of the trim balance and the tuning ramps were kept, and the kick transient was not taken down to 50, where its phase noise moved 0.42 dB and its white part 15 %.

The benches' ngspice CPU a corner (the processes' own user and system time, one thread) is:

| Bench | typical | slow | fast |
|---|---|---|---|
| model | 146.7 s, 55,164 points | 208.6 s, 81,264 points | 209.7 s, 81,264 points |
| phase_noise | 83.9 s, 36,377 points | 146.9 s, 62,477 points | 149.2 s, 62,477 points |

The model bench stays above the 150 s budget at slow and fast, where the trimmed code differs from the preset and both codes need a kick run and a noise run. The kick run of one code costs about 52 s at 100 steps a cycle.

The figures against the first runs on ideal sources are below. The loop figures moved by about 1 %. The phase-noise and jitter figures moved further, and the cause of that is the kick fit (doc/notes/model-isf-slow-recovery.md), not the bias block. The lower tap's gain comes from the flat start of the curve and moved with the ramp's place in the run.

| Figure | Corner | Ideal sources | Bias block |
|---|---|---|---|
| bandwidth_mhz | typical, slow, fast | 4.12, 3.36, 4.43 | 4.07, 3.40, 4.41 |
| phase_margin_deg | typical, slow, fast | 59.3, 58.4, 59.8 | 59.4, 58.3, 59.8 |
| Kvco at the lock point (MHz/V) | typical, slow, fast | 219.6, 180.4, 235.0 | 216.9, 182.4, 233.8 |
| vlock (V) | typical, slow, fast | 0.603, 0.561, 0.589 | 0.600, 0.564, 0.587 |
| jitter_trimmed_ps | typical, slow, fast | 0.643, 0.857, 0.594 | 0.643, 0.700, 0.602 |
| jitter_fallback_ps | typical, slow, fast | 0.643, 1.018, 0.599 | 0.643, 0.698, 0.601 |
| bandwidth_at_taps_min_mhz | typical, slow, fast | 0.33, 0.51, 0.86 | 0.38, 0.49, 0.65 |
| phase_margin_at_taps_deg | typical, slow, fast | 20.4, 34.2, 36.7 | 22.9, 33.3, 29.8 |
| phase noise at 100 kHz, trimmed (dBc/Hz) | typical, slow | -64.5, -66.3 | -62.9, -66.1 |
| trim_gain_db | slow | 2.66 | 0.00 |

Figures from `signoff sim signoff/pll.toml model --corner C` and `signoff sim signoff/pll.toml phase_noise --corner C`, before and after the change, and from single runs of the oscillator deck at typical; schematic.

Since the pushing run gives the sensitivity's means, the kick fit's harmonics carry little of the model's jitter (with every harmonic zeroed, the oscillator's noise moves by at most 0.17 dB, at 30 MHz). The model bench therefore runs its kick transient at 50 steps a cycle with the kicks 4 cycles apart (MODEL_ISF_STEPS_PER_CYCLE and MODEL_KICK_SPACING in fabclk/characterise.py), 18,516 points against 52,175 for both codes at typical. jitter_trimmed_ps moved from 1.7575 to 1.7572 and jitter_fallback_ps from 1.7688 to 1.7681, and every other figure of the bench stayed within 0.2 % (`signoff sim` at typical on the extracted core and bank, against the same run at 854b3aa's code). The phase-noise bench keeps 100 steps and the 8-cycle spacing.
