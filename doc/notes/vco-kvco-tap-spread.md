# vco_core: gain spread between the vtune taps over the corners

Row kvco_tap_spread (at most 15 %) compares the oscillator gain at each window tap with its mid-window value, in the band that holds 6.4 GHz. On the extracted core and bank it reads 7.8 % at typical, 15.3 % at slow and 16.4 % at fast, and both misses come from the lower tap. At slow (band 6, trim code 24) the lower tap gives 146.8 MHz/V against 173.3 MHz/V at mid-window, and at fast (band 8, trim code 17) 179.3 against 154.0 MHz/V. Section a has its gates at vss and peaks about 0.38 V above them. The peak moves with the PMOS threshold while the taps move with the supply (note "vco_core: oscillator gain across the vtune window"), so at fast the lower tap sits on the peak and at slow on its lower flank. These figures are the design before the attempts below (attempt 0); attempt 4 meets the row at every corner and is now the design.

## Attempts

| Attempt | Change | slow | fast | Result |
|---|---|---|---|---|
| 0 | section a at vss, section b at 0.4965 vdd from a plain rppd divider (committed design) | 15.30 % | 16.42 % | unmet at slow and fast |
| 1 | section a's gates on vbias_a from a PMOS diode (W/L 1/2 um) below vbias_b, 40 kohm rppd to vss, 0.6 pF cap_cmim | 21.64 % | 9.57 % | unmet at slow |
| 2 | 38 um for section a and 28 um for section b, biases as committed | not finished | not finished | not judged |
| 3 | section b's lower divider leg replaced by a PMOS diode (W/L 10/0.26 um, two fingers) over 2.1 kohm rppd (8 um), upper leg 60 um long | 10.97 %, window overlap 28.71 % | 12.67 %, window overlap 55.85 % | spread met at slow and fast; band_overlap_window missed at slow (28.71 % against 30 %); typical not run |
| 4 | as attempt 3 with a wider diode (W/L 20/0.26 um, four fingers), lower leg 13.5 um, upper leg 63 um | 13.70 %, window overlap 31.06 % | 10.93 %, window overlap 56.15 % | met every row at slow, typical (6.79 %, window overlap 44.35 %) and fast; committed as the design |

Attempt 1 puts vbias_a at 32, 40 and 58 mV at slow, typical and fast. The fast corner gains, because its lower tap leaves section a's peak (175.0 against 181.9 MHz/V, and the upper tap now sets the spread). The slow corner loses more, because its lower tap is already on the flank and falls further down it (144.2 against 184.1 MHz/V). A PMOS diode at a microampere has a larger |Vgs| at fast (cold) than at slow (hot), the opposite of the varactor's threshold in strong inversion. The bias therefore rises at fast only by about the level it adds at slow, and slow would need a gate bias below vss, which the core does not have. The attempt was drawn right of the varactor column and passed DRC. Its LVS found the diode's gate bar not tied to its drain, and the drawing was corrected but not checked again.

Attempt 2 moves 4 um of gate width from section b to section a. It was run on the extracted netlist with the varactor fingers widened and narrowed by hand, and neither corner finished. The earlier splits (note "vco_core: oscillator gain across the vtune window") moved the slow and fast spreads in opposite directions, because a wider section a raises the lower tap at both corners.

Attempt 3 leaves section a alone and makes section b's bias move less with the supply. With the diode in the lower leg, vbias_b follows |Vgs| plus about a fifth of the supply, and reads 0.589, 0.612 and 0.610 V at slow, typical and fast, against 0.566, 0.596 and 0.626 V from the divider. The leg draws 32 to 47 uA, and vbias_b sees 4.2 kohm at slow and 2.9 kohm at fast, below the 6 kohm of the divider. From the schematic sensitivities of section b's bias (note "vco_core: oscillator gain across the vtune window"), the 23 mV rise at slow and the 16 mV fall at fast should bring slow to about 11 % and fast to about 10 %, with typical moved by 16 mV. Section b carries about half of the gain at the lock point, so the 6.4 GHz point should move by about 12 mV of vtune, and the loop's preset bands and vtune values would not need to move. These were estimates; the runs below give the figures. The drawing puts the diode and its well tie right of the old divider, shortens the lower rppd to 8 um, lengthens the upper to 60 um and moves the vbias_b capacitor up with the divider's midpoint. It passed DRC and LVS on both cells, and was committed drawn on branch kvco before any bench run had finished.

Attempt 3 was then run through the whole bands bench on its extracted layout at slow and fast (typical was not run). It met the spread at both: 10.97 % at slow (143.6, 161.3 and 155.1 MHz/V at the lower tap, mid-window and upper tap) and 12.67 % at fast (179.8, 159.6 and 161.0 MHz/V). It missed band_overlap_window at slow, 28.71 % against at least 30 % (the committed design read 32.24 %); at fast the window overlap was 55.85 %. The least window overlap at slow is between bands 7 and 8, where the bank's code rolls over and the step between the bands is the largest (44.7 MHz at the lower tap, the same in both designs); the next least pairs are 3 and 4 and 11 and 12. The window overlap of a pair is one less the step over the upper band's span inside the window, so it fell because band 7's span fell from 65.9 to 62.7 MHz, and the loss is at the upper tap end: band 7 reads 6.3999 and 6.3307 GHz at the taps in the committed design and 6.3993 and 6.3335 GHz in attempt 3. Section b's gates 23 mV higher move its capacitance rise up in vtune, so less of it is reached at the upper tap, and at slow the mid-window gain (the flank of section b) fell more than the gains at the taps. Per mV of section b's bias at slow, the spread fell by about 0.19 % and band 7's span by about 0.14 MHz, which puts the least window overlap at 30 % at about 15 mV, and the spread at 15 % at about 2 mV. At fast, 16 mV lower raised the mid-window gain by about 5.6 MHz/V and left the lower tap where it was.

