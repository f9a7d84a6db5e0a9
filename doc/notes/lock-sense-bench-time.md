# Lock sense bench time

The lock sense testbench (benches/blocks/lock_sense_tb.sp) holds rows lock_sense_lag, lock_sense_lead and lock_sense_aligned, and took 5.2 to 6.9 minutes a corner in CI. Most of that went to a threshold search that no row reads. After the three fixed cases the deck bisected the phase error on each side of lock in seven steps, so it ran 18 transients in all, each of 25 ns (five reference cycles) with a 5 ps maximum step.

The deck now runs the alignment transient and the three fixed cases only. Each case lasts three reference cycles (15 ns), and phase_ok is read 1 ns after the third falling reference edge, which retimes the samples of the third cycle in the same way as the fifth was read before. The alignment transient reads only the first edge on each clock pin and is cut from 7 ns to 3 ns. The maximum step is 10 ps. A 20 ps step saved another 2,100 time points but moved the aligned case's measured phase by 2 ps, so it was not kept. The supply lead, the 50 ohm source impedances, the 100 ps reference and 20 ps feedback edges, the pfd, pump, logic clock flop and wire loads are unchanged.

Every case still solves its own operating point after the reset. The four operating points take 743 Newton iterations each, against about 4,800 for each 15 ns transient, so they were left as they are.

The threshold search moved to benches/blocks/lock_sense_threshold_tb.sp, unchanged. It is not part of sign-off, and it gives the thresholds that the logic bench and the logic document use. At typical it reads +102.78 and -139.28 ps, as the former deck did (`python3 -m fabclk.run benches/blocks/lock_sense_threshold_tb.sp --corner typical`, 309 s of processor time).

## Time at typical

The counts come from the decks that `signoff sim` wrote, run again alone under /usr/bin/time with a counter of the saved time points after each transient.

| Typical | Before | After |
|---|---|---|
| transients | 18 | 4 |
| simulated time (ns) | 432 | 48 |
| time points | 88,717 | 5,103 |
| processor time (s) | 384 | 30 |

## Figures

The rows read the same at every corner. The "before" figures at typical come from the whole former deck (`signoff sim signoff/pll.toml lock_sense --corner typical -j 1 --out build/sim/lock_sense_before_typical`). At slow and fast they come from the former deck with the threshold search removed, which ran after the fixed cases and did not touch them. The "after" figures come from `signoff sim signoff/pll.toml lock_sense --corner C -j 1 --out build/sim/lock_sense_C`. All are schematic.

| Corner | Deck | phase_ok_lag | phase_ok_lead | phase_ok_aligned | phase_lag_ps | phase_lead_ps | phase_aligned_ps | power_uw |
|---|---|---|---|---|---|---|---|---|
| typical | before | 0 | 0 | 1 | 999.27 | -1000.73 | -0.74 | 81.23 |
| typical | after | 0 | 0 | 1 | 1000.05 | -999.95 | -0.07 | 81.28 |
| slow | before | 0 | 0 | 1 | 999.06 | -1000.94 | -0.94 | 76.88 |
| slow | after | 0 | 0 | 1 | 999.96 | -1000.03 | 0.00 | 76.91 |
| fast | before | 0 | 0 | 1 | 999.41 | -1000.59 | -0.61 | 85.81 |
| fast | after | 0 | 0 | 1 | 999.99 | -1000.03 | -0.14 | 85.93 |

The measured phases moved by less than 1 ps, because the 10 ps step places the pin crossings more closely than the 5 ps step with the output interpolation did. The supply power is now averaged from 5 to 15 ns instead of 10 to 20 ns and moved by at most 0.14 %.

## Fault lock_sense_fb_sample_on_ref

With the fault patched into a copy of the project, both decks give the same bits. phase_ok_lag reads 1 at typical, so row lock_sense_lag misses there. At slow and fast phase_ok_lag stays 0 and phase_ok_lead reads 1 instead. The fault is therefore caught by row lock_sense_lag at typical alone. The faults check's run of this fault (`signoff run signoff/pll.toml --only faults -j 1`) took 93 s for the three corners with the cut deck.
