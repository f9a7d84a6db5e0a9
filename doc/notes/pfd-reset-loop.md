# PFD reset loop

The first cut took the reset NAND from the loaded outputs and added two inverters of reset delay. The loop then held ten gate delays with fanouts of 3 to 5, and the overlap was 330 ps at typical. Removing the delay inverters and tapering the output stage brought it to about 225 ps.

A NOR of the two active-low flop nodes (y) gives the reset in one stage, and with it the overlap fell to 108 ps at typical and 151 ps at slow. The dead-zone gain, however, rose to 1.2 to 1.5 within about 50 ps of zero. The later flop's y had not reached ground, and its output stage had not reached the rail, when the reset pulled y back up, so the later pulse came out short. A variant that lifts y directly from the NAND output (a PMOS on y and an NMOS on top of the clock stack) gave 160 ps at typical and the same fault.

The kept design takes the NAND from the first inverter of each side (upactive, dnactive), so both pulses are full swing at that node before reset starts. The gain is 1.02 over the whole sweep and 1.09 within 25 ps of zero at typical. The overlap is about 185 ps at typical and 250 ps at slow, which is longer than the 150 ps aimed at. Splitting the NAND stack into two halves in opposite order did not change the gain. Widening the clock stack of the flop to 5 um cut the gain near zero at slow from 1.23 to 1.14 but lengthened the overlap to 285 ps, so it was not kept.

## Stopped clock

Node x of each flop floats low while its clock input stays high after a reset. With fb held high for 2 us at the slow corner (125 C), leakage lifted x of the DN flop to 0.22 V, still below the threshold, and UP stayed high as it should. A clock held high for several microseconds at high temperature can therefore set the flop falsely. This only matters with the loop open (oscillator stopped), when the pump is disabled.

The figures here are schematic, from runs of benches/blocks/pfd_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
