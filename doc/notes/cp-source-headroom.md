# Source headroom at slow

At slow (1.14 V, 125 C) and vctrl 0.85 V, only 0.29 V is left for the source mirror, its cascode and the switch. With a 192 um cascode the cascode entered triode and the up current fell 2 % below its 0.6 V value, which put the mismatch at 0.85 V past 2 % before any random spread. The source cascode is now 384 um wide, and the mismatch at 0.85 V at slow is -1.0 %. The compliance still ends at 0.89 V there, so the top of the range has little margin.

The figures here are schematic, from runs of benches/blocks/cp_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
