# div_cml2 start-up

A perfectly symmetric divider never left its balanced state in simulation. Both latches sat with equal outputs while the clock pairs switched, because a noiseless transient has nothing to break the tie. One master load resistor is now 4 % longer than its partner (l = 4.16 um against 4 um). The divider then starts within a few clock cycles of power-up without a reset, and the offset costs less than 10 mV of output balance.

The figures here are schematic, from runs of benches/blocks/div_cml2_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
