# Lock sense sample delay

The sample delay was first set near 300 ps. With the PFD's own latency (about 125 ps from ref to up) and its 185 ps overlap, both pump inputs stay high until about 315 ps after the reference edge in lock, so the sample found them high and phase_ok never asserted at zero error. The delay lines were lengthened to four inverters, three of them loaded with 4.2 um by 4.2 um cap_cmim.

The delay line spreads more over corners than the PFD pulse does, because the cap_cmim follows the cap corner as well. The error threshold is therefore smallest at fast (about +37 ps and -53 ps) and largest at slow (about +231 ps and -284 ps). A delay line of logic-loaded stages would track the PFD more closely.

The figures here are schematic, from runs of benches/blocks/lock_sense_tb.sp (the thresholds from benches/blocks/lock_sense_threshold_tb.sp) with `python3 -m fabclk.run`, at typical unless a corner is named.
