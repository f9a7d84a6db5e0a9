# Plain decks: run values through .param move in their last bit

## Whole deck

The first plain version of the pll level's whole deck (benches/pll/pll_tb.sp) took the preset, the stop time and the step limit of each run through `.param` lines. Its waves differed from those of the script-written deck in the ninth digit, in a 30 ns run at typical from the set state with a release. ngspice writes a `.param` value into the element line with 16 significant digits and reads it back from that text, and the result is not always the number that the short form gives. Of 150 presets with six decimals, 32 came out one unit in the last place off, and so did the step limit at 64 steps a cycle (2.441406e-12 s). The corner supplies of 1.2, 1.14 and 1.26 V come through unchanged.

Fix: only vdd goes through `.param`. The script writes the preset source as text, and the stop time and step limit as quoted control variables (`set stop`, `set maxstep`), which `tran` takes as written. The old and new decks then gave bit-identical waves in every mode that a caller uses, and `signoff sim` of the loop bench at typical gave the same values.csv as at 86d685b.

## Model bench decks

The same rounding moved values such as 0.5750, the feedback clock's delay and `{enable + 50p}` in the pump-pulse deck (benches/model/pump_pulses_tb.sp). Fix: the script writes the feedback clock and the held vctrl as numbers, and the fixed pulse and enable times stay as the old text (6.0000e-09, 8.5500e-09). The control section's measure bounds come through `.csparam` at six digits, which is exact for the 25 ns stop and 10 ns window in use. The deck gave the same printed figures as the script-written one, and the model bench at typical gave the same values.csv as at 86d685b.
