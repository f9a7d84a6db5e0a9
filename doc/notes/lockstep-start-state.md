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

The bench now measures the move at the jitter step. A release run repeats the last 200-step free run, opens the hold and runs three reference cycles, and when its start lies more than 10 ppm from 6.4 GHz the preset is solved again for 6.4 GHz less the move. The release run prints the move split into the part before the release (settling) and the step across it. A circuit fix would refer vpreset to the quiet ground, so that the hold leaves vctrl at the voltage of zero.

## Attempts with the current bench

The start slope at typical has four more attempts on record, none of which reached the closed-loop run. The first ran the release run's bench before the coarse run was tuned. The second tuned the coarse run, but its runs at the new vpreset fell back to the default solver because the operating-point hints had been solved at the loop's preset, and it was stopped. The third solved the hints again at each new vpreset and failed at its first 200-step free run (vpreset 0.5025 V), where neither solver found an operating point from the hints of 0.4633 V. The fourth read the same offset runs again (static phase -8.4 ps), lost the same operating point at 0.5025 V, passed it on the repeat from the first hints, and was stopped during that free run for lack of time. At fast one run was stopped before the coarse tuning, and the next reached the solve that follows the release run. Its release run started at +56.6 ppm, and its preset was then solved for -57.6 ppm (-57.4 ppm read).

The runs named in this section are `signoff sim signoff/pll.toml lockstep --corner typical` and `--corner fast`, together with 50-step runs of the whole deck at typical with the pump held off through the release. Every run named here simulates the schematic.
