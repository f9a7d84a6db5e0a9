# Lockstep bench: start state outside 0.5 ps and 20 ppm

The first lockstep run at typical (`python3 -m fabclk.lockstep --corner typical` with a 15 ns hold) locked and gave 0.16 ps of deterministic jitter, but its start state missed both bounds. The first closed-loop phase error was 0.90 ps from the intended static phase, and the oscillator ran 72 ppm fast over the first two closed-loop cycles. Three causes were found.

The oscillator was still settling at the end of the hold. Its frequency rose by about 12-16 ppm/ns between 11 and 19 ns in the free runs at 200 steps a cycle, and reached a constant value (within the 10 ppm of a 1 ns reading) only after about 20 ns. The hold is now 25 ns.

The delay of the reference path depends on where its edge falls (doc/notes/pll-reference-feedback-coupling.md). Placed 1 ns away from the feedback edge in the free run and then on top of it in the closed-loop run, the reference reached the pfd about 3 ps later. The free runs that solve vpreset now place the reference where the closed-loop run will put it, moving it by the measured slope of the path, and the last free run, whose placement is within 0.25 ps, is the prefix of the closed-loop run. Its tank edges match the closed-loop run's to 0.001 ps up to the release.

The static phase came from the net charge on the filter in the two offset runs, read at single instants. The quiet ground carries tens of millivolts at harmonics of 1.6 GHz, and 24 pF of C1 turned that into picocoulombs of error. The charge is now taken from the quiet ground and averaged over one clk1g6 period, which leaves one clean step at each reference edge (-6.4 fC and -3.9 fC at the first two edges of the run started 20 ps late).

A run with a 25 ns hold and the charge fixed put the first closed-loop edge 0.53 ps from the static phase and ran 39 ppm slow over the first two closed-loop cycles, although its last free run had read the frequency within 1 ppm. Its 5 ns frequency window held half a period of the logic clock's 100 MHz ripple, and opening the hold and enabling the pump moved the oscillator by tens of ppm (the tank's common mode rose by 0.3 mV over the next 40 ns). The hold is now 30 ns and the window two reference periods. A correction for the release move, estimated in the 50-step offset runs, gave +42.7 ppm at typical where the 200-step run showed about -40 ppm, and the typical run then started 55.9 ppm slow, so the correction was removed again. At slow the same bench met both bounds (0.08 ps and 1.5 ppm).

After three recorded attempts (72, -39 and -55.9 ppm) the start slope at typical was still unmet. The runs are `python3 -m fabclk.lockstep --corner typical` with a 15 ns and a 25 ns hold, and `signoff sim signoff/pll.toml lockstep --corner typical`. Every run named here simulates the schematic.

## The release move

The filter is not at one voltage when the hold opens. The hold switch ties vctrl to vpreset, whose source returns to the package ground, while C1 (48 pF) and the bypass on vtune return to vss_quiet. The operating point sets zero to vpreset less the quiet ground's offset at that instant (1.09 mV at typical). Once the oscillator runs, the quiet domain draws more current and vss_quiet rises to 1.55 mV. Zero follows the quiet ground, because C1 behind r1 holds its charge for hundreds of nanoseconds, but vctrl and vtune stay with vpreset, and the comparators' kickback lowers their cycle means by another 0.1 to 0.2 mV. At the end of the hold vtune therefore sits 0.5 to 0.65 mV below zero, both taken from the quiet ground (typical, 50 steps a cycle, vpreset 0.4633 V). After the release vtune relaxes toward zero through r1 with C2 and the bypass (about 15 ns), which at -260 MHz/V slows the oscillator by 20 to 26 ppm. A 50-step run at vpreset 0.6564 V with the pump held off through the release, where the gap was 0.37 mV, showed vtune rising by 0.2 to 0.3 mV over the next 12 ns and no other step.

The oscillator also keeps settling after the 30 ns hold. In the 200-step free runs at fast it still rose by about 4 ppm/ns between 25 and 32 ns, so the first two closed-loop cycles run faster than the free run's window (20 to 30 ns) by a few tens of ppm. The two effects have opposite signs and different sizes at each corner and step, which is why the earlier corrections, estimated at 50 steps, missed.

The first release run at 200 steps, at fast, shows the settling to be the larger part there. Its free run read -1.0 ppm over 20 to 30 ns, +5.3 ppm over the two reference periods before the release and +56.6 ppm over the first two closed-loop cycles, a move of +57.6 ppm. The frequency rose by about 3.7 ppm/ns through the last 7.5 ns of the hold, and that ramp carried on accounts for the whole move within a few ppm. Across the release vtune fell by about 0.8 mV (its cycle means, from the quiet ground), as the pump took charge off with the feedback edge at the static phase from the 50-step offset runs (+55.8 ps). The two parts were not separated further. The tank's common mode (vcm) was still falling by about 0.2 mV/ns, and the element that sets this slow settling has not been found. A correction that centres the first two cycles leaves the ramp in place, so a longer hold, with its cost in CPU time, is the cleaner fix once that time constant is known.

