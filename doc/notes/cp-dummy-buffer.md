# Dummy buffer offset

The first dummy buffer used 0.5 um mirrors and held the dummy node 11 mV below vctrl. Each switching event then shared charge between the steering nodes and vctrl, and the net charge per cycle at typical stayed near -1.3 fC after the driver fix. Lengthening the buffer's mirrors to 1 um raised its gain, cut the offset to about 2 mV and brought the net charge to -0.2 fC.

The figures here are schematic, from runs of benches/blocks/cp_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
