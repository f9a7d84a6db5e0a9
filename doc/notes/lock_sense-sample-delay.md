# Lock sense sample delay

The sample delay was first set near 300 ps. With the PFD's own latency (about 130 ps from ref to up) and its 185 ps overlap, both pump inputs stay high until about 315 ps after the reference edge in lock, so the sample found them high and phase_ok never asserted at zero error. The delay lines were lengthened to about 540 ps at typical (four stages loaded with 4 um by 4 um cap_cmim). The sample then lands about 230 ps after the pulses end at typical and about 125 ps after them at fast, where the margin is smallest.
