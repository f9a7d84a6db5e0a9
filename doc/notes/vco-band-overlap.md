# cap_bank: band overlap at the slow corner

The first band plan used a unit of 39 fF a side (steps of about 57 MHz at 6.4 GHz) and covered 6.03-7.01 GHz at typical. At the slow corner the adjacent-band overlap fell to 22 %, against the 30 % row. The slow corner raises the band step by about 20 % (cap_cmim at +10 % while the device capacitance does not grow with it) and shrinks the band span by about 15 %, because the varactor loses gain at 125 C with the smaller swing.

The cover needed at every corner is only 6.25-6.55 GHz plus the extraction allowance, and the first plan reached 6.09-6.97 GHz even at fast, its narrowest corner. The unit was therefore reduced to 29 fF a side (steps of about 45 MHz), with the switches scaled with it, and the fixed capacitor was raised to keep the plan centred. Raising the varactor instead would have taken the gain at the lock point above the loop budget.

The figures here are schematic, from runs of benches/blocks/vco_tb.sp, swept by scripts/tuning_curves.py with `python3 -m fabclk.run`, at typical unless a corner is named.