The bench then measured the move at the jitter step. A release run repeats the last 200-step free run, opens the hold and runs three reference cycles, and when its start lies more than 10 ppm from 6.4 GHz the preset is solved again for 6.4 GHz less the move. The release run printed the move split into the part before the release (settling) and the step across it. A circuit fix would refer vpreset to the quiet ground, so that the hold leaves vctrl at the voltage of zero.

## Attempts with the current bench

The start slope at typical has four more attempts on record, none of which reached the closed-loop run. The first ran the release run's bench before the coarse run was tuned. The second tuned the coarse run, but its runs at the new vpreset fell back to the default solver because the operating-point hints had been solved at the loop's preset, and it was stopped. The third solved the hints again at each new vpreset and failed at its first 200-step free run (vpreset 0.5025 V), where neither solver found an operating point from the hints of 0.4633 V. The fourth read the same offset runs again (static phase -8.4 ps), lost the same operating point at 0.5025 V, passed it on the repeat from the first hints, and was stopped during that free run for lack of time. At fast one run was stopped before the coarse tuning, and the next reached the solve that follows the release run. Its release run started at +56.6 ppm, and its preset was then solved for -57.6 ppm (-57.4 ppm read).

The runs named in this section are `signoff sim signoff/pll.toml lockstep --corner typical` and `--corner fast`, together with 50-step runs of the whole deck at typical with the pump held off through the release. Every run named here simulates the schematic.

## Cost of the search

In the clean-clone CI run the bench cost 7,475 CPU-s at slow and 6,047 CPU-s at fast (transient analysis times). Three quarters of that went to the search: two coarse free runs at 50 steps a cycle, two or three offset runs, three free runs at 200 steps, a release run and two more free runs after the move, before a closed-loop run of 101,605 steps at 200 steps a cycle. Every 200-step free run repeated 35 ns of the whole deck to read one frequency and one placement.

The release move is not a step at the release. Read in 5 ns windows, the free runs at slow still rise from -540 ppm at 12.5 ns to +83 ppm at 35 ns, and the closed-loop run keeps rising by about 3 ppm/ns after its release. Most of the +148 ppm that the release run measured at slow is that ramp carried past the hold. The bank's plates are not its cause (note "cap_bank: floating bottom plates of the off bits", section Creep). The sense node vcm falls by 25 mV over the same 40 ns, and the varactor gates are AC-coupled through 10 kohm, but the element has not been traced. The hold therefore stays at 30 ns.

