# Pump: static phase at the window taps

The loop may settle anywhere inside the vtune window, because LOCKWAIT accepts any vtune between the taps and the band search keeps the nearer of two codes that straddle the target. The pump bench judged its mismatch samples at one vtune a corner (the preset less 45 mV), where the pump balanced well. Held at the window's taps, the same pump drifted apart. At slow the static phase ran from +10.0 ps at the lower tap (0.3325 V) to -16.8 ps at the upper tap (0.760 V), and the ten samples read -12.5 to -21.2 ps at the upper tap (mean -17.1 ps, standard deviation 3.5 ps). Those ten samples stay inside the 30 ps row, so the row showed the fault by its nominal figure and its mean, not by a failing sample. The pump's charge slope fell from 656 to 619 uA between the taps.

## Cause

The dummy buffer did not hold the dummy node at vctrl. In the tap deck at slow the dummy sat 7.9 mV above vctrl at the lower tap and 8.6 mV below it at the upper tap. The buffer's diode-loaded stage gave a loop transconductance of about six times the input pair's gm, well under 1 mS, and the dummy branch must absorb the difference of source and sink current (1 to 2 % of 600 uA, of opposite sign at the two taps). The 6:1 output mirrors also lost their ratio as the output moved against their diodes.

Each switch-over shares charge between the steering nodes (psrc and nsrc, several hundred fF each) and vctrl in proportion to that error, about 1.3 to 1.6 ps of static phase per mV. With the buffer's output replaced, for diagnosis only, by an ideal follower, the nominal static phase at slow read +1.3 and -6.6 ps at the taps. The source's small headroom at the upper tap (psrc near 0.80 V) and the switches' channel charge set the rest.

## Fix

The buffer is now two stages. Complementary pairs (40/2 um) fold into cascoded branches with 40/3 um fold sources, and a floating source with class-AB control drives the output pair at 45 uA quiescent. The compensation caps (2 pF each) go to the cascode sources, and xcdum is 6 pF. The buffer's bias is mirrored straight off ib_cp by 0.3 um devices, and nothing of it loads nbuf or pcas. The dummy stays within 0.35 mV of vctrl from 0.3 to 0.85 V at every corner, the input-referred random offset is 0.6 to 0.8 mV sigma (20 seeds), and the buffer's loop keeps 64 to 75 deg of phase margin and at least 10.8 dB of gain margin over that range.

| Static phase at the taps (ps), low / high | typical | slow | fast |
|---|---|---|---|
| nominal, before | -0.6 / -10.9 | +10.0 / -16.8 | -1.8 / -4.4 |
| nominal, after | -4.1 / -3.7 | +1.8 / -6.2 | -4.7 / +1.4 |
| worst of ten samples, before | 6.6 / 14.6 | 14.0 / 21.2 | 7.3 / 7.6 |
| worst of ten samples, after | 9.6 / 9.8 | 7.2 / 14.2 | 9.7 / 7.0 |
| mean and standard deviation of the samples, after | -5.1, 4.1 / -4.1, 3.3 | 0.0, 4.0 / -7.7, 3.7 | -5.5, 3.8 / +1.0, 2.8 |

Nominal, the static phase at five points across the window stays between -6.2 and +2.0 ps at every corner: +1.8, -2.6, -4.0, -4.2 and -6.2 ps at slow, -4.1, -4.3, -2.8, -1.9 and -3.7 ps at typical, and -4.7, -4.1, -1.5, +2.0 and +1.4 ps at fast, from the lower to the upper tap. The taps do not bound it exactly, since inside the window it runs up to 1.8 ps beyond the two taps' values at typical.

The samples' spread did not shrink. An ideal follower gives the same values sample by sample (standard deviation 4.0 and 3.5 ps at slow), so the spread comes from the pump's own devices and the pfd, not from the buffer.

