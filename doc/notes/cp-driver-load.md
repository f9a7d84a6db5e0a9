# Pump driver load

The first pump drove its PMOS steering pair through P4/N6 gates and its NMOS pair through P6/N2 gates, so the dn and dnb inputs presented 2 um less gate than up and upb. Two NMOS gates with source and drain on vss evened the widths on the pfd outputs. Such a gate has its full inversion capacitance only while its input is high, so the four pfd outputs still switched into different loads.

The NMOS-pair drivers are now P6/N4, the mirror image of the PMOS-pair drivers, and the dummy gates are gone. Every pump input carries 10 um of driver gate. The stronger pull-down of the dnb driver turns the main sink switch off sooner, which also takes charge off the sink at the end of each pulse.

Net charge of the pump alone (cp_tb, 150 ps pulses from kit inverters, vctrl 0.6 V), as an equivalent offset in ps:

| Pump drivers | typical | slow | fast |
|---|---|---|---|
| P4/N6 and P6/N2 with dummy gates | -2.4 | -9.0 | +3.7 |
| P4/N6 and P6/N4 | -1.0 | -6.3 | +4.1 |

The static mismatch and the compliance did not move (0.05 % at 0.6 V, 2.0 % at 0.3 V at slow). Over 30 mismatch samples with fixed seeds (cp_mismatch_tb, MOS mismatch only), the random part of the mismatch is 2.0 % at 3 sigma over 0.3-0.85 V at typical, 1.6 % at slow and 2.5 % at fast. Added to the systematic 2.0 % at 0.3 V at slow, the worst sample there reaches 3.3 %.

With the real pfd in front, the pump's share is small next to the part that changes with the corner. The pump bench's open-loop zero-charge skew (pfd, pump and bias at the oscillator's lock vctrl) moved from -7.1, -15.5 and +1.7 ps to -6.2, -14.3 and +1.6 ps at typical, slow and fast. The remaining offset and its spread are recorded in pfd-static-offset.md.

The cp_tb figures come from `python3 -m fabclk.run benches/blocks/cp_tb.sp --corner C`, the mismatch figures from `python3 -m fabclk.run benches/blocks/cp_mismatch_tb.sp --mismatch --corner C`, and the open-loop figures from `python3 -m fabclk.pump --open-loop --corner C`. Every figure is schematic.
