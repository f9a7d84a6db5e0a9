# Trim search: slow sense filter under the comparator's load

The trim search was planned on a sense filter time constant of about 2 ns, so that two logic cycles a bit (100 ns for the search) would be enough. The trim bench measures the time for vcm to cover 63 % of a step of the tank common mode, with trim_sense loaded by the trim comparator's inputs. That time is 14.7 ns at typical, against 5.5 ns in the same run with the comparator removed. The comparator's preamplifier inputs therefore add about 1.7 times the filter's own capacitance at vcm (100 kohm Thevenin resistance), and the 200 kohm rppd legs add their own distributed capacitance. The trim bench also shows vcm starting 10 mV from its oscillating value after the operating point, because the tank's common mode shifts when the swing builds up, so the first decision must wait about 100 ns.

The trim bench sets the wait from the measured time constant: two time constants plus the cycle by which the comparator's strobe leads the decision, 4 cycles a bit at typical. The search then takes 200 ns and the whole run 93,000 time steps (283 s of transient analysis on one thread), against the 32,000 steps that the CPU plan gives a sample. The logic itself is unchanged. A shorter time constant needs lower sense resistances (which cost tank Q) or a smaller comparator input capacitance, both outside the logic.

The figures here are schematic, from `python3 -m fabclk.trim --corner typical --seed 1` (the kit's MOS, resistor and capacitor mismatch libraries, seed 1).
