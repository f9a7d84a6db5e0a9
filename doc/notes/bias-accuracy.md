# bias accuracy over corners

The amplifier tail first came from the beta multiplier. Its current moves by about 2:1 over temperature while the core current stays put, so the load current density drifted away from xmpa and xmpb and the amplifier needed an input offset to hold the output. The offset ran from +1.1 mV (slow, -40 C) to -3.3 mV (fast, 125 C, 1.14 V) against a 55 to 75 mV PTAT voltage, and icp_r_v rose by 2.1 % at the hot end. The tail now mirrors the bandgap output (xmntail on sink_gate), the loads have the current density of the core devices, and the offset stays between -0.25 and -0.04 mV at the five corners.

With plain NMOS sinks, ib_cp rose by 2.2 % between 1.14 and 1.26 V, because the sink drain follows vdd through the receiving diode while the reference diode sits at one Vgs. The sinks are now cascoded from a self-biased rppd (xrcascode, 0.16 V), and the same supply step now moves ib_cp by less than 0.01 %.

The first cascode (5/1 um devices, 0.2 V across the resistor) lost 1 % of its current below 0.38 V at 125 C, and the bench load holds ib_vco at 0.40 V at slow. Wider cascode devices (10/1 um) and a 50 um resistor bring that knee to 0.34 V at slow and 0.35 V at fast with 125 C and 1.14 V.

The figures here are schematic, from runs of benches/blocks/bias_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
