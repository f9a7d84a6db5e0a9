# Model: the slow recovery of the kick fit sets the flicker estimate

The phase-noise bench printed trim_gain_db = 2.66 dB at slow in its first run and 0.00 dB once the oscillator runs took their currents from the bias block (with the kicks at 100 steps a cycle). The trimmed code (23) gave -66.3 and -66.1 dBc/Hz at 100 kHz in the two runs, while the fallback code (16) moved from -63.7 to -66.1 dBc/Hz. At typical, where both codes are 16, the estimate moved from -64.5 to -62.9 dBc/Hz. At fast the new run gives 1.05 dB.

The cause is in the fit of the kick record, not in the circuit. Each kick's edge shift is fitted as a step with a fast and a slow recovery, and the two time constants are shared by all kicks and refined by least squares. At 100 kHz the estimate is set by flicker noise through the mean of the impulse sensitivity, which is the mean of the final shifts, and that mean depends on where the slow recovery ends. The kicks are 8 cycles (1.25 ns) apart, shorter than the slow recovery, so the record cannot separate a long recovery from a larger step. Refitting the first slow record of code 16 with the slow time constant held fixed gave these mean final shifts of the tank kicks:

| Slow time constant (ns) | Fit residual (fs rms) | Mean tank shift (fs) |
|---|---|---|
| 0.5 | 3.44 | 262 |
| 1.0 | 3.29 | 389 |
| 1.66 (the free fit's value) | 2.83 | 518 |
| 3.0 | 3.05 | 869 |

The residual changes by less than 20 % while the mean shift changes by a factor of 3.3. The free fit of the first run ended at 1.66 ns for code 16 and at 0.62 ns for code 23, so the two codes were read with different recoveries, and the 2.66 dB came mostly from that. In the run on the bias block both codes ended near 0.5 to 0.65 ns. At typical the new fit ended at 1.23 ns against 0.6 ns in single runs of the same deck at 100 and 200 steps a cycle, which gave -64.6 and -64.7 dBc/Hz at 0.603 V. The trim gain at slow is therefore not known to better than about 3 dB from this fit, and the same holds for the oscillator's share of the jitter figures (jitter_fallback_ps at slow moved from 1.02 to 0.70 ps with it). Both jitter rows keep a wide margin either way.

The fix is to take the mean of the sensitivity from a measurement that does not need the recovery: a small DC current added at tankp and at the tail node, with the frequency change read from a free run at 50 steps a cycle, gives the mean directly (2 pi times the frequency change over the current). The kick fit then supplies only the harmonics. This needs two short frequency runs a code. It is now built as the pushing run of every kick transient (doc/notes/model-phase-noise-estimate.md).

Figures from `signoff sim signoff/pll.toml phase_noise --corner C` and `signoff sim signoff/pll.toml model --corner slow` before and after the bias-block change, with the first slow run's kick record refitted at fixed time constants; schematic.
