# tail_filter: one MIM device is limited to 5625 um2

The first drawing of tail_filter placed the schematic's capacitor as one 100 by 100 um cap_cmim, and the kit's DRC deck flagged it with MIM.g (maximum MIM area of one device, 5625 um2). The kit's PCell draws such a plate without complaint, and the core's largest plate (the 50 um RF bypass) is well under the limit, so the rule had not been met before. The same run found a Via1 off the 5 nm grid on the inverter's input, where the pin's centre from the kit's cell was used unrounded.

## Fix

The capacitor is drawn as four plates of 50 by 50 um in a 2 by 2 grid, joined on Metal5 and TopMetal1. signoff's lvs merges parallel cap_cmim devices by area, so the four plates match the schematic's single device, and the extracted netlist carries the four plates with 16 fF more perimeter capacitance. A plate side of 75 um (8.4 pF) is the largest that the rule allows, so the larger capacitor planned for the filter must be given in the schematic as several plates (m on the cap_cmim, or equal instances). The via's position is now rounded to the grid.
