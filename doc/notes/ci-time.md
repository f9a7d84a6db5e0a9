# CI time

The clean-clone CI run took about 85 minutes of wall time and about 20,000 s of sign-off CPU against 45 minutes and 12,000 s. The trim bench costs most. Each of its 30 samples is one transient of the oscillator, trim_sense and comparator with the logic in d_cosim, and its cost is set by the number of time steps, because the maximum step of 32 steps a tank cycle binds nearly everywhere and matrix loading takes more than 90 % of the transient time.

ngspice prints its analysis times as elapsed time, so a run on a shared machine reads long. The same typical seed-1 deck printed 402 s in the CI run, which ran up to eight benches at once, and an attempt deck run under nice -n 19 beside that CI run printed 1,472 s for a little over 300 s of processor time (ps). The CI run that this note starts from printed 13,069 s for the 30 samples, against 5,134 s in the run quoted in the README (section CPU time). Work is therefore compared here by transient time points and Newton iterations, which do not depend on the load, and processor time is given where it was read with ps.

## Trim bench

### Register writes before the search

The reset values of the logic already select trim mode (no fallback, no bypass) and the preset codes (trim 16, band 8). The bench still has to write these registers:

| Register | Reset value | Written | Reason |
|---|---|---|---|
| trim_settle | 16 | 2, from the measured sense time constant | at 16 cycles a bit the search takes 800 ns |
| bias_wait | 50 | 1 | at 50 cycles BIAS lasts 500 ns; it is written last, since the wait is compared live |
| band_force | 8 | 7 at slow, 9 at fast | the band search starts its coarse search at band 8 as soon as TRIM is done, inside the measurement window |
| control | 0 | band force, at slow and fast | as above |

At typical the preset band is the reset value and also the first trial of the band search, whose first decision comes 136 cycles later, so the control write was not needed there. With the synchroniser's two edges, the writes and the edge that starts TRIM, the first trial could not come before 55 ns at typical even without that write, and 75 ns at slow and fast, on the 10 ns clock.

### Oscillator start-up

The waveforms of the CI run show that the oscillator reaches full swing within 4 ns of the start, from the 100 mV kick of the initial condition. The balance (tank common mode less half the tail node, averaged over 4 ns) is within 0.03 mV of its settled value by 20 ns at typical (seed 1) and by 16 ns at slow (seed 1). Most of the 65 ns (typical) or 75 ns (slow and fast) before the first trial was therefore spent waiting for the writes.

### Attempt 1: writes on a 4 ns clock

The reset synchroniser, the writes and the edge that starts TRIM were put on a 4 ns clock (pwl with 100 ps edges through the same 50 ohm), and the search clock of 10 ns starts one period after that edge, so every interval that the sense filter's settling depends on is unchanged. The write strobe covers one edge of the 4 ns clock (2 ns strobe, 1 ns set-up). The control write was dropped at typical. The first trial then comes at 31 ns at typical and at 39 ns at slow and fast, and the first strobe that reads the comparator 10 ns later. The runs are 140 ns and 148 ns long instead of 174 ns and 184 ns.

| Typical, extracted core and bank | Seed 1 before | Seed 1 after | Seed 2 before | Seed 2 after |
|---|---|---|---|---|
| cm_error_signed_mv | 2.76098 | 2.75673 | -1.34417 | -1.34573 |
| trim_code | 15 | 15 | 19 | 19 |
| transient time points | 35,988 | 28,988 | 35,999 | 28,984 |
| Newton iterations | 124,607 | 100,306 | 124,075 | 99,849 |

The figures agree within 0.005 mV with the same codes, and a sample takes 19.5 % fewer time points and iterations. The attempt was kept. The figures before come from the CI run of the merged sources (trim bench, typical samples 1 and 2), and those after from `signoff sim signoff/pll.toml trim --corner typical --samples 2` (run build/signoff/trim_1). That command ran through a local configuration that includes signoff/pll.toml and sets patience = 10, because the first run of the unchanged bench beside the CI run timed out at the bench's 20 minutes in both samples.

### Attempt 2: writes on a 2 ns clock, first trial on the next edge

The same scheme with a 2 ns write clock, and the first trial on the edge after the one that starts TRIM instead of a search period later, brings the first trial to 13 ns at typical and 17 ns at slow and fast. Its first run ended without output, and it went into the design only with attempt 3 below, which measured it.