| Pump testbench, before and after | typical | slow | fast |
|---|---|---|---|
| dummy error in the pulsed run (mV, cp_tb) | -1.79, +0.10 | -5.47, -1.54 | -1.37, -0.34 |
| net charge of equal 150 ps pulses (fC, cp_tb) | -0.44, -0.88 | 7.50, 7.70 | 4.28, 3.51 |
| UP and DN mismatch at 0.3, 0.6 and 0.85 V (%, cp_tb) | 0.87, 0.08, -0.17 and 0.84, 0.05, -0.21 | 2.05, 0.07, -0.97 and 2.04, 0.06, -0.98 | 0.75, 0.02, -0.26 and 0.71, -0.02, -0.31 |
| power (uW, cp_tb) | 1234, 1284 | 1157, 1211 | 1317, 1359 |
| source and sink error at the end of the bias wait (%, cp_settle_tb) | 0.053, 0.060 and 0.049, 0.056 | 0.009, 0.081 and 0.008, 0.079 | 0.002, 0.002 and 0.001, 0.001 |

cp_tb's slow dummy error is the buffer's lag behind a vctrl that drifts 5.8 mV in 80 ns in that run, not a DC error. At fast and 125 C the settling bench reads 0.115 and 0.119 % after the change, against 0.133 and 0.143 % before, still outside the rows' 0.1 % (signoff/pending, cp-settle-fast-hot). At slow the sink comes within 0.1 % about 1 ns before the wait ends, as it did before.

## The pump bench's closed loop

The closed-loop deck held the dummy at the lock point by an .ic, because the old buffer's operating point left it near ground. With the new buffer the .ic saturated the output stage at the operating point, the dummy fell 70 mV in the first 5 ns as it recovered, and the charge that this shared into vctrl misled the pilot runs. The measured run then started up to 12 ps from its settled offset and drifted through its 24 cycles (slow sample 2 read -11.0 to -4.8 ps, and settled at +0.7 ps in a run of 120 cycles). The deck now leaves the dummy to the operating point, and the same samples' measured runs lie within about 1 ps of their 120-cycle values.

## Attempts

| Attempt | Result | Why it was left |
|---|---|---|
| the old buffer with cascoded 5:1 mirrors on a cascode bias of their own, inputs three times wider at 15 uA, 4 pF dummy | slow taps +5.6 / -8.3 ps nominal, worst sample 17.0 ps; fast_hot settling 0.149 / 0.160 % | a weaker result than the folded cascode at slow, worse settling at fast_hot, and its slow settling row passed only where the 52 um plate put the crossing |
| the same mirrors on pcas and ncas | worst sample 16.1 ps at slow | settling 0.098 / 0.111 % at typical and 0.239 / 0.155 % at slow, from the buffer's load on the pump's cascode gates |
| 1 to 2 um buffer mirrors with 20 uA tails | dummy error +3.4 / -0.8 mV at slow | unstable, phase margin -10 deg at fast |
| the 6:1 mirrors with 20 uA tails and a 9 pF dummy | +4.5 / -8.6 ps at slow | a 78 um plate passes the kit's 5625 um2 limit for one MIM device, and 108 uA more |
| the folded cascode with Miller caps on the output gates and 8 kohm nulling resistors, biased from nbuf | worst sample 12.9 ps at slow | settling 0.70 / 0.68 % at slow: the dummy rose 0.25 V while the source started ahead of the sink, and psrc held pcas back by about 20 ns |
| local bias chains, a larger fold reference, wider output devices, more class-AB current, a pull-down on the dummy gated by the kick | settling 0.18 to 0.82 % at slow | the start-up bump falls only with the logarithm of the quiescent current |
| cascode-source compensation with 1 pF caps | phase margin 29 to 52 deg, gain margin about 4 dB | a resonance near 100 MHz at the fold nodes |
| the final circuit with the old 3 pF dummy | sink settling 0.114 % at slow | outside the row |
| a lower source-mirror Vsd or a wider source cascode, with an ideal follower | upper tap -5.5 to -6.6 ps at slow against -6.0 ps | no gain, so the headroom at the upper tap is not the rest of the offset |

The figures are schematic pump and pfd with the extracted oscillator cells, from `signoff sim signoff/pll.toml pump --samples 10` at 6cc25b2 (slow, before) and on the change at 9bbfc8a (every corner, after), from the tap deck alone with signoff's seeds for the typical and fast figures before, from `python3 -m fabclk.run` on cp_tb.sp and cp_settle_tb.sp, and from runs of the pump alone for the buffer's offset and loop margins. The dummy error in the tap deck and the ideal-follower figures come from the tap deck at slow, nominal, run outside signoff on the pump of 6cc25b2 and on a copy of it whose buffer output was an ideal follower, which is not in the repository.
