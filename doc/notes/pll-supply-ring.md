# pll: supply ring and deterministic jitter

The first pll level put every block on one vdd with about 55 pF of undamped decoupling behind the 0.5 nH lead. With vss given the same 0.3 ohm and 0.5 nH as vdd, a 22 ns free run of the whole deck at typical (hold closed, pump off, 200 steps a cycle, KLU) gave the figures below over 12-22 ns.

| Figure | First pll level |
|---|---|
| vdd minus vss, peak to peak | 9.5 mV |
| largest lines of vdd minus vss | 0.5 to 0.8 GHz, 3.1 mV at 0.6 GHz |
| tank edges against a straight fit | 0.15 ps peak to peak |
| clk3g2_a edges against a straight fit | 2.1 ps peak to peak |
| clk1g6 edges against a straight fit | 3.7 ps peak to peak |
| consecutive clk1g6 periods | 621 to 627 ps |
| tank-to-clk1g6 delay against the supply, in the run | -0.52 ps/mV |

The ring came from the 100 and 200 MHz switching (div16, the tap and logic-clock flops, pfd, pump, lock sense and comparators) exciting the resonance of the decoupling with the leads. The tank hardly moved, but the CML divider, the converter and the output buffer follow their supply. Their delay moves by -0.659 ps/mV for a slow supply step at typical (benches/blocks/clock_path_tb.sp), so the ring alone failed the 1 ps row.

The pll level now has two supply domains, each with its own supply and ground pins. The quiet domain holds the oscillator, the bias, the filter, the CML divider, the converter, the output buffer and the kit buffers that drive band, trim, en and hold. All of its currents repeat with clk1g6 once the loop is locked, so whatever ripple they leave is the same on every clk1g6 edge. Everything that switches at 100 or 200 MHz stays on vdd and vss. The filter returns to the quiet ground, so ground bounce of the switching domain does not reach the varactor. Each domain has two decoupling cells of 15 pF behind about 10 ohm (blocks/decoupling.sp), which together sit near the 5.8 ohm characteristic impedance of 30 pF against the domain's two leads. The impedance peak of each domain falls from about 31 ohm to about 9 ohm.

The same free run of the new pll level (`python3 -m scripts.supply_ring --corner typical`) gave the figures below.

| Figure | Two domains |
|---|---|
| quiet supply, peak to peak | 6.4 mV, in lines at 1.6 GHz and its harmonics (largest 1.2 mV at 11.2 GHz) |
| switching supply, peak to peak | 9.5 mV, largest line 1.1 mV at 0.6 GHz |
| tank edges against a straight fit | 0.13 ps peak to peak |
| clk1g6 edges against a straight fit | 0.12 ps peak to peak |
| consecutive clk1g6 periods | within 0.07 ps of each other |
| power, switching and quiet domains | 1.12 mW and 6.16 mW |

The switching supply keeps its peak to peak, which the charge of each 100 and 200 MHz event sets, but its ring near 0.6 GHz is a third of what it was. The quiet ripple sits at harmonics of 1.6 GHz and moves every clk1g6 edge alike. The lockstep bench therefore judges the quiet supply averaged over each clk1g6 period (row quiet_supply_ripple).

The first pll level's figures come from the loop bench's deck of that level with a lead added on vss. The later figures come from the free run named above and from benches/blocks/clock_path_tb.sp run with `python3 -m fabclk.run`. Every run named here simulates the schematic.
