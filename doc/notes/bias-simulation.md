# bias simulation

The bench starts its transient with uic. The operating point at t = 0, with the supply at 0 V, reported a singular matrix at fast and 125 C, and the runner treats that warning as fatal. The supply ramp starts from zero in any case, so no operating point is needed.

After the enable edges, the 0.5 nH supply inductor rang against the decoupling at several GHz. Trapezoidal integration at 2 ns steps cannot resolve that, and the currents alternated by 1.3 uA from one step to the next for microseconds. The bench sets xmu = 0.49, which damps the ringing and leaves the averaged figures unchanged.

With a 10 ns maximum step, the enable edge at 125 C stopped the run with a time step too small in the npn13G2 self-heating node. A 5 ns or finer step runs at every corner. Any deck that toggles en while the bias is included should keep its maximum step at 5 ns or below.

The 84 kohm legs were first drawn as four 81.5 um rppd segments. At slow models with -40 C and at fast models with 125 C and 1.14 V, the first operating-point iteration reported a singular matrix at an internal node of a segment, and only gmin stepping solved it. One 326.5 um resistor per leg converges directly at all three model corners, three temperatures and both supply ends.

The figures here are schematic, from runs of benches/blocks/bias_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
