# cap_bank: switch resistance

The first bank used a 6 um series switch and 3 um pull-downs for a 30 fF unit, which gave a unit Q of 15 at 6.4 GHz. The on-resistance of a 0.13 um NMOS with 1.2 V on its gate is close to 1 kohm um, not the 0.6 kohm um that a hand estimate gave.

The series switch is now 0.73 um wide per fF of unit capacitance (21.5 um for the 29 fF unit), with pull-downs at half that width, which gives a Q of 42.9 to 45.7 over the four bits at typical. The off-state capacitance of the wider switches stays on the tank in series with the unit capacitor, so the unit capacitor was enlarged to keep the step. Bits 1 to 3 were then 2-3 % above binary, because a switch with more fingers shares more of its diffusions and has less off-state capacitance per width. Their capacitors are 1-2 % under binary area, which brings the steps to within 0.2 % of binary.

At the slow corner (125 C) the unit Q falls to 29.5-30.1, and at fast it is 54-60.

The figures here are schematic, from runs of benches/blocks/vco_bank_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
