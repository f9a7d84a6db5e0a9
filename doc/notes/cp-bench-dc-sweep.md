# Floating nodes in the pump bench

The pump bench sweeps vctrl on static pump copies while the transient copy and the filter sit in the same deck. In the sweep the filter's vctrl and vtune have no DC path, and at some corners ngspice reported a singular matrix during gmin stepping, which the runner treats as a failure. The bench sets rshunt to 1 Tohm, which draws under 1 pA and leaves every printed figure unchanged.

The figures here are schematic, from runs of benches/blocks/cp_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
