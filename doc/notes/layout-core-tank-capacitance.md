# vco_core: tank wiring capacitance and its balance

The first clean drawing (commit 1170716) led every bus of the pairs and the trim segments to a spine under its rail, a stack of plates on Metal2 to TopMetal1 as wide as the rail (8 um) and as long as the device rows, and it ran the sources of the trim segments to the right only, where their switches sit. The extraction gave 121 fF on tankp and 142 fF on tankn. The 21 fF difference came from the trim sources (s0 to s4), which crossed under the tankn spine and ran beside the gate straps of one row of each segment. An unbalanced tank shifts the common mode that the symmetry trim nulls, and every femtofarad on a tank node lowers the band.

## Fix

The spines were replaced by one 2.2 um stack for each group of bus ends, placed just inside the rail (x = 9.1 um from the axis), so the tank has no Metal2 to Metal5 plates over the rows and its Metal1 runs are 4 to 6 um long. The trim sources now run to both sides and end in a bar on each side, so each source bus lies beside the gate strap of one row on each side. The main NMOS pair and the PMOS pair are split into halves placed A B B A, and the trim segments alternate their row order from one segment to the next.

| Extracted capacitance (fF) | first drawing | stacks and symmetric sources |
|---|---|---|
| tankp, total | 121.1 | 112.0 |
| tankn, total | 142.2 | 111.7 |
| tankp and tankn to vss and substrate | 74.0, 80.3 | 54.4, 57.0 |
| tankp and tankn to tail | 27.5, 27.3 | 27.5, 28.0 |
| tankp to tankn | 7.1 | 6.5 |

The dummy rows added later at both ends of the two pairs (commit a7accef) raise each tank node by about 2.6 fF, to 114.6 fF on tankp and 114.5 fF on tankn, of which 55.5 and 57.9 fF go to vss and the substrate.

The figures come from `signoff extract signoff/vco.toml vco_core` (Magic, capacitance only) on the extracted layout, summing every capacitor of build/extracted/vco_core.spice that touches the net. The second column is from commit 82b05d6. The 28 fF to tail is expected to lie mostly between the drain and source strips of the PMOS pair, which any drawing of these devices keeps, but the extraction does not separate it from the wiring. The schematic's wire load in blocks/vco.sp (8 fF on each tank node) is well below these figures, so the core bench must be run on the extracted core before the band coverage is relied on.
