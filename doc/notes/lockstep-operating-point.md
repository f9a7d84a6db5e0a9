# Lockstep bench: the whole deck's operating point at typical

## Time-out on the check machine

At 2fd0a09 the lockstep bench at typical passed its 65-minute time-out on the check machine, and the landing's CI did not finish. A run of the same code at typical here showed why it is slow. The first whole-deck operating point at the loop's preset (0.57 V) fails on KLU from the bias hints, and the retry on the default solver runs ngspice's transient operating point at its own 100 ns step, which stalled in the bias block's start-up for about 6 minutes and failed on the bandgap's npn. The seed vpresets are then tried one after another, each with the same retry, before the runs start from a seeded solution.

## Attempt 1: a faster retry and a stored start

The retry's transient operating point was set to 1 ns steps for 1 us (`optran 1 1 1 1n 1u 0`), which solved the first operating point at 0.57 V in about 2 minutes. The offset runs and the pilot were stopped 0.3 ns after their third closed-loop feedback edge, and the coarse free run started from stored whole-deck points near 6.4 GHz, so one coarse run served at every corner.

The clean-clone CI run at b7f9205 then failed the bench at typical in its pilot. The offset runs at 0.5403 V had run from hints solved there, and the pilot, whose preset lies 22 mV higher for the start slope and the warping from 50 to 64 steps a cycle, found no transient operating point on KLU, on the default solver, or from the first hints at 0.57 V ("Transient op failed", xpll.xbias.xqa). Slow and fast ran to the end, with one coarse run each.

## Attempt 2: hints solved at the pilot's own preset

The closed-loop runs were made to solve the hints again at their own preset when it lay more than 20 mV from the hints' own, as the free runs do. In `signoff sim build/patient.toml lockstep --corner typical` the operating point at the pilot's 0.5623 V solved, and the pilot's transient operating point still failed in the same way. The cause is therefore not the distance to the hints, and it was not found.

## Present state

The bench's code is back to that of 2fd0a09, whose slow path reached seeded hints from which every run at typical converged in the clean-clone CI run at 854b3aa, and the bench's time-out is 90 minutes. The return has not been run through a whole CI. A `signoff sim` of it at typical on an otherwise idle machine was still solving operating points after 22 minutes, before its first transient, so this path is slow even alone, and a fix of the operating point that keeps the pilot converging is still needed. The other benches were cut (note "CI time", attempt 3), which leaves the machine less loaded while the lockstep bench runs.
