# vco_core: PMOS pair sized from DC tables

The PMOS pair was first sized from the gm/ID tables for equal Vgs at 0.75 mA a device (174 um at 0.13 um). While oscillating, the tank common mode then sat 31 mV above half the tail node at code 16. The large swing shifts the mean gate-source voltages away from their DC values, and the shift differs between the NMOS and PMOS pairs. The pair width is therefore set by transient runs of the free-running oscillator at the preset code and band, not by the DC operating point. At the DC operating point the two pairs are not balanced (Vsg about 0.55 V against Vgs about 0.47 V), and this is expected.

The balance also moves with the band, from +0.2 mV at band 0 to -0.6 mV at band 15 at typical, because the swing falls as the bank capacitance rises. The trim search runs at the preset band before the band search, so part of this difference remains after the band search.

The figures here are schematic, from runs of benches/blocks/vco_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
