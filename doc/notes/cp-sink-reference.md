# Sink reference at fast and hot

At the fast process with 1.14 V and 125 C, the down current came out 3 % above the up current. The long NMOS mirror (l 3 um, gm/id 14) had a gate voltage of only 0.22 V there, and in the wide-swing reference that voltage is all the reference cascode and mirror share, so the cascode fell into triode and starved the reference mirror's drain. The mirror now runs at gm/id 11 (w/l 5.3 instead of 11) to raise its gate voltage, and the sink cascodes are twice as wide to keep the bottom of the compliance range at slow. The mismatch at 0.6 V is now -0.9 % at that crossing.

The figures here are schematic, from runs of benches/blocks/cp_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
