# Loop: static phase offset from unequal pfd edges

The first all-transistor settling run at typical (`signoff sim signoff/pll.toml loop --corner typical`, 700 ns after release) met lock_typical at 28.3 ps, but the error settled towards about -24 ps (the feedback edge ahead of the reference) rather than towards zero, so a shorter run would have missed the row.

The open-loop pump testbench (benches/blocks/pump_offset_tb.sp, refbuf, pfd, lock_sense and pump at a fixed skew with vctrl held) showed two causes. The feedback clock came straight from the last TSPC stage with 53 ps edges against the reference's 24 ps, so the pfd's feedback flop fired about 14 ps later than its reference flop. The pump's dn and dnb drivers also presented 2 um less gate than its up and upb drivers, so the pfd outputs that drive them switched at different speeds.

A kit buffer (sg13g2_buf_4) now drives fb at the pll level, and two dummy gates in the pump even its input load. The open-loop zero-charge skew moved from about -19 ps to -8 ps at typical. What remains is the pump's own dynamic mismatch with the pfd's 185 ps overlap, which the pump bench under mismatch must bound (row static_phase_error).

The first open-loop runs read the charge over 20-60 ns and gave results that moved with the initial state, because the pump's cascode and dummy nodes need about 100 ns to reach their pulsed averages. The testbench now reads 120-160 ns.

Every run named here simulates the schematic.
