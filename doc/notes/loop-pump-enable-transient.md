# Loop bench: pump enable at the hold release

The first loop runs with the transistor pump (typical, `python3 -m fabclk.loop --behavioural vco dividers pfd bias misc --settle-ns 400`) raised pump_en and dropped hold on the same edge. vtune then moved 120 mV the wrong way for about 30 ns before the loop turned it, and the phase error grew from 97 ps to 190 ps before it settled. That pump cut its mirrors while en was low, and they came back unequal (doc/notes/cp-enable-wakeup.md). The pump now keeps its mirrors running and steers both currents into the dummy branch while en is low, and the later all-transistor runs show no wrong-way step.

Raising pump_en from the start instead made the preset wrong. During the hold the reference and feedback run at an arbitrary phase, so the PFD gives pulses up to a whole reference period wide, and the pump drives its average current through the hold switch and the preset source. vtune then sat 56 mV above vpreset, and the solved preset missed 6.4 GHz by 0.24 %. The bench therefore enables the pump when it opens the hold, as the sequencer's CLOSE state does.

Every run named here simulates the schematic.
