# vco_core: convex tuning curve

The varactor's source, drain and bulk sit on vtune and its gates on the tank, whose common mode is near 0.44 V. Inversion starts only when vtune exceeds the lowest point of the tank swing by about |Vth| (0.38 V), so the curve is nearly flat from 0.3 to 0.45 V and steepens towards 0.85 V. In band 9 at typical the local gain is -94 MHz/V at 0.45 V, -141 at 0.5 V, -215 at 0.6 V, -273 at 0.7 V and -287 at 0.75 V.

A varactor of 52 um a side gave band spans of 116-119 MHz near 6.4 GHz, but -286 MHz/V at the 6.4 GHz point (0.64 V), above the loop budget. The varactor was reduced to 44 um a side, which gives -220 MHz/V at 6.4 GHz (band 9, 0.61 V) and band spans of about 98 MHz there. The band step was reduced with it, so the overlap of adjacent bands stays well above 30 %. A lower tank common mode or a lower PMOS threshold would centre the curve in the pump's window, but neither is available with this core and the kit's low-voltage devices. Note that the loop gain will change by a factor of about 2 between the ends of the 0.45-0.75 V lock window.

The figures here are schematic, from runs of benches/blocks/vco_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
