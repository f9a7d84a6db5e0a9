# Integrated jitter: the bias block's noise on the oscillator tail

With the corrected phase-noise estimate (note "Oscillator phase noise: kick phases, baseband noise and the tail reference"), the model bench reads 1.76, 1.48 and 1.90 ps of jitter in the trimmed mode at typical, slow and fast, against 1.5 ps for row jitter_trimmed. The earlier estimate had given 0.92, 0.69 and 0.65 ps. The figures are estimates from simulated sensitivities and device noise, from the clean-clone CI run at 854b3aa on the extracted core and bank.

| Share of jitter_trimmed (model bench) | typical | slow | fast |
|---|---|---|---|
| oscillator thermal | 1.61 ps, 84 % | 1.30 ps, 76 % | 1.76 ps, 86 % |
| oscillator flicker | 0.52 ps | 0.41 ps | 0.58 ps |
| pump | 0.39 ps | 0.53 ps | 0.29 ps |
| every other source | under 0.2 ps each | under 0.2 ps each | under 0.2 ps each |

## Cause

The oscillator's thermal share now holds the bias block's baseband noise, which the earlier estimate had missed. It reaches the tank as a modulation of the tail current. The phase_noise bench's pushing run gives a mean tail sensitivity of -0.79 rad/pC at typical, which is a frequency pushing of about 126 MHz/mA. The tail (xmt, 750/0.26 um) mirrors the diode xmd fifteen times, and nothing filters the mirror's gate, so every noise current at ib_vco reaches the tail fifteen times larger up to well above the loop's 3.3 MHz bandwidth, where the loop no longer suppresses the oscillator. The rppd of the bandgap (xrptat) alone gives 1.7e-20 A^2/Hz at the tail at 100 kHz. The same mechanism sets the phase noise of -62.5 dBc/Hz at 100 kHz and -85.9 dBc/Hz at 1 MHz, well above a Leeson figure for the tank alone, which leaves out the tail's modulation.

## Attempt 1: a filter on the tail mirror's gate

The tail's gate was moved behind about 100 kohm of rppd (1/385 um) from the diode, with a 15 pF cap_cmim (100 x 100 um) from it to vdd, a corner near 100 kHz. The change was made in the schematic only, because the drawn core does not have it yet, and it is not in the design, so both runs below simulate every cell as its schematic (`signoff sim ... --schematic`, typical, local configuration with patience 10).

| Model and phase_noise benches, typical, schematic | without the filter | with the filter |
|---|---|---|
| jitter_trimmed (estimate) | 1.96 ps | 0.58 ps |
| jitter_fallback (estimate) | 1.97 ps | 0.59 ps |
| phase noise at 100 kHz, trimmed (estimate) | -59.4 dBc/Hz | -60.5 dBc/Hz |
| phase noise at 1 MHz, trimmed (estimate) | -82.9 dBc/Hz | -98.4 dBc/Hz |
| lock_time_trimmed (stretch) | 23.1 us | 23.2 us |

The filter takes the jitter well inside the 1.5 ps limit at typical on the schematic. It has not been run at slow or fast, nor on the extracted core. The enable path now charges 15 pF through 100 kohm, so the oscillator's start after en rises is slower by about 1.5 us, which the start-up and the logic's BIAS wait have not been checked against. The filter still has to be drawn in layout/vco.py and checked by DRC and LVS before it can enter the design.

## Attempt 2: the filter in the design, bypassed while the bias settles

The filter of attempt 1 is now in the design as its own cell, tail_filter, beside the core: 100 kohm of rppd (1/385 um) from the mirror diode to the tail's gate and 15 pF of cap_cmim from the gate to vdd. The core's tail gate became a port, and the drawn core was changed to match (the diode's and the tail's gate straps are split, drc and lvs pass). A 1.5 us time constant would outlast the logic's bias wait of 500 ns, so a PMOS bypass shorts the resistor while the new logic output bias_settle is high, in RESET and BIAS. Under the bypass the tail's gate settles within 0.1 mV of the diode's in 154 to 273 ns from en at every corner and crossing, and the bypass opening moves the tail current by at most 0.08 % (benches/blocks/tail_filter_tb.sp). The bypass has its well on the diode's gate, because that gate sits near 0.6 to 0.8 V, where an NMOS does not turn on and a PMOS with its well on vdd barely does at slow_cold. It is drawn as four 5 um fingers, because the kit's model gives a single 20 um finger about a tenth of the conductance at slow_cold. A half-width dummy on the opposite phase takes back the switch's charge. The filter's corner with the tail's gate is 97 kHz at typical, 79 kHz at slow and 119 kHz at fast.

| Share of jitter_trimmed (model bench) | typical | slow | fast |
|---|---|---|---|
| oscillator thermal | 0.283 ps | 0.235 ps | 0.311 ps |
| oscillator flicker | 0.129 ps | 0.113 ps | 0.136 ps |
| pump | 0.385 ps | 0.516 ps | 0.290 ps |
| jitter_trimmed (estimate) | 0.562 ps | 0.637 ps | 0.520 ps |
| jitter_fallback (estimate) | 0.556 ps | 0.638 ps | 0.524 ps |
| phase noise at 1 MHz, trimmed (phase_noise bench, estimate) | -101.2 dBc/Hz | -103.9 dBc/Hz | not measured |
| phase noise at 100 kHz, trimmed (phase_noise bench, estimate) | -63.4 dBc/Hz | -66.1 dBc/Hz | not measured |

These figures are estimates from simulated sensitivities and device noise, from the clean-clone CI run at 2a3e6d9 on the extracted core and bank, with the tail filter as its schematic. The phase_noise bench at fast lost its bias-point run to the out-of-memory killer in that run (pending item bias-point-memory). A `signoff sim` of the model bench at every corner, made earlier with the first sizing of the bypass (one 10 um finger, which is off in every noise deck), gave the same jitter within 0.001 ps. Before the filter the phase noise read -85.9 dBc/Hz at 1 MHz and -62.5 dBc/Hz at 100 kHz at typical. The filter's corner lies near 100 kHz, and its own resistor's noise, 41 nV/rtHz below the corner, takes the place of the bias block's there. So the phase noise at 100 kHz and the trim's gain on it (row phase_noise_trim_gain, 0.07 dB at typical and 0.08 dB at slow) are still set by the tail's gate, not by the tank.

Row jitter_trimmed is met at every corner by about 0.9 ps. The pump is now the largest share at typical and slow, through the bias block's noise on its 24:1 mirrors.
