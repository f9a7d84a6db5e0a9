# Logic: rules for the sequencer

The logic is not built yet. The rules below come from the design review and from the first transistor runs, and the logic and its self-checking testbench must hold them.

## Lock detection

lock_sense gives one phase_ok bit a reference cycle. It samples (UP or DN) after the reference edge and again after the feedback edge, and phase_ok is high only when both samples are low, so an error of either sign is a miss. At typical the thresholds are about +103 ps (feedback late) and -135 ps (feedback early), and about +37 and -53 ps at fast (schematic, benches/blocks/lock_sense_tb.sp). The testbench must show a miss for a feedback edge that leads by 1 ns as well as one that lags by 1 ns.

In LOCKED, only phase misses count towards loss of lock (4 in 16 cycles). vtune outside the window while locked is reported as a status warning and changes neither the band nor the loop, because a locked loop that tracks a temperature drift may move vtune out of the window while its phase stays right.

## vtune window

The window comparators watch vctrl against the filter's taps, vlow = 0.35 V and vhigh = 0.80 V at 1.2 V. The taps are ratiometric, so they sit at 0.33 and 0.76 V at 1.14 V. LOCKWAIT steps the band when vctrl stays outside the window for 2 us. The measured band steps are 36-53 MHz (schematic, scripts/tuning_curves.py, not the 62 MHz first planned), and the bands testbench must check that adjacent bands overlap inside this window at every corner, with tap and comparator error counted.

## Start-up order

CLOSE enables the pump and releases the hold on the same edge, as the loop testbench does. This is safe only because the pump keeps its mirrors running while en is low and steers both currents into its dummy branch; an earlier pump that cut its mirrors put a wrong-way step on vtune at that edge (doc/notes/loop-pump-enable-transient.md). The pump must not be enabled while the hold is closed, because the PFD then drives its average current through the hold switch and moves vtune away from vpreset.

## Trim search

vhalf sits half a trim step below half the tail voltage. This assumes a search that keeps a bit while the trim comparator reports vcm above vhalf, so that it ends on the highest code whose error is still positive. A search that ends on the lowest code with a negative error needs the offset of the other sign.

## Mode and restart

The mode bit (trim or fallback) and the preset trim code act only in TRIM. The register block therefore has a restart bit that returns the sequencer to BIAS, with hold high and the pump off, without clearing the registers. Changes of mode and preset take effect on restart, and the testbench must write fallback mode after lock, restart, and see the preset code kept.
