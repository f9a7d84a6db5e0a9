# Comparator bench time step

The comparator bench stopped with a time step too small at the supply node between the 0.3 ohm and the 0.5 nH, always about 250 ps after a strobe edge, at the fast corner and in three of ten mismatch samples at typical. A 150 fF cap_cmim inside the comparator, a damping rppd in series with the bench decap and 5 fF of wire on the supply node did not cure it. Limiting the transient step to 20 ps did, and every corner and sample now completes. The run takes about 100 s of CPU instead of 60 s.

The figures here are schematic, from runs of benches/blocks/comparator_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
