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
