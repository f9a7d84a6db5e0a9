# Comparator kickback

With a 4 um by 0.5 um latch input pair and no capacitance on the preamplifier outputs, the latch tail and side nodes pulled the preamplifier outputs down by 0.6 V at each strobe. The input pair's overlap capacitance carried this onto the inputs, and vcm (100 kohm and 20 fF in trim_sense) moved by 60 mV peak to peak. The latch pair was cut to 2 um by 0.26 um, and 8 um by 8 um cap_cmim were placed on each preamplifier output. The output disturbance fell to 40 mV and the vcm disturbance to about 10 mV peak to peak at typical, which decays between strobes and leaves the average of vcm unchanged.

The figures here are schematic, from runs of benches/blocks/comparator_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
