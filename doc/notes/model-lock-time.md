# Model: lock time from reset

The model's lock time follows the logic's own sequence. The model bench reads the timings from the logic package (rtl/pll_logic_pkg.sv, its `localparam int NAME = value;` lines) and fails, naming the timing, when one of them is missing or is not a plain count. In clk_logic cycles of 10 ns, the sequence from the release of the reset is:

| Step | Cycles | At the package's values |
|---|---|---|
| reset synchroniser and RESET | 3 | 3 |
| BIAS | BIAS_WAIT_CYCLES | 50 |
| TRIM, trim mode | 2 + TRIM_BITS × TRIM_SETTLE_CYCLES | 82 |
| TRIM, fallback mode | 2 | 2 |
| BAND | 2 + BAND_COARSE_DECISIONS × (BAND_SETTLE_CYCLES + BAND_WINDOW_CYCLES + 1) + 2 × (BAND_SETTLE_CYCLES + BAND_FINE_WINDOW_CYCLES + 1) | 2008 |
| CLOSE | CLOSE_CYCLES | 1 |
| LOCKWAIT | the loop's settling within 30 ps, then LOCK_CYCLES | settling + 64 |

The band search is counted with two fine windows, which is the case where the coarse search ends on the right code. The settling is the model's step response from the worse sign of a half-period phase error at CLOSE and the frequency error of the lock band's curve at the window centre, ending at the pump's static offset.

The first model took the upper end of the architecture's band-search budget, 10 us, and gave 12.2 us trimmed and 11.4 us in fallback at typical. With the logic's timings the sequence reaches CLOSE after 2144 cycles in trim mode and 2064 in fallback. The fine windows of 720 cycles, which resolve a quarter of the smallest band step, take 14.6 us of that. The rows lock_time_trimmed and lock_time_fallback (stretch, 8 us) stay unmet:

| Corner | Settling (us) | Trimmed (us) | Fallback (us) |
|---|---|---|---|
| typical | 0.90 | 22.98 | 22.18 |
| slow | 1.18 | 23.26 | 22.46 |
| fast | 0.69 | 22.77 | 21.97 |

The logic bench measured 22.5 us trimmed and 21.4 us in fallback at typical around the same model, because its LOCKWAIT counts phase_ok from lock_sense's thresholds (about 100 ps) rather than from 30 ps.

Figures from `signoff sim signoff/pll.toml model --corner C`, the model on block measurements of the schematic.
