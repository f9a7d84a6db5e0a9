# vco_core: the kit's via_stack PCell cannot be made through pcell()

The shared helper pcell() passes every PCell parameter as a string, as the device PCells expect. The kit's via_stack PCell compares its column and row counts with integer rules (V1_b1_nr), so it stops with a TypeError ('>' not supported between str and int) and KLayout returns an empty cell.

## Fix

The core draws its own stacks with core_vias(): a plate on every metal from the lowest to the highest over one box, and between each pair an array of the kit's vias at its minimum size, at the array spacing of the Via1 to Via4 rules (0.29 um, V1.b1 and Vn.b1) and with the larger of the two enclosures on every side. TopVia1 is 0.42 um with 0.42 um space and enclosure, and TopVia2 0.9 um with 1.06 um space and 0.5 um enclosure. A stack up to TopMetal2 must therefore be at least 2 um on each side, the TopMetal2 minimum width. The helper fails when a via does not fit, rather than drawing a plate without one.
