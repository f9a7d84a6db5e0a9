# Model: static offset from a short pump run

The model's phase-step response ends at the static offset of pfd and pump, and the lock time counts from the moment the error stays within 30 ps of zero, so the offset belongs in the model. The first model bench set it to 0, because its 20 ns pump run could not read the net charge. Only the loop bench measured the offset, with a 160 ns run read over its last 40 ns, which cost 233 s of transient time (54,586 points at typical) and did not fit the model bench's CPU.

The long run had a cause of its own. The reference's first edge came one period before the first feedback edge, because the TSPC stage that makes fb starts in a state that skips the first clock edge. The pfd then held one output for a whole period, the pump's output stage saturated (-1003 fC in the first cycle, then +173 and +87 fC) and its cascode and dummy nodes took about 100 ns to recover. Moving the reference a period later cured typical but not slow, where the divider's first edge falls the other way (+892 fC in the first cycle, still -16.5 fC a cycle after 60 ns).

The pump is now enabled through a kit buffer 1.5 periods into the run, after the first pair of edges, so the first long pulse goes to the dummy branch. The bias operating point of the small-signal run is handed to the deck as .nodeset lines, since the bandgap's operating point stalled at slow once the pump started disabled. The per-cycle charge now holds its final value from the first enabled cycle, within 0.05 fC over five cycles at slow. The bench reads the last two of five cycles, from 15 to 25 ns. The tap and logic dividers load alternate reference edges differently (+0.78 and -0.19 fC on alternate cycles at typical), so the charge and the skew are both averaged over the same pair.

| Corner | Skew (ps) | Charge a cycle (fC) | Static offset (ps) | Run |
|---|---|---|---|---|
| typical | -7.6 | +0.31 | -6.1 | model bench |
| slow | +59.4 | -13.07 | -13.9 | model bench |
| fast | -50.1 | +11.63 | +1.4 | model bench |

The 160 ns run of the first deck gave -6.31 ps at typical from one skew edge, the 20 ns run with the reference a period later gave -6.25 ps, and the bench now gives -6.07 ps. The offset comes from one skew (-60 ps set on the clock source) by a straight line with the pump current as its slope, so at slow, where the feedback edge lags by 59 ps, the offset is read 73 ps away from the measured skew.

Figures from `signoff sim signoff/pll.toml model --corner C` and from single runs of the same pump deck at typical and slow with the charge printed for every cycle; schematic.
