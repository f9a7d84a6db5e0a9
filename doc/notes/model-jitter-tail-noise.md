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

## Fix, not yet made

A low-pass filter on the tail mirror's gate (rppd from the diode to the tail's gate, with a cap_cmim to vdd there) with its corner well below the loop bandwidth would remove the mirrored bias noise above it. The tail's own device noise would remain, and a longer tail device would cut its flicker. The change touches the drawn core (layout/vco.py), and no attempt has been run.
