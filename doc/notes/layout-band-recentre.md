# Oscillator bands after extraction: the bank re-centred

On the first extraction of the drawn core and bank, every band fell by 250 to 470 MHz against the schematic, and the core bench's cover margin went from +78 MHz (fast, schematic) to -193 MHz (slow). The top band at slow reached only 6.357 GHz against the 6.55 GHz that row band_cover_high needs, and at the pll level the bands and model benches found no band that reached 6.4 GHz in the window.

## Cause

The schematic carried 8 fF of estimated wire load on each tank node, and the bank's fixed capacitor (88 fF across the tank) had been sized with only a 2 % allowance for extraction. The drawn core adds about 115 fF to each tank node and the bank about 13 fF. Of the core's share, 55 fF lies between the tank buses and vss or the substrate and 28 fF between the drain and source strips of the PMOS pair, which any fingered drawing of these devices keeps (note "vco_core: tank wiring capacitance and its balance"). The MIM plates' own capacitance to the substrate is left to extraction by the kit's model, so the schematic had none of it.

## Fix

The fixed capacitor was cut from 7.63 um to 5 um on a side (88 to 38 fF across the tank), in blocks/cap_bank.sp and in the layout script together, and the tank wire load of blocks/vco.sp fell from 8 to 4 fF because the core and bank now abut and the coil lands on the core's pads. The first trial at 5.8 um (52 fF) balanced the two ends of the cover (margins of 116, 84 and 92 MHz at typical, slow and fast) but left 6.4 GHz in band 6 at typical, so the preset band 8 of the logic and the benches no longer held the lock point. At 5 um band 8 holds 6.4 GHz inside the window at typical again, and the lower end of the cover at fast keeps the least margin.

The figures come from scripts/extraction_effect.py (`make extraction-effect`) on the extracted core and bank; doc/extraction.md holds the run of the final layout.
