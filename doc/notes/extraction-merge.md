# Merged extracted netlists: fingers folded into ng

Magic writes every finger of vco_core and cap_bank as its own sg13_lv_nmos or sg13_lv_pmos instance, 266 in the core and 120 in the bank. layout/merge_extracted.py, run by `make extracted`, joins the fingers that share model, gate, bulk, length, width and channel nets (drain and source either way round) into one instance, which leaves 29 and 12. Every extracted capacitor is kept.

The first version wrote each group as the schematic does, with w summed and ng set to the number of fingers, and with the fingers' junction areas and perimeters summed. On the core bench at typical it was 4.4 to 6.3 % faster than Magic's netlist, with 4.2 to 5.2 % more swing and 16 to 21 % more Kvco, at bands 0, 8 and 15 (scripts/merged_extraction.py at typical, with that version of the merge). In single 5 ns runs at band 0 and 0.30 V, with the tail started at 0.84 V, merging only the devices gated by the tank (the pairs and the trim segments) gave 7.069 GHz, merging only the varactors 6.769 GHz and merging only the bank 6.803 GHz, against 6.740 GHz for Magic's netlist.

## Cause

The kit's parameter file sets the outer fringe capacitance of sg13_lv_nmos and sg13_lv_pmos through `cfrw = '2e-16 / ng'` (1e-16 for the PMOS), so a device folded into ng fingers keeps only a fraction of the fringe that the same fingers give as separate devices. A PMOS of 28 fingers of 4 by 0.13 um, with its gate at 0.5 V and source, drain and bulk at 1.0 V, has 105.97 fF of gate capacitance at 6.4 GHz as 28 instances or as one with m=28, and 84.29 fF as one instance with ng=28. DC figures (ids, gm, gds and the junction capacitances) agree in all three forms, so the difference shows only in a transient or AC run.

The junctions were handled correctly. The kit's subcircuit computes all four of as, ad, ps and pd from w and ng whenever as is zero, and ignores a given ad, so a finger that Magic writes with as=0 (because a neighbour took the shared diffusion) is merged with the kit's own values for that finger.

## Fix

A merged device keeps the single finger's w and ng and takes the number of fingers as m, with the mean of the fingers' junction areas and perimeters, which gives the same model to every copy. Fingers of another width or ng are not merged. On the core bench the merged netlists now agree with Magic's to within 2.4e-6 % in frequency, 1.1e-5 % in Kvco and 2.9e-5 % in swing at every corner, and a time point costs 3.7 to 6.3 times less (Extraction's effect on the oscillator, section Merged extracted netlists).

Because the schematic writes these devices with ng, its own simulation also lacks most of this fringe. The first merged version, which kept every extracted capacitor, ran at 7.167 GHz in band 0 at 0.30 V at typical, close to the schematic's 7.176 GHz in Extraction's effect on the oscillator. Much of the band shift between the schematic and the extracted layout given there therefore comes from the model's fringe term and not from the wiring. This was not investigated further.
