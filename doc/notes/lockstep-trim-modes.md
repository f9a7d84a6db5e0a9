# Lockstep bench: trimmed and fallback modes

The specification's rows hold with the trim on, but the lockstep bench ran at trim code 16, the preset code that the fallback mode freezes. It now runs in the trimmed mode by default. Before its first free run it takes the trimmed code from the oscillator's own trim balance (characterise.trim_balance, the same run that the model bench makes), at the loop's preset band for the corner, and every whole-deck run then holds the trim pins at that code. `--mode fallback` holds them at the preset code instead. The trim balance runs in both modes, so each run prints both codes and whether they agree.

| Corner | Preset band | Trimmed code | Preset code |
|---|---|---|---|
| typical | 8 | 18 | 16 |
| slow | 7 | 23 | 16 |
| fast | 9 | 18 | 16 |

No corner has equal codes, so every corner needs a run in each mode. When the codes agree at a corner, the run prints that it serves both modes (serves_both_modes = 1) and the fallback run repeats it in full. The trim codes come from the oscillator's common-mode error less half its tail voltage at codes 0, 8, 16, 24 and 31, interpolated to the nearest code. The balance is a 32 ns oscillator run at 50 steps a cycle (10,274 time points), which cost 77 to 84 s of analysis in the clean-clone CI run's model bench, about 4 % of the bench.

| Figure | Meaning |
|---|---|
| trim_code | code of every whole-deck run |
| trimmed_code, preset_trim_code | code from the trim balance, and the loop's preset code |
| fallback_mode | 1 in the fallback mode |
| serves_both_modes | 1 when the trimmed code equals the preset code |
| trim_balance_cpu_s | user and system time of the trim balance |
| bench_cpu_s | user and system time of every ngspice run of the bench |

The sign-off bench takes its mode from the configuration's variable lockstep_mode (trimmed by default). `make lockstep-fallback CORNER=slow` runs the bench in the fallback mode through signoff, on the extracted core and bank, into build/modes/lockstep_fallback_slow, and copies the figures to build/modes/lockstep_fallback_slow.json. Every run also writes its figures to lockstep_trimmed.json or lockstep_fallback.json in its own run folder (corner, mode and every printed figure).

The codes come from the trim balance runs of the lockstep bench at slow and fast (build/runs/a1_slow_trimmed and build/runs/a1_fast_trimmed) and of the clean-clone CI run's model bench at every corner, all on the extracted core and bank.
