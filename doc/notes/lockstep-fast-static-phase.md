# Lockstep bench: static phase at fast

At fast the two offset runs of the lockstep bench, released 20 ps late and 20 ps early about a guessed static phase of -5 ps, did not bracket zero net charge on the filter. Two causes were found.

The coarse free run that the offset runs repeat up to the release was left at the loop bench's preset (vtune 0.64 V at fast, 0.6564 V at typical). In the whole deck at 50 steps a cycle that preset runs 6950 ppm slow at fast and 5800 ppm slow at typical, so the feedback edge moved about 35 ps later every reference cycle. The run released at +15 ps read phase errors of 13.8, 51.4 and 84.1 ps, and the mean of its first two errors, which the zero-charge line uses, lay 18 ps after the requested phase. The bench now tunes the coarse run to within 100 ppm of 6.4 GHz before the offset runs. The whole deck reaches 6.4 GHz only near vtune 0.40 V at fast and 0.46 V at typical at 50 steps (0.44 V at fast at 200 steps). That is about 0.15 to 0.19 V below the lock points that the pump bench reads on the oscillator alone (0.593 and 0.611 V), and at fast it lies at the vtune_low tap (one third of 1.26 V, 0.42 V).

With the coarse run tuned (vpreset 0.4009 V, +146 ppm), the runs still both added charge to the filter, and a third run was needed. The charges below are weighted with the filter's drawn capacitances (48 pF on zero, 1 pF on vctrl, 3.75 pF on vtune). The bench had weighed zero at 24 pF and vtune at 0.4 pF, values left from the filter's first cut, which read about a third of the charge but put the zero at the same phase to within 0.1 ps.

| Mean phase error of the first two cycles (ps) | Net charge over two cycles (fC) |
|---|---|
| -23.1 | +22.6 |
| +14.8 | +18.4 |
| +92.9 | -16.1 |

The line through the last two puts the static phase near +56 ps. Between +15 and +93 ps the charge falls by 0.22 fC a picosecond at each edge, as the pump's nominal current gives, but between -23 and +15 ps by only a quarter of that, and in both of those runs the cycle means of vctrl rose by about 1.5 mV a cycle after the release. The pump bench reads a nominal static offset of -0.5 ps at fast, but at vctrl 0.593 V. At 0.40 V the pump and pfd have not been characterised on their own, so the cause of the positive charge and of the low gain near zero phase is not yet known. If the whole deck's figure holds, it lies outside the 30 ps of row static_phase_error.

The bench now places further offset runs by the charge line until two runs bracket zero charge, at most four runs in all, and fails plainly when none do. The next step for the circuit is a pump and pfd run at vctrl 0.40 V at fast, or a preset band that puts 6.4 GHz nearer the middle of the vtune window.

The figures come from `signoff sim signoff/pll.toml lockstep --corner fast` (run folder build/signoff/lockstep_fast) and from a killed run of the same bench before the coarse tuning. Every run named here simulates the schematic, and the static phase is an estimate from a straight line through two runs 78 ps apart.
