# div_cml2 clock drive and headroom

The first cut stacked a 20:1 tail mirror, a clock pair of 8 um and 4 um devices and the data pairs under a 400 ohm load. At 1.2 V the data pairs left the clock devices in triode with the tail near 0.15 V, so the clock pair no longer steered current and the latches never regenerated. A tail-less version with the clock pair biased as a mirror failed too, because the 0.25 V of clock left at the gate could not turn either device off.

The divider now keeps an 8:1 tail per latch, uses 12 um data and cross-coupled pairs so that their gate-source voltage stays low, and biases the ac-coupled clock gates from a replica at about 1.0 V. The stack still limits the current to about 1.3 mA of the 1.6 mA that the mirrors ask for, so the supply current follows the devices more than the bias.

Small clock devices are needed because every gate width loads the tank. The input capacitance per side is 12.4 fF at typical, above the 10 fF aim. A smaller coupling capacitor lowers it but leaves too little clock amplitude at slow.

The figures here are schematic, from runs of benches/blocks/div_cml2_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
