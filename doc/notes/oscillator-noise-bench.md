# Oscillator noise: one run a corner for the model and phase_noise benches

The oscillator's trim sweep, impulse-sensitivity kicks, pushing run and device .noise at the cycle's bias points are run once a corner by fabclk/oscillator_noise.py, and both the model bench and the phase_noise bench take them from there. The runs are made at the corner's preset band and the window centre (0.575 V), for the trimmed code and the preset code 16, with the phase_noise bench's kick settings (50 steps a cycle, kicks 5 cycles apart, 3 ns after the last, pushing run at 36 steps a cycle). Each kick plan is placed on the frequency that the trim sweep reads at its code. The model bench keeps its small-signal run, filter fit, pump pulses, lock search and oscillator gains, and takes its trimmed code from the shared trim sweep.

Before this change the model bench ran the same four runs at its own lock point (band 7 at 0.642 V at typical) with coarser kicks (4 cycles apart, 6 ns after, pushing at 50 steps a cycle), and the phase_noise bench ran them again at the preset band. Both ran the bias-point deck, whose single ngspice grew to 10 GB.

## Sharing between benches

signoff runs the two benches in parallel in their own folders, in either order. The first bench to need the oscillator noise takes an exclusive lock (fcntl.flock) on a folder under build/oscillator_noise/, computes the result and stores it there. A bench that waited on the lock reads the stored result. The folder is named by a hash of the corner, the supply, the header, the netlist without its comment lines, blocks/vco.sp, the bias-point deck and the Python modules that write and read the oscillator decks. The stored result holds the run folder that computed it, and each bench prints a note naming that folder (or "this run"). A bench run alone computes the result itself. A stored result that can't be read fails the bench.

The netlist's first comment line names the bench, so comment lines are left out of the hash. The phase_noise bench now takes the model bench's cell list in signoff/pll.toml, so that both benches have the same netlist. The unused cells do not change the oscillator decks.

The lock is released when a bench process ends, so a bench that is killed while it computes leaves no stored result, and the waiting bench then computes the result itself. The result is written to a temporary file and renamed.

## Bias-point memory

Every .noise analysis with per-device output leaves a spectrum plot and an integrated plot in memory, each with one vector per device noise source (8,691 vectors at typical with the extracted core). The old deck ran 48 analyses (8 bias points, 3 held nodes, baseband and carrier) in one ngspice and kept every plot, so the process grew by about 210 MB an analysis. The raw file it wrote was only 66 MB.

The bias-point deck is now a plain deck (benches/oscillator/bias_points_tb.sp) that runs one bias point. The script writes in the header, the netlist and one `.param` line (band, trim, vtune, carrier, held voltages), and runs one ngspice for each bias point. In the deck every plot is written and then destroyed before the next analysis. Every device, all 8 bias points and the 1 kHz to 100 MHz sweep are kept.

