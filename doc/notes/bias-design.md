# bias design

The bias block holds two references. A beta multiplier (constant gm) with a 1 um rppd resistor sources the currents of the CML divider and the comparators. A current-mode bandgap of the Banba kind sets the pump and oscillator tail currents. Its resistors are rppd strips 1 um wide, the width of the loop filter resistor R1, so every output of that side scales as the bandgap voltage over one rppd strip. The sheet resistance and its temperature coefficient then cancel in Icp times R1.

The bandgap core places one npn13G2 against eight in parallel, with 53.5 um of rppd carrying the PTAT current and two 326.5 um strips carrying the VBE current. An NMOS-input amplifier with a 0.5 pF dominant pole drives the core PMOS pair. Its tail mirrors the bandgap output, so its loads run at the current density of the core devices. The core output is copied into a self-biased NMOS cascode mirror that sinks ib_cp and ib_vco. The lengths were set at typical for ib_cp = 25.0 uA and for the smallest spread of icp_r_v between -40 and 125 C.

Each reference has its own start-up. The beta multiplier is kicked from pbias into nbias until nbias carries current. The bandgap is kicked by pulling the amplifier output low until a copy of the unit diode carries a tenth of its nominal current, because the core also balances with both diodes off. The block needs the kit standard-cell library in the including deck (sg13g2_buf_1 and sg13g2_inv_1 buffer en).

## Ports

| port | direction | typical | notes |
|---|---|---|---|
| vdd, vss | supply | 203 uA | 0.6 pF cap_cmim decoupling inside |
| en | input | | high enables, through sg13g2_buf_1 |
| ib_vco | sink | 100 uA | from the diode-connected PMOS in vco_core, within 1 % down to 0.35 V at every corner |
| ib_cp | sink | 25 uA | from the diode-connected PMOS in cp, same compliance |
| ib_cml | source | 100 uA | into the diode-connected NMOS in div_cml2, set at 0.45 V and about 1 % lower for every 0.13 V above it |
| ib_cmp | source | 30 uA | into the net shared by the three comparators, same output resistance |

With en low every output carries less than 10 nA at typical (0.1 uA at slow and 0.7 uA of junction and channel leakage at fast with 125 C). After en rises, every output reaches 90 % of its final value within 215 ns at every corner.

## Results

Schematic figures from the bias testbench, in which each output drives the mirror input of its receiver and icp_r_v is 8 times ib_cp times a 48.4 um rppd strip (12.5 kohm at typical).

| run | ib_vco (uA) | ib_cp (uA) | ib_cml (uA) | ib_cmp (uA) | icp_r_v (V) | from typical | vdd current (uA) |
|---|---|---|---|---|---|---|---|
| typical | 99.84 | 24.99 | 100.0 | 30.20 | 2.500 | | 203 |
| slow | 88.51 | 22.19 | 114.8 | 34.77 | 2.489 | -0.46 % | 221 |
| fast | 112.6 | 28.18 | 95.9 | 28.93 | 2.516 | +0.62 % | 203 |
| slow models, -40 C, 1.14 V | 92.41 | 23.13 | 63.3 | 19.10 | 2.521 | +0.82 % | 143 |
| fast models, 125 C, 1.14 V | 108.3 | 27.12 | 159.2 | 48.23 | 2.492 | -0.34 % | 298 |
| slow MOS, bcs passives and HBT, 125 C, 1.14 V | 106.3 | 26.72 | 148.4 | 45.06 | 2.455 | -1.83 % | 281 |
| fast MOS, wcs passives and HBT, -40 C, 1.26 V | 93.0 | 23.27 | 74.4 | 22.43 | 2.536 | +1.44 % | 160 |

Power at typical is 244 uW from the bias supply, or 394 uW when the 125 uA that the sinks draw through the receivers is counted. The outputs follow a 1 us supply ramp and reach 90 % of their final values by 0.89 us at every corner. A second instance on a 10 us ramp settles to the same currents, which is the case that a start-up watching only the output current fails.

The beta multiplier holds gm, not current, so ib_cml and ib_cmp move from -37 % (slow models, -40 C) to +59 % (fast models, 125 C, 1.14 V). The receivers of those currents must be checked over that range.
