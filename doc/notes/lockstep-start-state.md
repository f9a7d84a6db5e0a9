# Lockstep bench: start state outside 0.5 ps and 20 ppm

The first lockstep run at typical (`python3 -m fabclk.lockstep --corner typical` with a 15 ns hold) locked and gave 0.16 ps of deterministic jitter, but its start state missed both bounds. The first closed-loop phase error was 0.90 ps from the intended static phase, and the oscillator ran 72 ppm fast over the first two closed-loop cycles. Three causes were found.

The oscillator was still settling at the end of the hold. Its frequency rose by about 12-16 ppm/ns between 11 and 19 ns in the free runs at 200 steps a cycle, and reached a constant value (within the 10 ppm of a 1 ns reading) only after about 20 ns. The hold is now 25 ns.

The delay of the reference path depends on where its edge falls (doc/notes/pll-reference-feedback-coupling.md). Placed 1 ns away from the feedback edge in the free run and then on top of it in the closed-loop run, the reference reached the pfd about 3 ps later. The free runs that solve vpreset now place the reference where the closed-loop run will put it, moving it by the measured slope of the path, and the last free run, whose placement is within 0.25 ps, is the prefix of the closed-loop run. Its tank edges match the closed-loop run's to 0.001 ps up to the release.

The static phase came from the net charge on the filter in the two offset runs, read at single instants. The quiet ground carries tens of millivolts at harmonics of 1.6 GHz, and 24 pF of C1 turned that into picocoulombs of error. The charge is now taken from the quiet ground and averaged over one clk1g6 period, which leaves one clean step at each reference edge (-6.4 fC and -3.9 fC at the first two edges of the run started 20 ps late).

A run with a 25 ns hold and the charge fixed put the first closed-loop edge 0.53 ps from the static phase and ran 39 ppm slow over the first two closed-loop cycles, although its last free run had read the frequency within 1 ppm. Its 5 ns frequency window held half a period of the logic clock's 100 MHz ripple, and opening the hold and enabling the pump moved the oscillator by tens of ppm (the tank's common mode rose by 0.3 mV over the next 40 ns). The hold is now 30 ns and the window two reference periods. A correction for the release move, estimated in the 50-step offset runs, gave +42.7 ppm at typical where the 200-step run showed about -40 ppm, and the typical run then started 55.9 ppm slow, so the correction was removed again. At slow the same bench met both bounds (0.08 ps and 1.5 ppm).

The start slope at typical therefore stays unmet after three recorded attempts (72, -39 and -55.9 ppm). The runs are `python3 -m fabclk.lockstep --corner typical` with a 15 ns and a 25 ns hold, and `signoff sim signoff/pll.toml lockstep --corner typical`. Every run named here simulates the schematic.