### Ideas not run

- A transient that starts with the oscillator already running would save at most the 20 ns of start-up, which now lies under the writes, and it needs the state of every node and inductor current of the extracted core, which an initial condition on a few nodes does not give.
- A coarser step during the writes and the wait is not available within one transient. ngspice 45 has no option for the maximum step, which comes from the tran line when the transient starts and holds through stop and resume, and two transients would lose the logic's state in d_cosim. The writes now take less than a fifth of the run.
- The search is at its floor of two cycles a bit, because the comparator's decision is read one cycle after its strobe.

## Attempt 3: every bench

The run at 2fd0a09 did not finish within CI's 120 minutes on the check machine, because the lockstep bench at typical passed its 65-minute time-out. Its first whole-deck operating point failed on KLU, and the retry on the default solver ran ngspice's transient operating point at its own 100 ns steps, which stalled in the bias block's start-up for about 6 minutes and failed, before the seed vpresets were tried one after another. Every bench was then cut where a run at typical showed the figures unchanged. The work below was counted at typical with `signoff sim` on the extracted core and bank, one run each, with the before figures from the same command on the unchanged bench.

| Bench | Change | Work a run at typical, before and after | Figures at typical |
|---|---|---|---|
| trim | writes on a 2 ns clock and the first trial on the next edge (attempt 2), at most 12 steps a tank cycle with xtrtol = 7, and the window 2 ns after the last code change for 4 ns | 28,990 and 9,424 time points (sample 1), 354 and 118 s of processor time a sample | same codes, cm_error_mv within 0.012 mV (samples 1 and 2) |
| pump | the dummy node and the pfd's flop nodes start as in lock, and two pilot runs of 8 cycles place a measured run of 24 cycles, in place of one run of 160 cycles (nominal) or 100 cycles (samples) | 24,913 and 7,759 time points (nominal), about 14,200 and 5,700 (samples) | spur -80.60 and -80.82 dBc; the samples of the old bench had not settled (sample 1 read +1.3 ps against -4.0 ps settled, and -4.02 ps now) |
| lockstep | offset runs and pilot stop 0.3 ns after the third closed-loop feedback edge; the default solver's transient operating point at 1 ns steps for 1 us; one coarse free run from a stored whole-deck point at each corner | first operating point about 2 minutes instead of a failed 6-minute retry; one coarse run (11,400 steps) fewer at each corner | the pilot at typical found no operating point in the CI run at b7f9205, so the bench's code went back to that of 2fd0a09 with a 90-minute time-out (note "Lockstep bench: the whole deck's operating point at typical") |
| loop | the oscillator fit centres moved to the 6.4 GHz points of the last fit, so one pair of oscillator copies is run instead of two | 96,791 and 88,844 time points, 1,869 and 1,376 s | every figure the same |
| model | impulse-sensitivity kicks at 50 steps a cycle and 4 cycles apart, in place of 100 steps and 8 cycles | 160,952 and 127,293 time points, 1,747 and 1,177 s | within 0.2 % (jitter_trimmed 1.7575 and 1.7572 ps) |
| phase_noise | kicks at 50 steps a cycle, 5 cycles apart and 3 ns after the last, and the pushing run at 36 steps a cycle | 91,421 and 49,711 time points, 1,037 and 510 s | phase noise within 0.06 dB |

The means of the impulse sensitivity come from the pushing run, and the kick fit only gives its harmonics, which move the phase noise by less than 0.2 dB. That is why the kick runs could be shortened.

Runs that were tried and not kept:

| Bench | Change | Result |
|---|---|---|
| lockstep | hold of 15 ns in place of 30 ns | 72,828 steps in all, but lock_failures read 1, because the oscillator still rises by about 30 ppm/ns at 15 ns and the offset runs' phase gap grew |
| pump | maximum step 100 ps or 250 ps in place of 50 ps | 1.5 times fewer points, but the phase moved by about 1 ps |
| pump | one pilot of 12 cycles and a measured run of 28 | the estimate fell short when the start was far off |
| bands | all 16 codes stepped in one transient a vtune point | 77,944 time points against about 155,000, but cover_low moved 5.2 MHz and the overlap turned negative, because a code that switches bank bits off settles slowly |
| loop | a shorter settling run (read off the 160-cycle waveforms) | phase_error would read 1.35 ps at 150 cycles and 2.25 ps at 140, since the loop still settles at cycle 160 |
| trim | trtol raised on the command line | no effect, because ngspice sets trtol to 1 in any deck with XSPICE devices; only xtrtol overrides it |

