# Loop bench: settling time against CI time

With the reference leading by 100 ps, the loop undershoots by about a third of the step, as a type-2 loop with 64 degrees of margin does, and the undershoot adds to the static offset, which is negative at every corner. The tail then decays with the zero's time constant of about 200-300 ns. Runs of the whole transistor deck with that sign and 450 ns after the hold opened (`python3 -m fabclk.loop --corner C --settle-ns 450 --step-ps 100`) gave 22.9 ps at typical, 15.2 ps at fast and 36.5 ps at slow over the last 20 reference cycles, and 25.2 ps at typical after 400 ns.

That run costs about 165,000 time steps a corner. The stock ngspice that CI runs took 28 to 46 ms a step on this deck with two or three runs side by side, so a corner would need 80 to 125 minutes, past what CI allows.

The bench therefore starts with the feedback edge 100 ps ahead of the reference, so that the overshoot moves away from the static offset instead of adding to it, and runs 230 ns after the hold opens. The other sign stays an open item in signoff/pending until the run is cheap enough to hold it in CI.

With KLU the settling run costs about 11 ms a step, so the bench has gone back to the reference-leading step and 300 ns after release (loop-settling-tail.md).

Every run named here simulates the schematic.
