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

## Attempt 7: a set state in place of the search

### Cause of the failures

The whole deck has no single DC solution that Newton reaches from the bias hints. At DC the coupling capacitors hold both clock inputs of div_cml2 at the same bias, so both latches conduct half their tail current, and cml2cmos sits at its self-biased threshold, so clk3g2_a and div16's clock (clk_div) rest near mid-rail. The TSPC stages, outbuf's divider and the flops of the pfd and lock_sense then keep nodes that only leakage defines or that are bistable. The solver reports the failure on the bandgap's npn (xpll.xbias.xqa) because that device has the steepest characteristic, not because the bias is at fault. The deck of free_coarse_0 at typical (trim code 18, 0.57 V) from the bias hints alone failed its transient operating point on KLU after gmin and source stepping with "trouble with xpll.xbias.xqa", as in the CI runs. The same deck with the dividers and flops set by .ic converged on KLU in 494 iterations and 4 s.

### Path

Every run of the lockstep bench now starts from one set state. The transient operating point is solved with the bias hints as .nodeset and the .ic values below, and no separate operating point, seed vpreset or other-code step is run. The tank keeps its kick (.ic tankp 0.55 V, tankn 0.45 V), and en stays high from the start, because en also powers down the bias block and a start from en low would need the bias start-up and the tail filter's settling, which take far longer than the hold. Every .ic is released at the first time point. A run from the set state is never repeated on the default solver, so a failed operating point stops the bench.

| Nodes (under xpll) | Level |
|---|---|
| xcml.master_p, xcml.master_n | vdd - 0.4 V, vdd |
| xc2c.first | 0 V |
| xout.div_m | 0 V |
| xdiv.xstage1 q, first, second | 0 V, 0 V, vdd |
| xdiv.xstage2 to xstage4, xtap, xlogic: q, first, second | 0 V, vdd, vdd |
| xlock.xrefsample, xlock.xfbsample: net5, net2 | 0 V, vdd |
| xlock.xretime: net5, net2, net6, net4 | 0 V, vdd, vdd, 0 V |

cml2cmos's input recovers from 0 V to its threshold through its 20 kohm feedback resistor, so clk3g2_a stays high for about 1.5 ns at typical and 2.5 ns at slow before the dividers count from their set state. The tank reaches full swing within 2 ns. The oscillator still drifts as before (about -115, -64, -39 and -20 ppm over 2.5 ns windows from 15, 20, 25 and 32.5 ns in the typical free run), so the 30 ns hold stays and no time points are added. The slow free runs agree with those of the CI run at 2a3e6d9 within 6 ppm in every such window from 15 to 35 ns. ngspice ignores an .ic on a node that does not exist, so a test checks that every name is an inner net of its instance.

Typical also gets a stored coarse start (0.499 V at -164 MHz/V), taken from the CI runs at 2a3e6d9, where the coarse free runs ended at 0.4955 V (+49.9 ppm, trimmed) and 0.4993 V (+46.8 ppm, fallback). The first coarse free run then lands within the 100 ppm tolerance in both modes.

### Short check

The first state and 3 ns of transient at 50 steps a cycle, two runs at a time (scratch script on the deck of fabclk/deck.py with the header and cells of the clean-clone CI run at 2a3e6d9, extracted core and bank):

| Corner | Mode | Trim code | vpreset (V) | Operating point iterations | Operating point (s) | Time points | Wall time (s) |
|---|---|---|---|---|---|---|---|
| typical | trimmed | 18 | 0.57 | 494 | 6.4 | 981 | 34 |
| typical | fallback | 16 | 0.57 | 569 | 6.7 | 990 | 31 |
| slow | trimmed | 23 | 0.60 | 727 | 7.0 | 1000 | 29 |
| slow | fallback | 16 | 0.60 | 782 | 7.7 | 986 | 33 |
| fast | trimmed | 19 | 0.62 | 629 | 6.0 | 1007 | 29 |
| fast | fallback | 16 | 0.62 | 554 | 5.5 | 1002 | 32 |

Every one converged on KLU in one try. In the whole run below, each transient operating point took 4 to 5 s and 415 to 466 iterations.

### Whole run at typical

`signoff sim signoff/pll.toml lockstep --corner typical -j 1 --out build/sim/lockstep_t` (trimmed mode, schematic with the extracted core and bank, beside runs of other benches) took 46.6 minutes: 2.0 for the trim balance, 4.3 for one coarse free run, 18.5 for three offset runs, 8.2 for the pilot and 13.6 for the lockstep run. The runs took 107,134 time points and 2,630 s of transient analysis, at about 24 ms a point. The clean-clone CI run at 2a3e6d9 took 85 minutes, of which 38 went to its first operating point, and 106,843 time points. The target of 25 minutes is therefore not reached: the transient time points alone take about 43 minutes, and about 60 % of them are the 30 ns hold that each of the six runs repeats.

| Figure | CI run at 2a3e6d9 | build/sim/lockstep_t |
|---|---|---|
| lockstep_start_phase (ps) | 0.242 | 0.097 |
| lockstep_start_slope (ppm) | 0.951 | 0.204 |
| quiet_supply_ripple (mV) | 0.101 | 0.055 |
| deterministic_jitter (ps) | 0.0624 | 0.321 |
| power_analog (mW) | 8.070 | 8.064 |
| lock_count_sign | 0 | 0 |
| static phase (ps) | 4.28 | 28.24 |
| coarse free runs, offset runs | 2, 2 | 1, 3 |
| pilot vpreset, lockstep vpreset (V) | 0.5184, 0.5181 | 0.5183, 0.5178 |