Attempt 4 aims between attempt 0 and attempt 3: section b's bias about 7 mV up at slow, where the two rows' margins come out about even on those slopes, and down at fast by as much as the diode family allows. A longer lower leg makes vbias_b follow more of the supply, so keeping the level near the divider's at slow takes a longer upper leg, and a wider diode brings the leg back to a similar impedance. Operating points of the bias leg alone on the kit models (ngspice .op, schematic devices) over upper legs 60 to 160 um, lower legs 8 to 48 um and diodes of 2 to 20 um: the attempt-3 leg gives 0.589, 0.612 and 0.610 V at slow, typical and fast, the divider 0.566, 0.596 and 0.626 V. The 10/0.26 diode reaches +7 mV at slow and -16 mV at fast only with an upper leg of about 115 um and 9 kohm at vbias_b. The 20/0.26 diode in four fingers, 63 um above and 13.5 um below it, gives 0.5735, 0.6032 and 0.6081 V (+7.5, +7.3 and -17.6 mV against the divider), 31, 37 and 45 uA, and 4.8 kohm at vbias_b at slow and 3.5 kohm at fast, below the divider's 6.7 and 5.3 kohm. The slopes above put slow at about 13.9 % with a window overlap of about 31.1 %, and fast at about 12.3 %. Only the constants BIAS_B_UPPER, BIAS_B_LOWER and BIAS_B_DIODE in layout/vco.py and the three devices in blocks/vco_core.sp changed; the drawing places the wider diode at the same spot. `make layout` and `signoff run signoff/vco.toml --only drc,lvs -j 3 --out build/signoff/vco_a4_drclvs` passed DRC and LVS on both cells, and the extraction holds the diode as four 5 um fingers over 13.5 um and under 63 um of rppd.

On the bands bench, on its extracted core and bank, attempt 4 met every row at slow and fast. At slow: kvco_tap_spread 13.70 % (145.7, 168.8 and 160.3 MHz/V at the lower tap, mid-window and upper tap), band_overlap_window 31.06 % (bands 7 and 8 again, band 7's span 64.8 MHz), band_overlap 48.5 %, band_cover_low 6.042 GHz, band_cover_high 6.680 GHz, vtune_ripple_2f 2.34 mV. At fast: kvco_tap_spread 10.93 % (180.1, 162.3 and 161.8 MHz/V), band_overlap_window 56.15 %, band_overlap 64.2 %, band_cover_low 6.179 GHz, band_cover_high 6.694 GHz, vtune_ripple_2f 2.44 mV. With both corners met, typical was run too and met every row: kvco_tap_spread 6.79 % (164.4, 167.3 and 155.9 MHz/V; 7.75 % committed), band_overlap_window 44.35 % (45.29 % committed), band_overlap 56.1 %, band_cover_low 6.127 GHz, band_cover_high 6.707 GHz, vtune_ripple_2f 2.23 mV. The 6.4 GHz point stays in the same band at the bench's trim code: band 6 at 0.545 V at slow (0.542 V committed, trim code 24) and band 8 at 0.604 V at fast (0.611 V, trim code 17), and band 7 at 0.679 V at typical (0.675 V, trim code 17), and the cover at the preset trim code 16 moves by under 2 MHz (6.050 to 6.687 GHz at slow, 6.130 to 6.710 GHz at typical, 6.183 to 6.698 GHz at fast), so the loop's presets (fabclk/loop.py PRESETS, characterise PRESET_BAND) need not move for this change.

## Runs

Attempts 0 to 2 were run as the gain points of the bands bench alone. The trim code and start voltages came from the bench's own search (bands.trim_search) on the committed core, and the six points 25 mV either side of each tap and of mid-window were run in bands 6 and 8 with the bench's gain run, on the netlist that `signoff extract signoff/vco.toml vco_core` wrote for the committed layout, with the change of attempts 1 and 2 made by hand in it. At fast these points give the bench's 16.42 %, and at slow the clean-clone CI run (`bash .ci/run`) of the bands bench gives 15.30 %. Attempt 3 was extracted from its own drawing and started as the whole bands bench at slow, typical and fast (`python3 -m fabclk.bands` with the header and cells that signoff gives a command bench), but a CI run on the same machine left each niced run about 1.4 % of a core, and the runs were stopped. Its bias voltages and currents are operating points of the schematic at each corner. DRC and LVS of attempt 3 are `signoff run signoff/vco.toml --only drc` and `--only lvs`. Attempt 3 was run again today as `signoff sim build/patient.toml bands --corner slow --out build/signoff/bands_a3_slow` (and `--corner fast`, `bands_a3_fast`) in the attempt-3 worktree, with the logs in build/bands_a3_slow.log and build/bands_a3_fast.log. Attempt 4 was run the same way on branch kvco-a4, slow and fast side by side: `nice -n 19 signoff sim build/patient.toml bands --corner slow --out build/signoff/bands_a4_slow`, and `--corner fast` into build/signoff/bands_a4_fast, then typical into build/signoff/bands_a4_typical once both had met, with the logs in build/bands_a4_<corner>.log. The bias-leg operating points came from small ngspice decks on fabclk.spice.header (build/explore/dcb5.py to dcb8.py and op4.py in that worktree, not committed). Each run took 17 to 19 minutes of one core (the bench's cpu_s), and about 20 minutes of wall time once the machine was free.
