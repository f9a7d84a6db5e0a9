# Oscillator: flicker noise of the tail reference through frequency pushing

The phase-noise bench estimates the free-running oscillator's phase noise at 100 kHz as -64.5 dBc/Hz at typical, both trimmed and at the preset code (the trim search ends on the preset code 16 at typical, where the common-mode error is +0.14 mV). The estimate comes from 20 charge kicks of 20 fC (14 on tankp, 6 on the tail node) in one transient and the device noise at 16 bias points of the cycle.

The white part alone would give about -111 dBc/Hz at 1 MHz. Flicker noise sets the figure at 100 kHz, and almost all of it comes from the tail's reference side: the mirror diode in vco_core and the devices of the bias block, whose current noise reaches the tail 15 times larger through the 15:1 mirror. The tail node's impulse sensitivity has a large mean (about -0.8 rad/pC), which means strong frequency pushing by the tail current. A free run of the model bench's oscillator deck with ib_vco stepped by 1 uA gave -1.83 MHz, against -1.9 MHz predicted from that mean, so the sensitivity measurement is consistent (that run was made once and is not kept as a bench). The symmetry trim cannot reduce this path, because it balances the cross-coupled pairs and leaves the tail's pushing and its reference noise as they are.

The fix belongs to the oscillator. Filtering the mirror gate (ib_vco) with an RC well below 100 kHz, or a larger mirror diode with a lower flicker coefficient, removes most of the reference noise. Less pushing by the tail needs a tail node that moves less with the current. The loop suppresses this noise below its bandwidth, so the jitter rows still hold (0.64 ps trimmed at typical), but row phase_noise_trim_gain stays at 0 dB at typical until the trimmed and preset codes differ.

Figures from `signoff sim signoff/pll.toml phase_noise --corner typical` and `signoff sim signoff/pll.toml model --corner typical`, schematic.