The offset runs already hold what the search needs, because each of them repeats the coarse free run up to its release. Their start slopes fall on a line against the phase (2.3 ppm/ps at slow and 2.5 to 3.1 ppm/ps at fast, from the pump's kick on vtune), and at 50 steps that line read the 200-step move at the static phase within 12 ppm at slow and 1 ppm at fast. The search is now:

1. One coarse free run at 50 steps from a stored whole-deck point (0.757 V at slow and 0.580 V at fast, from the CI run's coarse runs), repeated at most twice more when it lies more than 100 ppm from 6.4 GHz. Other corners start from the loop bench's preset.
2. Offset runs at 50 steps about a stored static phase (-10 ps at slow, +35 ps at fast, -5 ps elsewhere), as before. Each offset run also records its start slope.
3. A pilot run at 64 steps, three cycles past the release. The lines through the bracketing pair give the reference delay whose first error is the static phase and the start slope there. The preset is moved for that slope and for the warping between 50 and 64 steps, and the reference is moved with the feedback edge, which the new frequency shifts by its fractional change times the 34 ns from the start.
4. The closed-loop run at 64 steps. It takes out the pilot's phase miss through the reference path's slope and the pilot's start slope, first moved to the static phase along the offsets' slope line.

The pilot is needed because the reference path's delay moves by up to a picosecond between runs whose edges differ by a picosecond. In a trial that placed the closed-loop run straight from the offset lines (fast, 50 steps), the first edge landed 0.95 ps from the static phase while the start slope was -1.0 ppm. The pilots below missed by +0.68 ps at slow and -1.04 ps at fast.

### Steps a cycle of the closed-loop run

The closed-loop run of the CI run at slow (200 steps) was repeated at 100, 64 and 50 steps, with vpreset moved for the warping at the gain of the 200-step free runs (-31.6 ppm/mV), all else equal.

| Steps a cycle | dj_pp_ps | change from 200 steps (ps) | rms difference of the clk1g6 edge deviations (ps) | start slope (ppm) |
|---|---|---|---|---|
| 200 | 0.716 | | | +1.8 |
| 100 | 0.712 | -0.004 | 0.037 | -0.3 |
| 64 | 0.700 | -0.016 | 0.070 | -8.6 |
| 50 | 0.828 | +0.112 | 0.143 | -19.7 |

The dj figure at 64 steps lies within 0.05 ps of the 200-step figure and at 50 steps it does not, so the closed-loop run and its pilot run at 64 steps. The 50-step run needed the default solver, because KLU's transient operating point failed 36 mV from its hints.

### Figures and cost

| Figure | slow | fast |
|---|---|---|
| dj_pp_ps (at most 1 ps) | 0.716 | 0.209 |
| lock_failures | 0 | 0 |
| start_phase_error_ps (at most 0.5 ps) | 0.023 | 0.022 |
| start_slope_error_ppm (at most 20 ppm) | 0.41 | 0.59 |
| quiet_ripple_mv (at most 0.464 mV) | 0.160 | 0.132 |
| power_mw | 6.69 | 9.21 |
| static phase (ps) | -10.6 | +32.4 |
| pilot miss (ps, ppm) | +0.68, +20.0 | -1.04, +2.9 |
| runs | 1 coarse, 2 offset, pilot, closed loop | 1 coarse, 2 offset, pilot, closed loop |
| steps, all runs and closed-loop run | 90,840 and 32,656 | 96,435 and 34,057 |
| transient analysis time (CPU-s) | 2,502 | 1,148 |
| total analysis time, operating points of the transients included (CPU-s) | 2,691 | 1,248 |

At fast every run converged on KLU, and the bench cost 1,248 CPU-s (20.8 CPU-minutes) in 21 minutes of wall time. At slow KLU's transient operating point failed in three of the five runs (both offset runs and the closed-loop run), although the coarse and pilot runs converged from the same hints, and those three were repeated on the default solver. The closed-loop run then took 1,642 s (50 ms a step) against 396 s for the same run on KLU at fast, and the bench took 47 minutes of wall time. The offset deck that failed converged with KLU when it was run again by hand, with the same ngspice and the same initialisation files, so the failure was not reproduced. With KLU in every run the slow bench would cost about 1,150 CPU-s, an estimate from the cost a step of its coarse and pilot runs.

| Run | Steps, slow | Solver, slow | Transient analysis time, slow (s) | Steps, fast | Transient analysis time, fast (s), KLU |
|---|---|---|---|---|---|
| free_coarse_0 (50 steps) | 11,372 | KLU | 196.6 | 11,736 | 145.7 |
| offset_late (50 steps) | 14,287 | default | 256.5 | 15,641 | 197.1 |
| offset_early (50 steps) | 14,288 | default | 215.2 | 15,531 | 205.4 |
| pilot (64 steps) | 18,237 | KLU | 191.4 | 19,470 | 203.8 |
| lockstep (64 steps) | 32,656 | default | 1,641.9 | 34,057 | 395.6 |

### The operating point from run to run

A repeat of the slow bench in a fresh folder (`signoff sim signoff/pll.toml lockstep --corner slow`, run folder build/runs/signoff_slow_repeat) lost KLU's transient operating point in a different set of runs. The coarse run, which had converged in the first run from the same hints and an identical deck, fell back this time. Both offset runs and the closed-loop run fell back again, and the pilot converged. The repeat was stopped during its closed-loop run for lack of time, after 943 CPU-s of transient analysis in the coarse (189 s), offset (269 and 264 s) and pilot (222 s) runs. Whether a run converges on KLU therefore changes from run to run, and the slow bench's cost follows it.

At typical (`signoff sim signoff/pll.toml lockstep --corner typical` with the 40-minute time-out, run folder build/runs/signoff_typical_pilot) the whole deck's plain operating point failed at vpreset 0.65 V on the bandgap (xpll.xbias.xqa), so the runs started from the bias hints alone. The first coarse run read +359 ppm at 0.65 V and the second came within tolerance at 0.661 V. The offset runs (460 and 476 s, about 32 ms a step on the default solver) bracketed zero charge (static phase about -6.6 ps) and the pilot converged on KLU and ran in 246 s, but the bench reached its time-out during the closed-loop run and gave no figures.

At fast the static phase reads +32.4 ps from a bracket 41.5 ps wide, against +35.0 ps from a bracket 25.5 ps wide in the 50-step trial, because the charge is not a straight line in phase there (note "Lockstep bench: static phase at fast"). The start rows are read against the bench's own static phase.

The figures come from `signoff sim signoff/pll.toml lockstep --corner slow` and `--corner fast` (run folders build/runs/signoff_slow_pilot and build/runs/signoff_fast_pilot), with other designers' runs on the machine, and the step comparison from the CI run's closed-loop deck at slow run with ngspice directly. Every run named here simulates the schematic.
