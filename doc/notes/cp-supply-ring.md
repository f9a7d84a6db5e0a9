# Supply resonance

The pump's own 1.35 pF decoupling capacitor and the 0.5 nH, 0.3 ohm supply lead formed a resonance near 6 GHz with a Q of about 60. Every switching event rang it, and the ring reached vctrl as a 4 uA ripple. The decoupling is now 3.7 pF with a 10 ohm rppd in series, close to the lead's characteristic impedance, which damps the ring within a cycle.

The figures here are schematic, from runs of benches/blocks/cp_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