The CI configuration also changed: the vco configuration runs on one core beside the pll's instead of after it.

## The whole run against the budget

The plan gives CI 45 minutes of wall time and 200 CPU-minutes (12,000 s) on this 8-core machine. The clean-clone CI run at b7f9205, with the cuts of attempt 3, printed 7,442 s of wall time and 39,199 s of sign-off CPU, no less than before the cuts. Its spec check took 4,777 s (against 4,737 s on the check machine at 2fd0a09, which was cut short by the lockstep time-out), and its faults check then took 2,606 s, almost all of it the model bench rerun at every corner for lpf_r1_short. The cuts in time points did not show in the CPU figure, because each step cost more with the runs sharing the machine. Its bench wall times a run, read from the run folders, were as below, with up to eight runs at once and the vco configuration on a ninth.

| Bench | Runs | Minutes a run | Start after the spec check began (min) |
|---|---|---|---|
| bands | 3 | 29.0 to 30.8 | 0 |
| model | 3 | 25.6 to 28.2 | 0 |
| pump | 33 | 0.9 to 3.8 | 0 |
| lockstep | 3 | 37.4 to 49.8 (typical failed at 40.5) | 2.7 |
| trim | 30 | 2.2 to 3.2 | 34.9 |
| flow | 1 | 5.6 | 48.0 |
| loop | 3 | 28.2 to 30.9 | 48.3 |
| phase_noise | 3 | 11.3 to 12.2 | 49.3 |
| core (vco) | 3 | 9.9 to 19.2 | 0.3 |

Every run is two to three times slower with the whole machine busy than alone, because the runs share the memory system. The locked file's row order queues the loop bench behind the trim and pump samples, so it starts about 48 minutes in and sets the end of the spec check, and the faults check comes after it. The budget stays out of reach on this machine without fewer samples or schematic cells, and neither is taken.

## Attempt 4: the faults check's corners at once, and the lockstep bench's start at typical

With 8 cores the faults check ran lpf_r1_short's three model runs two and then one (43 minutes at b7f9205). With one core over the machine (-j nproc + 1 in .ci/run), a faults-only run started all three together. The lockstep bench at typical then set the end of the spec check, because its first operating point took its slow path through every seed vpreset (design note "Lockstep bench: the whole deck's operating point at typical", attempts 3 to 6).

The clean-clone CI run at 926099a, with -j 9 and the lockstep code of 3582805, gave these bench wall times a run, read from its run folders, with up to nine runs at once and the vco configuration on a tenth.

| Bench | Runs | Minutes a run | Start after the spec check began (min) |
|---|---|---|---|
| bands | 3 | 25.6 to 27.2 | 0 |
| model | 3 | 20.8 to 24.3 | 0 |
| pump | 33 | 0.8 to 2.8 | 0 |
| lockstep | 3 | 39.6 (slow) to 90, the time-out (typical) | 1.9 |
| trim | 30 | 2.4 to 3.7 | 28.6 |
| flow | 1 | 7.3 | 41.7 |
| loop | 3 | 25.2 to 26.8 | 42.1 |
| phase_noise | 3 | 10.9 to 11.9 | 43.6 |
| lock_sense | 3 | 5.2 to 6.9 | 48.9 |
| core (vco) | 3 | 8.5 to 16.6 | 0 |

Every bench but the lockstep bench at typical had ended 70 minutes in, against 80 minutes at b7f9205. The lockstep bench at typical spent 61 minutes on operating points before its first free run and passed its 90-minute time-out, which ended the spec check at 5,516 s with the six lockstep rows at typical unmeasured. The phase_noise bench at typical lost its bias-point run to the kernel's out-of-memory killer (one ngspice at 9.9 GB, with a side run of the lockstep bench on the machine), which voids only the stretch row phase_noise_trim_gain there. Attempt 6 of that note skips the seeds that fail there, and its run alone at typical (beside this CI run) took 58 minutes in all, so with it the spec check would end at about 70 minutes. That code has not been through a whole CI run. Its faults check, with lpf_r1_short's three model runs at once, took 1,425 s against 2,606 s at b7f9205, and the whole run printed 6,983 s of wall time and 35,223 s of sign-off CPU (exit 1, for the lockstep time-out).

