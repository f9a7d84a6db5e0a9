# Model: loop bandwidth at the window taps

The model bench takes the oscillator gain from a slow vtune ramp of each band next to the preset band (50 steps a cycle, the trimmed code), fitted by a fifth-order polynomial. At the lock point the loop meets its rows: 4.12 MHz closed-loop bandwidth and 59.3 degrees of phase margin at typical, with Kvco -220 MHz/V at 0.603 V in band 9.

The same loop fails the rows at the taps. Band 9 gives -6.8 MHz/V at the 0.35 V tap and -302 MHz/V at the 0.80 V tap, a ratio of 44 rather than the 6:1 read from the first tuning curves (those came from five points per band, which miss the flat start of the curve). The closed-loop bandwidth is then 0.33 MHz at the lower tap and 5.66 MHz at the upper one, and the phase margin falls to 20.4 degrees at the lower tap. The cause is the varactor's C-V transition, which sits near the top of the window (doc/notes/vco-varactor.md). The fix is in the oscillator: the varactor must be biased so that Kvco stays within 15 % of its mid-window value from tap to tap. The model needs no change, and rows bandwidth_at_taps_min, bandwidth_at_taps_max and phase_margin_at_taps will show the repair once it lands.

Figures from `signoff sim signoff/pll.toml model --corner typical`, schematic.
