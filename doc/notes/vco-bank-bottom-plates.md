# cap_bank: floating bottom plates of the off bits

When a bank bit is off, its series switch and both pull-downs are off, and its bottom plates (b0p, b0n and the others) had no DC path. The tank swing reaches them through the unit capacitor. On each negative excursion the switch junctions and the pull-down channels conduct a little, so the plates charge upwards over hundreds of nanoseconds, the junction capacitance of the switches falls, and the oscillator speeds up. In the whole-deck settling run at slow the free-running frequency crept by about 100 ppm over 300 ns, and row lock_drift failed (doc/notes/loop-settling-tail.md).

## Fix

Every bottom plate now has an rhigh resistor of 0.5 by 13.4 um to vss (43.7 kohm at typical, 43.4 kohm at slow, 38.2 kohm at fast). The resistor is shorted by the pull-down while the bit is on, so the bank with every bit on is unchanged. With the bit off it holds the plates within about 20 mV of vss, and the plates settle within tens of nanoseconds instead of drifting through the whole run.

The resistor costs Q only while its bit is off. It lowers the Q of the bank with every bit off from about 1,950 to 345-385, which adds a differential parallel resistance of about 66 kohm across a tank whose coil alone gives about 440 ohm. The bench figure q_bit_N divides the change in susceptance by the change in conductance between bit N on and every bit off. The off conductance now grows, so that figure reads higher (up to 263 for bit 0 at fast) without any change in the switch, and the Q of the bank with every bit on is the better guide to the on-state loss.

| Bank at 6.4 GHz | typical | slow | fast |
|---|---|---|---|
| Q with every bit off, before | 1,981 | 1,972 | 1,923 |
| Q with every bit off, with rhigh | 384 | 385 | 345 |
| Q with every bit on, before and with rhigh | 102.1 | 68.4 | 133.1 |
| capacitance with every bit off, before and with rhigh (fF, differential) | 179.1, 179.6 | 192.8, 193.3 | 166.1, 166.5 |

## Creep

The oscillator was run free for 300 ns at slow in band 8 (bits 0 to 2 off), trim code 16 and vtune 0.62 V, with the bank of the previous revision and with the mended bank, and in band 7 with the mended bank. The frequency is read in 10 ns windows.

| Free run at slow | band 8, no DC path | band 8, rhigh to vss | band 7, rhigh to vss |
|---|---|---|---|
| frequency, window centred on 35 ns (GHz) | 6.341546 | 6.340162 | 6.411821 |
| frequency, window centred on 95 ns (GHz) | 6.342904 | 6.340483 | 6.412009 |
| frequency, window centred on 285 ns (GHz) | 6.344203 | 6.340493 | 6.412012 |
| change from 35 to 285 ns (ppm) | +419 | +52 | +30 |
| change from 95 to 285 ns (ppm) | +205 | +1.6 | +0.5 |
| off bottom plates, near 30 ns (mV) | 12.7 to 22.3 | 1.4 to 9.6 | 14.7 to 14.9 |
| off bottom plates, near 285 ns (mV) | 74.4 to 88.0 | 0.8 to 10.7 | 16.9 to 18.2 |

Band 7 (vtune 0.51 V) has only bit 3 off, the largest unit, whose plates settle more slowly and about 18 mV above vss. With the resistors the frequency is flat within 2 ppm after 85 ns in both bands. The 52 ppm that remain in band 8 between 35 and 85 ns do not come from the bank, whose plates move by less than 1.2 mV after 30 ns. That early settling was not traced further, and it still reaches into the first 50 ns after the loop's release.

The bank figures come from benches/blocks/vco_bank_tb.sp run with `python3 -m fabclk.run`, the creep from `python3 -m scripts.bank_creep --corner slow --band 8 --vtune 0.62` (with `--bank` naming the previous netlist for the first column), all schematic. The settling run at slow has not been repeated with the mended bank.
