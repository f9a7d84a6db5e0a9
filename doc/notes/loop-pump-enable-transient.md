# Loop bench: pump enabled while the hold was closed

The first loop runs with the transistor pump (typical, `python3 -m fabclk.loop --behavioural vco dividers pfd bias misc --settle-ns 400`) raised pump_en and dropped hold on the same edge. vtune then moved 120 mV the wrong way for about 30 ns before the loop turned it, and the phase error grew from 97 ps to 190 ps before it settled.

Raising pump_en from the start instead made the preset wrong. During the hold the reference and feedback run at an arbitrary phase, so the PFD gives pulses up to a whole reference period wide, and the pump drives its average current through the hold switch and the preset source. vtune then sat 56 mV above vpreset, and the solved preset missed 6.4 GHz by 0.24 %.

The bench enables the pump when it opens the hold, as the sequencer's CLOSE state does, and the pump's wake-up charge is left to the pump bench: a pump step with PFD-like pulses of 150 ps into the real filter (benches/blocks/cp_tb.sp) must leave vctrl where it was.
