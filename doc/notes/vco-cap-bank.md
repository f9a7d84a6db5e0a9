# cap_bank: switch resistance

The first bank used a 6 um series switch and 3 um pull-downs for a 30 fF unit, which gave a unit Q of 15 at 6.4 GHz. The on-resistance of a 0.13 um NMOS with 1.2 V on its gate is close to 1 kohm um, not the 0.6 kohm um that a hand estimate gave.

The switches were widened to 26 um and 13 um for the unit, which gives a Q of 40.6 to 43.5 over the four bits. The off-state capacitance of the wider switches is in series with the unit capacitor and remains on the tank, so the unit capacitor was enlarged to 38.4 fF a side to keep a step of about 23 fF a side.
