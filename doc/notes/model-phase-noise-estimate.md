# Oscillator phase noise: kick phases, baseband noise and the tail reference

The clean-clone CI run of da21ed0 printed these phase-noise figures at 100 kHz (extracted core and bank):

| Corner | Trimmed code | Trimmed (dBc/Hz) | Fallback, code 16 (dBc/Hz) | trim_gain_db |
|---|---|---|---|---|
| typical | 18 | -63.9 | -66.4 | -2.52 |
| slow | 23 | -67.8 | -69.6 | -1.84 |
| fast | 18 | -23.5 | -41.8 | -18.30 |

A 6.4 GHz LC core of this Q and power should sit near -95 to -110 dBc/Hz, so the bench was checked from the charge kicks to the final figure.

## The arithmetic

The Hajimiri-Lee arithmetic was not at fault. The kick fit gives the sensitivity in rad/C directly (the phase step over the kick charge), so no q_max enters. ngspice's .noise is one-sided in A^2/Hz through the 1 ohm sense, and the single-sideband figure is half the one-sided phase PSD. An ideal tank with its own resistor noise gives Leeson's figure with F = 1 to within 0.001 dB (tests/test_characterise.py). The white part alone gave -111.6 dBc/Hz at 1 MHz at typical. A hand Leeson figure, with the tank Q taken as 9 (the coil's 11 with the bank and varactor losses), 0.78 V peak across a 362 ohm parallel tank (0.84 mW) and F = 1, gives -119 dBc/Hz, so the white part stands for an F of about 5.5.

## Causes

1. The kicks were planned on the nominal 156.25 ps period, 8 cycles and a fourteenth of a period apart. At fast the oscillator ran at 6.357 GHz at the window centre, so each kick fell 8 ps earlier in the cycle than planned, and the 14 tank kicks sampled only 26 % of it. The fourth-order Fourier fit through them ran away outside that quarter (tank coefficients up to 2.4e14 rad/C against about 1e12 at typical), which gave the -23.5 dBc/Hz. At typical the kicks left 27 to 30 % of the cycle unsampled.
2. The baseband noise was modelled as the white level at the carrier plus a 1/f term fitted through 10 kHz and 100 kHz. The bias block's noise reaches the tail at low frequency but is filtered away long before 6.4 GHz (r.xbias.xrptat gives 1.7e-20 A^2/Hz at the tail at 100 kHz and 1.7e-31 A^2/Hz at the carrier), so the carrier's white level missed it, and the 1/f fit, a difference of two points, cancelled it. The bias devices' flicker also falls as f^-0.73 between 10 kHz and 100 kHz (xmpb), not as 1/f.
3. The mean of each sensitivity came from the kick fit, whose slow recovery the record cannot resolve (doc/notes/model-isf-slow-recovery.md). At typical the fit ended at 1.75 ns for code 18 and 0.85 ns for code 16, and the tail's mean came out as -0.85 and -0.64 rad/pC, which alone made the -2.5 dB of trim gain.

## Fix

The kick run now plans its kicks on the period of its own run: the phase-noise bench reads the frequency of each code from the trim balance (50 steps a cycle) and corrects it for the frequency warping of trapezoidal integration between 50 and 100 steps a cycle. The model bench runs at its 6.4 GHz lock point (it now shares the phase-noise bench's runs at the preset band, design note "Oscillator noise: one run a corner for the model and phase_noise benches"). A kick run whose tank or tail kicks leave a gap of more than two steps in the cycle fails.

The bias-point .noise runs now sweep 1 kHz to 100 MHz at a point a decade. Every device's noise is split into its flicker sub-vectors (PSP's flicker, and 1overf of the resistors and bipolars) and the rest, and each part reaches the phase through the mean of the sensitivity times its own modulation, at the offset itself (log-log between the decades). The white noise at the carrier reaches it through the rest of the mean square. Flicker and thermal parts are kept apart so that the model can plot them.

The means of the tank and tail sensitivities now come from a pushing run at each code. A transient at 50 steps a cycle holds +50 uA and then -50 uA at tankp and then at the tail node, 9 ns each, and reads the frequency over the last 3 ns of each. The mean is 2 pi times the frequency change over the current, and the kick fit keeps only the harmonics.

## Figures at typical

Applied to the kick record and noise points of the before run at typical (kick means, 10 kHz and 100 kHz only), the new noise estimator gives these figures at 100 kHz. The bias block's filtered white noise, which the old estimate left out, makes almost all of the thermal part.

| Code | Old estimate (dBc/Hz) | New estimate (dBc/Hz) | Flicker part | Thermal part |
|---|---|---|---|---|
| 18 (trimmed) | -63.9 | -61.8 | -63.9 | -65.9 |
| 16 (fallback) | -66.4 | -64.3 | -66.5 | -68.3 |

The whole bench with the planned kicks and the pushing run has not yet been run to its end at any corner, so its figures and the model's jitter rows on it are still to be measured.

## What this leaves

At typical the new estimate, on the kick means, stays near -62 to -64 dBc/Hz at 100 kHz, and that level comes from the circuit. The tail current carries the flicker of the mirror diode (five 10 um fingers at 0.26 um, each 3.2e-15 A^2/Hz at 1 Hz at the tail once multiplied by the 15:1 mirror), of the bias block (the bandgap's xmpb, xmnref and xmpref first) and the bias block's white noise, against 75 tail fingers whose own flicker is 16 dB below the total. That current reaches the phase through frequency pushing, which a free run with ib_vco stepped by 1 uA confirmed (doc/notes/model-oscillator-pushing.md). The symmetry trim balances the cross-coupled pairs and does not reduce this path, so the trim gain at 100 kHz is not expected to reach 2 dB. A low-pass filter on the mirror gate (ib_vco) well below 100 kHz would remove the diode's and the bias block's share, and a tail node that moves less with its current would cut the pushing. Both are changes to the drawn core.

Figures from the clean-clone CI run of da21ed0, and from `signoff sim signoff/pll.toml phase_noise --corner typical --out build/signoff/pn_typ_before` at da21ed0 (the same typical figures), whose kick record and noise points were analysed again with the new estimator; extracted core and bank.
