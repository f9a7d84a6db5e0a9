# vco_core: gain spread between the vtune taps over the corners

Row kvco_tap_spread (at most 15 %) compares the oscillator gain at each window tap with its mid-window value, in the band that holds 6.4 GHz. On the extracted core and bank it reads 7.8 % at typical, 15.3 % at slow and 16.4 % at fast, and both misses come from the lower tap. At slow (band 6, trim code 24) the lower tap gives 146.8 MHz/V against 173.3 MHz/V at mid-window, and at fast (band 8, trim code 17) 179.3 against 154.0 MHz/V. Section a has its gates at vss and peaks about 0.38 V above them. The peak moves with the PMOS threshold while the taps move with the supply (note "vco_core: oscillator gain across the vtune window"), so at fast the lower tap sits on the peak and at slow on its lower flank.

## Attempts

| Attempt | Change | slow | fast | Result |
|---|---|---|---|---|
| 0 | section a at vss, section b at 0.4965 vdd from a plain rppd divider (committed design) | 15.30 % | 16.42 % | unmet at slow and fast |
| 1 | section a's gates on vbias_a from a PMOS diode (W/L 1/2 um) below vbias_b, 40 kohm rppd to vss, 0.6 pF cap_cmim | 21.64 % | 9.57 % | unmet at slow |
| 2 | 38 um for section a and 28 um for section b, biases as committed | not finished | not finished | not judged |
| 3 | section b's lower divider leg replaced by a PMOS diode (W/L 10/0.26 um, two fingers) over 2.1 kohm rppd, upper leg 60 um long | not finished | not finished | not judged |

Attempt 1 puts vbias_a at 32, 40 and 58 mV at slow, typical and fast. The fast corner gains, because its lower tap leaves section a's peak (175.0 against 181.9 MHz/V, and the upper tap now sets the spread). The slow corner loses more, because its lower tap is already on the flank and falls further down it (144.2 against 184.1 MHz/V). A PMOS diode at a microampere has a larger |Vgs| at fast (cold) than at slow (hot), the opposite of the varactor's threshold in strong inversion. The bias therefore rises at fast only by about the level it adds at slow, and slow would need a gate bias below vss, which the core does not have. The attempt was drawn right of the varactor column and passed DRC. Its LVS found the diode's gate bar not tied to its drain, and the drawing was corrected but not checked again.

Attempt 2 moves 4 um of gate width from section b to section a. It was run on the extracted netlist with the varactor fingers widened and narrowed by hand, and neither corner finished. The earlier splits (note "vco_core: oscillator gain across the vtune window") moved the slow and fast spreads in opposite directions, because a wider section a raises the lower tap at both corners.

Attempt 3 leaves section a alone and makes section b's bias move less with the supply. With the diode in the lower leg, vbias_b follows |Vgs| plus about a fifth of the supply, and reads 0.589, 0.612 and 0.610 V at slow, typical and fast, against 0.566, 0.596 and 0.626 V from the divider. The leg draws 32 to 47 uA, and vbias_b sees 4.2 kohm at slow and 2.9 kohm at fast, below the 6 kohm of the divider. From the schematic sensitivities of section b's bias (note "vco_core: oscillator gain across the vtune window"), the 23 mV rise at slow and the 16 mV fall at fast should bring slow to about 11 % and fast to about 10 %, with typical moved by 16 mV. Section b carries about half of the gain at the lock point, so the 6.4 GHz point should move by about 12 mV of vtune, and the loop's preset bands and vtune values would not need to move. These are estimates, and no run of the attempt finished. The drawing puts the diode and its well tie right of the old divider, shortens the lower rppd to 8 um, lengthens the upper to 60 um and moves the vbias_b capacitor up with the divider's midpoint. It passed DRC and LVS on both cells. The committed design stays as it was until the bands bench confirms the attempt at every corner.

## Runs

Attempts 0 to 2 were run as the gain points of the bands bench alone. The trim code and start voltages came from the bench's own search (bands.trim_search) on the committed core, and the six points 25 mV either side of each tap and of mid-window were run in bands 6 and 8 with the bench's gain run, on the netlist that `signoff extract signoff/vco.toml vco_core` wrote for the committed layout, with the change of attempts 1 and 2 made by hand in it. At fast these points give the bench's 16.42 %, and at slow the clean-clone CI run (`bash .ci/run`) of the bands bench gives 15.30 %. Attempt 3 was extracted from its own drawing and started as the whole bands bench at slow, typical and fast (`python3 -m fabclk.bands` with the header and cells that signoff gives a command bench), but a CI run on the same machine left each niced run about 1.4 % of a core, and the runs were stopped. Its bias voltages and currents are operating points of the schematic at each corner. DRC and LVS of attempt 3 are `signoff run signoff/vco.toml --only drc` and `--only lvs`.
