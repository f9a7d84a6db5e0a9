# Lockstep bench: the whole deck's operating point at typical

## Time-out on the check machine

At 2fd0a09 the lockstep bench at typical passed its 65-minute time-out on the check machine, and the landing's CI did not finish. A run of the same code at typical here showed why it is slow. The first whole-deck operating point at the loop's preset (0.57 V) fails on KLU from the bias hints, and the retry on the default solver runs ngspice's transient operating point at its own 100 ns step, which stalled in the bias block's start-up for about 6 minutes and failed on the bandgap's npn. The seed vpresets are then tried one after another, each with the same retry, before the runs start from a seeded solution.

## Attempt 1: a faster retry and a stored start

The retry's transient operating point was set to 1 ns steps for 1 us (`optran 1 1 1 1n 1u 0`), which solved the first operating point at 0.57 V in about 2 minutes. The offset runs and the pilot were stopped 0.3 ns after their third closed-loop feedback edge, and the coarse free run started from stored whole-deck points near 6.4 GHz, so one coarse run served at every corner.

The clean-clone CI run at b7f9205 then failed the bench at typical in its pilot. The offset runs at 0.5403 V had run from hints solved there, and the pilot, whose preset lies 22 mV higher for the start slope and the warping from 50 to 64 steps a cycle, found no transient operating point on KLU, on the default solver, or from the first hints at 0.57 V ("Transient op failed", xpll.xbias.xqa). Slow and fast ran to the end, with one coarse run each.

## Attempt 2: hints solved at the pilot's own preset

The closed-loop runs were made to solve the hints again at their own preset when it lay more than 20 mV from the hints' own, as the free runs do. In `signoff sim build/patient.toml lockstep --corner typical` the operating point at the pilot's 0.5623 V solved, and the pilot's transient operating point still failed in the same way. The cause is therefore not the distance to the hints, and it was not found.

## Attempt 3: quick first hints, solved again on the slow path when a run fails

The first hints were solved with the 1 ns transient operating point of attempt 1 (quick), with the slow path of 2fd0a09 behind it. When a run failed while the hints still came from the quick solution, the first hints were solved again on the slow path from the bias hints, and once more at the failing run's own vpreset when that lay more than 20 mV away, before the run was repeated. Each run below is one `signoff sim` at one corner on the extracted core and bank, up to seven beside one another.

| Run | Path | Result |
|---|---|---|
| trimmed, slow and fast, quick hints without the recovery | the quick retry at the first operating point | every lockstep row met, within 0.01 ps and 0.02 mW of the clean-clone CI run at 854b3aa |
| fallback, slow and fast, quick hints without the recovery | the quick retry wherever KLU failed | every row met, deterministic jitter 0.2508 and 0.0705 ps as at 854b3aa |
| fallback, typical, with the recovery | the first coarse free run failed from the quick hints, and the slow path's hints, solved at 0.57 V on the default solver, served every later run | every row met, deterministic jitter 0.0616 ps as at 854b3aa, 47 minutes in all |
| trimmed, typical, with the recovery | the pilot failed from the quick lineage 53 minutes in, as at b7f9205, and the slow path then failed at 0.57 V and at the seed 0.45 V, about 7 to 9 minutes each | stopped, since it would have passed the 90-minute time-out |

A clean-clone CI run at 9560c1c with this code was stopped 55 minutes in, before its pilot, for that reason. The quick solution serves some corners and modes and not others, and the cause of the difference is still not found.

## Attempt 4: the slow path, with the typical seeds reordered

A run of the code at 3582805 at typical (trimmed mode, beside a CI run) showed where the slow path spends its time. The operating points at 0.57 V and at the seeds 0.45, 0.55 and 0.50 V each failed on KLU and then on the default solver after its slow transient operating point, 38 minutes for the four. The seeds at typical were then tried in the order 0.60, 0.75, 0.45, 0.55 and 0.50 V, on the reading that one of the last two solves. In the clean-clone CI run at c211ba1 both failed as well, 8 minutes each, so every seed fails at typical in the trimmed mode and the slow path reaches its solution only through the other mode's code (trim code 16 at 0.57 V, which the fallback run above solved at once on the default solver). That run was stopped 30 minutes in.

## Attempt 5: the other mode's code before the seeds at typical

At typical the first operating point was reached from a solution at the other mode's code before any seed vpreset, with the seeds behind it, since the slow path of 2fd0a09 takes that step after its five failed seeds. In the clean-clone CI run at a74adac the step failed as well, 12 minutes after the first try at 0.57 V ("whole-deck operating point at vpreset 0.5700 V not solved"), and the seeds then began again. That run was stopped 17 minutes in. The runs do not show whether the solve at trim code 16 or the one at 18 from it failed, nor which solution the slow path of 2fd0a09 finally reaches at typical.

## Attempt 6: the seeds skipped from the bias hints at typical

In the trimmed mode at typical the first operating point now skips the seed vpresets when it starts from the bias hints, and goes straight to the other mode's code, with that code's own seeds behind it. The slow path of 2fd0a09 runs the same decks in the same order once its five seeds have failed, so its runs start from the same solution, about 40 minutes sooner beside other runs. In `signoff sim build/patient.toml lockstep --corner typical` (run ls_typ_skip, beside a CI run) the solve at 0.57 V failed as before, the other mode's code (trim code 16) then solved within 7 minutes, and trim code 18 from that solution solved on KLU at once, 14 minutes after the bias hints; the first coarse free run followed in 5 minutes on KLU. Attempt 5 had skipped the other code's seeds as well, which is the likely reason that its step failed. The run then ended with every lockstep row met and the figures of the clean-clone CI run at 854b3aa (deterministic_jitter 0.0581 ps, power_analog 8.017 mW, lockstep_start_phase 0.330 ps, lockstep_start_slope 1.17 ppm, quiet_supply_ripple 0.093 mV), 58 minutes after it started. The same code's run in the clean-clone CI run at 926099a, without the skip, spent 61 minutes on operating points before its first free run and was still in its offset runs 79 minutes in, against the bench's 90-minute time-out. Every later operating point keeps the seeds, and the other corners and the fallback mode keep the old order.

## Present state

The bench runs attempt 6 with a 90-minute time-out. The quick path of attempt 3 remains the faster start if the cause of the pilot's failure at typical is found.
