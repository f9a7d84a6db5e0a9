# lpf: second-harmonic ripple on vtune

The varactors' wells sit on vtune, and their second-harmonic current returned only through C3 (about 0.2 pF behind R3). In the first filter that left about 46 mV peak to peak at 12.8 GHz on vtune in the whole deck, against 2.7 mV on vctrl. The first oscillator runs through the real filter showed 31 mV at vtune 0.6 V and 56 mV at 0.76 V in band 9 at typical. The ripple rectifies in the varactor, so the averaged vtune sat 6 to 11 mV below vpreset, and the gain seen by the loop differed from that of a bench that drove vtune through 1 kohm and 1 pF.

A 3.75 pF cap_cmim now sits beside the varactors in vco_core, from vtune to vss. It returns the 2f current locally and is also the capacitor of the third pole, so C3 was removed from the lpf and R3 was shortened to about 0.95 kohm (rppd 2 um by 7 um), which keeps the third pole at 41.9 MHz at typical. The lpf testbench now loads vtune with the oscillator core itself, switched off. The ripple at the 6.4 GHz point is 1.8 to 2.3 mV peak to peak at the three corners, and the averaged vtune is within 3 mV of vpreset.

The figures come from fabclk.oscillator runs (band 9, trim 16) with vtune fed through the lpf, from benches/blocks/lpf_tb.sp and from the bands bench (`python3 -m fabclk.bands`), all schematic.
