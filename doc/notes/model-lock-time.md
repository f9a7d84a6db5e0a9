# Model: lock time from reset

The model adds the sequencer's time to CLOSE and the loop's settling until the phase error stays within 30 ps. The sequencer time follows the state table: bias 50 cycles of the 100 MHz logic clock, five trim bits of 16 settling cycles and one decision each (one cycle in fallback), band search, and one cycle in CLOSE. The settling starts from the worse sign of a half-period phase error and the frequency error of the band's curve at the window centre (+5.9 MHz at typical), and takes 0.85 us at typical.

With the band search at 10 us, the upper end of the plan's 4 to 10 us, the lock time is 12.2 us trimmed and 11.4 us in fallback at typical, against the 8 us of the stretch rows. The band search decides the result. With the 4 us lower end both modes would lock in about 6.2 us. The figure stays at the upper end until the logic's own timings are read from its package.

Figures from `signoff sim signoff/pll.toml model --corner typical`, the model on block measurements of the schematic.