Every row is met. The zero-charge phase of the offset runs moved from 4.28 to 28.24 ps, and the pilot, at the vpreset of the CI run's pilot within 0.2 mV, held 29.7 ps for three cycles where the CI run's pilot held 6.2 ps. The jitter, start and ripple figures follow the run's own static phase and pilot, so they move with it. A copy of that pilot with xlogic's state flipped, so that clk_logic is high at the release as in the CI runs, held the same 29.7 ps, so the comparators' strobe parity is not the cause. In that copy the up pulse at the pfd's outputs is about 29 ps longer than the dn pulse every cycle, so the loop balances a larger net pump pulse than before. At slow, the offset runs of the same code (build/sim/lockstep_s, stopped in its pilot) read -6.10 and +30.27 fC at +11.6 and -30.1 ps against -5.57 and +30.64 fC at +11.1 and -30.7 ps in the CI run, so the set state leaves the slow corner's static phase where it was. The cause of the move at typical is not found.

### The output divider's parity

The static phase at typical follows the state of outbuf's divider (xout.div_m) against div16's count. Both dividers count clk3g2_a and share no reset, so the parity taken at the release is kept for the whole run. With xout.div_m at 0 V, as in the set state, clk1g6 rises about 58 ps before every feedback edge. With xout.div_m at vdd, clk1g6 falls about 33 ps before it. Flipping stage 1 of div16 (q, first and second) in place of xout.div_m gives the same parity as the flipped xout.div_m and moves the feedback edge by one clk3g2 period and about 10 ps.

The offset runs below were repeated from the set state with one change at a time (trim code 18, vpreset 0.499 V, 50 steps a cycle, three cycles, each placed from its own free run). A scratch script ran them on fabclk/lockstep.py with the header and cells that `signoff sim signoff/pll.toml lockstep --corner typical` wrote to build/sim/hdr, two at a time.

| Folder | Change to the set state | clk1g6 at the feedback edge | Mean phase error (ps) | Net charge (fC) | Zero-charge phase (ps) |
|---|---|---|---|---|---|
| build/sim/ls_base | none | high | 33.11, 6.76 | -4.10, +20.55 | 28.7 |
| build/sim/ls_divm | xout.div_m at vdd | low | 24.72, 4.77 | -23.03, -0.59 | 4.25 |
| build/sim/ls_stage1 | xdiv.xstage1 with q high | low | 28.16, 7.98 | -27.09, -4.13 | 4.35 |

The unchanged set state agrees with the 28.24 ps of build/sim/lockstep_t within 0.5 ps, and both runs of the other parity land within 0.1 ps of the 4.28 ps of the CI run at 2a3e6d9, which points to the old search having solved its operating point in that parity. The free run's feedback edge also moves by about 9 ps with the parity (32.8124 ns in ls_base, 32.8035 ns in ls_divm), and the free-run frequency changes by less than 0.5 ppm.

The extra charge arrives during the pump pulses. Between 0.4 ns before and 0.7 ns after each reference edge, ls_base at 33.1 ps took 4.5 fC a cycle off the filter and ls_divm at 24.7 ps took 12.8 fC, although the pfd's up pulse was longer than dn by 33.4 ps and 31.6 ps. Between the pulses the two runs differ by about 1 fC. The coupling path from the 1.6 GHz edge into the pump or the filter was not traced.

This is a design sensitivity and not a fault of the bench. Nothing on the chip sets the parity at power-up, so the product locks at a static phase of about 4 ps or about 28 ps at typical, with deterministic_jitter of 0.06 ps (CI run at 2a3e6d9) or 0.32 ps (build/sim/lockstep_t), depending on which state the dividers power up in. The circuit is not changed. The set state keeps xout.div_m at 0 V, which is the parity with the larger static phase and jitter, so the bench reports the worse of the two. Whether slow kept its static phase because the old search took the same parity there or because slow is less sensitive was not checked.

### Both parities at every corner

The whole bench was then run in the other parity at every corner (`signoff sim signoff/pll.toml lockstep --corner C -j 1` in a scratch clone of 6136e13 with xout.div_m set to vdd, merged extracted core and bank), beside the set state's parity in the clean-clone CI run at 6136e13.

| Corner | Parity | Static phase (ps) | deterministic_jitter (ps) | quiet_supply_ripple (mV) |
|---|---|---|---|---|
| typical | set state (clk1g6 rises before the feedback edge) | 28.7 | 0.321 | 0.055 |
| typical | other | 4.2 | 0.087 | 0.102 |
| slow | set state | 4.6 | 0.287 | 0.026 |
| slow | other | 4.0 | 0.310 | 0.117 |
| fast | set state | 29.5 | 0.308 | 0.063 |
| fast | other | -14.0 | 0.167 | 0.031 |

At typical and fast the parity moves the static phase by 25 and 43 ps, and the set state's parity gives the larger jitter. At slow it moves the static phase by 0.6 ps only. The runs before attempt 7 took whichever parity their operating point gave. The fast corner's static phase of +33.6 ps in the CI run at 35d5db4 (design note "Lockstep bench: static phase at fast") is consistent with the set state's parity, and the deterministic jitter of 0.166 ps at fast in the run at 2a3e6d9 with the other. The set state stays as it is, so the bench reports the larger figure at typical and fast.

## Present state

The bench starts every run from the set state of attempt 7, with a 90-minute time-out. The static phase at typical depends on the output divider's power-up parity, which is kept as an open item of the design.