| Run | Peak size |
|---|---|
| old deck, clean-clone CI run at 2a3e6d9, typical, code 16 (ngspice's own report) | 10,149 MB |
| old deck, first bias point only (6 analyses), /usr/bin/time -v | 1,350 MB resident |
| old deck with `destroy all` after each write, all 8 points, /usr/bin/time -v | 275 MB resident |
| new deck, each of the 16 runs of `signoff sim` at typical (ngspice's own report) | 275 MB |

The raw data of the old deck with `destroy all` was identical to that of the CI run. The new deck gives every device's noise within 0.04 % of it. The carrier's upper point now carries the full precision of 1.001 times the carrier, which the old deck rounded to seven digits. The 16 processes took 98 s of CPU at typical, against 105 s for the two old runs in the CI run.

## Figures at typical

The phase_noise bench prints exactly the figures of the clean-clone CI run at 2a3e6d9 (-63.44 dBc/Hz trimmed at 100 kHz, -101.23 dBc/Hz at 1 MHz, trim_gain_db 0.074), because its runs did not change.

The model bench's oscillator shares moved, and with them the two jitter rows.

| Figure | CI run at 2a3e6d9 | This change | Change |
|---|---|---|---|
| jitter_trimmed_ps | 0.5624 | 0.5495 | -2.3 % |
| jitter_fallback_ps | 0.5562 | 0.5508 | -1.0 % |
| jitter_trimmed_oscillator_thermal_ps | 0.2829 | 0.2594 | -8.3 % |
| jitter_trimmed_oscillator_flicker_ps | 0.1289 | 0.1225 | -5.0 % |
| jitter_fallback_oscillator_thermal_ps | 0.2706 | 0.2618 | -3.3 % |
| jitter_fallback_oscillator_flicker_ps | 0.1284 | 0.1233 | -4.0 % |

The percentage shares of every source moved by the same cause. Every other figure of the model bench is unchanged.

Two causes were separated by one more run of the shared kicks, pushing and bias points at the model's lock point (band 7, 0.6416 V, kick plans on the nominal 156.25 ps period, as the old model run placed them), on the netlist of the model run below.

| Oscillator noise used | Trimmed thermal (ps) | Trimmed flicker (ps) | jitter_trimmed_ps | jitter_fallback_ps |
|---|---|---|---|---|
| old model kicks, lock point | 0.2829 | 0.1289 | 0.5624 | 0.5562 |
| shared kicks, lock point | 0.2688 | 0.1282 | 0.5553 | 0.5555 |
| shared kicks, preset band and window centre | 0.2594 | 0.1225 | 0.5495 | 0.5508 |

The finer kicks and the pushing run at 36 steps a cycle lower jitter_trimmed by 1.3 % and jitter_fallback by 0.1 %. The move from the lock point to the window centre of the preset band lowers jitter_trimmed by 1.0 % and jitter_fallback by 0.9 %. At the lock point the free-running phase noise is -63.07 dBc/Hz trimmed at 100 kHz and -100.88 dBc/Hz at 1 MHz, 0.37 and 0.35 dB above the window centre's, and the tank and tail means are 6 % and 4 % larger. The model's jitter is therefore now estimated 0.4 dB of oscillator noise away from where the loop locks at typical (signoff/pending, model-oscillator-point).

## Figures at fast

In the CI run at 2a3e6d9 the phase_noise bench at fast was killed in its bias-point run, so it printed no figure. Its run now ends, and every bias-point process stays at 275 MB. It gives -61.45 dBc/Hz trimmed (code 19) and -61.30 dBc/Hz at the preset code at 100 kHz, -98.70 and -98.56 dBc/Hz at 1 MHz, and trim_gain_db 0.145. The oscillator runs at 6.34 GHz in band 9 at the window centre.

The model bench at fast locks in band 7 at 0.578 V, two bands from the runs that it now shares.

| Figure | CI run at 2a3e6d9 | This change | Change |
|---|---|---|---|
| jitter_trimmed_ps | 0.5205 | 0.5093 | -2.2 % |
| jitter_fallback_ps | 0.5241 | 0.5121 | -2.3 % |
| jitter_trimmed_oscillator_thermal_ps | 0.3109 | 0.2941 | -5.4 % |
| jitter_trimmed_oscillator_flicker_ps | 0.1357 | 0.1304 | -3.9 % |
| jitter_fallback_oscillator_thermal_ps | 0.3157 | 0.2982 | -5.6 % |
| jitter_fallback_oscillator_flicker_ps | 0.1381 | 0.1322 | -4.3 % |

The causes are those at typical, the finer kicks and the runs at the preset band's window centre in place of the lock point. They were not separated at fast. Every other figure of the model bench at fast is unchanged.

## Runs

- `signoff sim signoff/pll.toml model --corner typical -j 1 --out build/sim/model_t`, which computed the oscillator noise (1,427 s of ngspice CPU, against 1,277 s in the CI run, with the per-run times of unchanged decks 5 to 45 % longer beside other runs on the machine)
- `signoff sim signoff/pll.toml phase_noise --corner typical -j 1 --out build/sim/pn_t`, run after it, which read the stored result (no ngspice run)
- `signoff sim signoff/pll.toml phase_noise --corner fast -j 1 --out build/sim/pn_f`, run alone, which computed the oscillator noise (705 s of ngspice CPU)
- `signoff sim signoff/pll.toml model --corner fast -j 1 --out build/sim/model_f`, run after it, which read the stored result (893 s of ngspice CPU, against 1,429 s in the CI run)
- fabclk.oscillator_noise.isf_run and device_noise at band 7 and 0.6416 V, on the header and netlist of build/sim/model_t, for the table above

Every figure is an estimate from simulated sensitivities and device noise, on the extracted core and bank.