| Attempt | Change | Figure | Result |
|---|---|---|---|
| 1 | trim bench: reset and register writes on a 4 ns clock | 19.5 % fewer time points a sample, same codes (typical, two seeds) | kept |
| 2 | trim bench: writes on a 2 ns clock, first trial on the next edge | measured in attempt 3 | kept |
| 3 | every bench, above | trim 3.1, pump 2.6, phase_noise 1.8, model 1.3 and loop 1.1 times fewer time points at typical; the whole run still 7,442 s and 39,199 s of CPU | kept, less the lockstep changes |
| 4 | one core over the machine for the faults check; the lockstep bench's first operating point at typical without the failing seeds | every bench but the lockstep bench at typical done 70 minutes into the spec check (CI run at 926099a); the lockstep bench at typical in 58 minutes with the skip (signoff sim) | kept; not yet run as a whole CI with both |

Four attempts are on record.

## Attempt 5: the structure of the run

The fifth attempt changed what sets the cost instead of cutting time points bench by bench.

| Part | Change | Effect |
|---|---|---|
| merged extracted netlists | `make extracted` joins Magic's parallel fingers (266 and 120 transistors become 29 and 12) with every extracted capacitor kept, and every bench simulates the merged netlists | a core time point costs 3.7 to 6.3 times less, with frequency, Kvco and swing within 3e-5 % of Magic's netlist (Extraction's effect on the oscillator, section Merged extracted netlists) |
| faults on short benches | lpf_r1_short is caught by the own row lpf_zero of the lpf deck in place of phase_margin, and the lock sense deck runs its three cases without the threshold search | the faults check took 38 s against 1,439 s at 2a3e6d9, and the lock sense deck 21 to 27 s a corner against 5.9 to 6.3 minutes |
| one oscillator-noise run | the trim sweep, kicks, pushing run and bias-point noise run once a corner, shared by the model and phase_noise benches under a file lock, with the bias-point deck at 275 MB a process | the phase_noise bench reads the stored run (under 1 s), and no process grows past 2 GB (design note "Oscillator noise: one run a corner for the model and phase_noise benches") |
| set start | every lockstep run starts from a set state of the dividers and flops, with no operating-point search | each transient operating point converges in one try, in 4 to 7 s (design note "Lockstep bench: the whole deck's operating point at typical", attempt 7) |
| band points | each band point starts from a kick centred on the tank common mode of the point before, and is read only when it has settled | 150,376 time points a corner against 155,184, and the start-up error of about 3.6 to 6 MHz is gone (design note "Bands bench: start state of the free runs") |
| order | the locked limits file starts the lockstep, loop, model and bands benches first | the samples fill the cores behind them |
| plain decks | the whole deck of the loop and lockstep benches (benches/pll/pll_tb.sp), the model bench's small-signal and pump-pulse runs (benches/model/) and the oscillator's free runs (benches/oscillator/free_run_tb.sp) are plain ngspice decks into which the scripts write each run's sources, with run values written as text because a `.param` read back from 16 digits moves about one value in five in its last bit | the old and new decks gave bit-identical waves and printed figures at typical in every mode their callers use, and `signoff sim` of the loop and model benches at typical gave the same values.csv as at 86d685b. The lockstep bench first ran on the plain deck in the clean-clone CI run at 3b4c75b, which gave the same figure on every row as the run at 6136e13 (section Attempt 6) |

The clean-clone CI run at 6136e13 printed 1,663 s of wall time and 11,407 s of sign-off CPU, against 6,596 s and 39,961 s at 2a3e6d9. The shell's `time` for the whole of .ci/run gave 190.8 CPU-minutes. The spec check took 1,588 s and the faults check 38 s. The benches' CPU, summed from their bench_cpu_s figures, was as below.

| Bench | Runs | CPU (min, all runs) | Wall time a run (min) | Wall time a run at 2a3e6d9 (min) |
|---|---|---|---|---|
| lockstep | 3 | 61.9 | 20.9 to 21.7 | 54.8 to 85.1 |
| loop | 3 | 36.4 | 11.6 to 14.2 | 29.9 to 38.7 |
| trim | 30 | 36.0 | 0.7 to 2.2 | 2.2 to 3.4 |
| model | 3 | 15.6 | 5.1 to 5.5 | 24.1 to 26.9 |
| bands | 3 | 14.7 | 4.9 to 5.6 | 33.3 to 35.5 |
| pump | 33 | 11.0 | 0.3 to 0.7 | 0.9 to 3.9 |
| phase_noise | 3 | 0.0 | 0.0 | 9.9 to 10.6 |
| lock_sense | 3 | not printed | 0.35 to 0.45 | 5.9 to 6.3 |

The lockstep bench's 20.9 to 21.7 minutes a run now set the end of the spec check, with the flow behind it. The run is within the plan's 45 minutes and 200 CPU-minutes on this 8-core machine, with 9.2 CPU-minutes to spare. On a 2-core machine the same CPU would take at least 95 minutes of wall time, inside CI's 120 minutes. No run on two cores was made.

### Figures that moved

Every row's figure in the run at 6136e13 was compared with the run at 2a3e6d9. The circuits did not change between the two. Each move beyond the merged netlists' tolerance has one of four causes, which side runs separated (`signoff sim` at one corner, in scratch clones of 6136e13, with Magic's netlists named by the extracted keys, or with outbuf's divider set to the other parity).

| Rows | 2a3e6d9 | 6136e13 | Cause |
|---|---|---|---|
| band_cover_low, band_cover_high, band_overlap, band_overlap_window, kvco_tap_spread, vtune_ripple_2f | see design note "Bands bench: start state of the free runs" | | the bands bench reads each point settled |
| jitter_trimmed, jitter_fallback | 0.562, 0.637, 0.520 ps (trimmed) | 0.550, 0.632, 0.509 ps | the shared oscillator-noise run's finer kicks and its point at the window centre (design note "Oscillator noise: one run a corner for the model and phase_noise benches") |
| deterministic_jitter at typical and fast, quiet_supply_ripple, lockstep_start_phase, lockstep_start_slope | 0.062 and 0.166 ps | 0.321 and 0.308 ps | outbuf's divider parity. With the other parity the merged netlists give 0.087 ps at typical and 0.167 ps at fast, with static phases of 4.2 and -14.0 ps against 28.7 and 29.5 ps |
| deterministic_jitter at slow | 0.254 ps | 0.287 ps | not separated. At slow the parity moves the static phase by 0.6 ps only, and the other parity gives 0.310 ps. The fallback mode read 0.287 ps at 2a3e6d9 |
| lock_typical, lock_corners, lock_drift, model_agreement | 1.025, 1.584, 7.791 ps; 13.14 % at typical | 0.839, 1.538, 7.266 ps; 14.27 % | the merged netlists. Magic's netlists give 1.0246 ps and 13.14 % at typical and 7.791 ps at fast, as before. The oscillator fits agree within 0.03 % in gain and 1 uV in the 6.4 GHz vtune, and the settling runs start 0.7 ps (typical) and 2.2 ps (fast) apart in phase, for a cause not traced. The behavioural feedback edge of the pump bench moves by as much with the placement of time steps (signoff/pending, pump-edge-steps) |
| trim_common_mode, static_phase_error (worst of ten samples) | 5.49, 3.07, 4.03 mV; 11.7, 23.0, 13.0 ps | 3.30, 3.58, 4.59 mV; 12.0, 22.7, 12.7 ps | new mismatch draws. The kit draws each transistor's mismatch once an instance, scaled by its multiplier, so the merged netlists, with fewer instances, give every sample new values from the same distribution. The trim bench's typical samples on Magic's netlists repeat the old figures (sample 1 at 5.49 mV and code 24, against 3.04 mV and code 15 on the merged netlists). The pump bench's samples were not rerun on Magic's netlists |

The phase_noise figures, the bandwidth and margin rows, the spur and power_analog are unchanged within 0.1 %.

## Attempt 6: the lockstep bench's coarse runs

The clean-clone CI run at 3b4c75b, after the plain decks, gave the same figure on every row as the run at 6136e13 (values.csv and the datasheet compared), but took 1,814 s of wall time, 12,187 s of sign-off CPU and 204.3 CPU-minutes by `time`, against 1,663 s, 11,407 s and 190.8 CPU-minutes. Every bench but trim took 7 to 15 % more CPU and wall time for the same figures, so this machine gives the same work about 7 % more or less CPU from one run to the next, and 190.8 CPU-minutes left too little margin.

The lockstep bench's coarse free runs were the work that could go without moving a figure. The slow corner started from the loop's preset at 0.60 V, about 2,000 ppm from 6.4 GHz, and needed three runs; the fast corner started at 0.62 V, about 8,000 ppm off, and needed two. Each run costs about 11,400 time points and 140 to 170 s. The slow and fast corners now start from the last coarse point of the run at 3b4c75b, with the gain read from its first two runs, both written in full (fabclk/lockstep.py, START). The first coarse run is then the same deck as that run's last, within the 100 ppm tolerance, and the offset runs, pilot and lockstep run that follow see the same vpreset and gain. The typical corner already started from a stored point and kept its single coarse run. Its static-phase guess of -5 ps, 33 ps from the static phase, still costs a third offset run, which was kept, because moving the guess changes the pair of offset runs and with it the figures.

| Lockstep bench | 3b4c75b | 60f0cf5 |
|---|---|---|
| coarse runs at typical, slow and fast | 1, 3, 2 | 1, 1, 1 |
| time points at slow and fast | 111,855 and 104,393 | 89,043 and 92,584 |
| CPU, three corners (min) | 68.8 | 59.2 |

The clean-clone CI run at 60f0cf5 gave the same values.csv as the run at 3b4c75b and took 1,693 s of wall time, 11,362 s of sign-off CPU and 190.0 CPU-minutes by `time`, within the plan's 45 minutes and 200 CPU-minutes. With the spread seen between the runs at 6136e13 and 3b4c75b, the same work could take up to about 203 CPU-minutes in another run, so the budget is met with little margin. Against the plan's targets a bench, the lockstep bench (59.2 against 45 CPU-minutes), the loop bench (38.4 against 35) and the trim bench (34.4 against 25) are still over, and the model, pump and bands benches under theirs (signoff/pending, budget-bench-cpu).


## Attempt 7: start points after the oscillator's noise changes

The clean-clone CI run at 48bd03a, with the resized tail, the tail filter, the pump's gate filter and the phase_noise bench's tap runs, was green but took 1,783 s of wall time, 12,337 s of sign-off CPU and 206.4 CPU-minutes by `time` (204.6 user and 1.8 system), over the plan's 200. The stored start points no longer matched the oscillator, so the lockstep bench ran a second coarse free run at every corner (about 160 s each) and a third offset run at typical (181 s), where the static phase had moved to 27.3 ps against the default guess of -5 ps, and the loop bench's oscillator fit ran its second round at every corner (about 105 s each). The model bench's new tap runs added about 160 s.

| Bench, sign-off CPU (s) | 0417558 | 48bd03a |
|---|---|---|
| lockstep | 3,491 | 4,199 |
| loop | 2,257 | 2,693 |
| model (with the shared oscillator noise) | 1,028 | 1,186 |
| trim | 2,194 | 1,589 |
| bands | 879 | 975 |
| pump | 726 | 803 |

The lockstep bench now starts every corner from the last coarse run of the run at 48bd03a, written as that run's deck took it, with the gain of its first two runs and typical's static phase as the first guess, and the loop bench's fit starts from the centres of that run's second round. Both first runs then repeat runs of the run at 48bd03a.

The clean-clone CI run at b0786e0 took 1,637 s of wall time, 11,013 s of sign-off CPU and 184.3 CPU-minutes by `time` (182.6 user and 1.7 system). Each lockstep corner ran one coarse free run and two offset runs, and the loop bench one fit round. The lockstep bench took 56.9 CPU-minutes, the loop bench 37.8, the trim bench 27.5, the model bench with the shared oscillator noise 18.4, the bands bench 15.0 and the pump bench 13.2. The figures of the run at 48bd03a were not kept beside this run's, so whether the start points moved a row's last digits was not compared.

The clean-clone CI run at 309c94e, after only documents had changed, gave the same values.csv as the run at b0786e0 but took 1,692 s of wall time, 11,663 s of sign-off CPU and 195.0 CPU-minutes by `time` (193.2 user and 1.8 system), 6 % more for the same work, so the total stays close to the plan's 200 CPU-minutes.
