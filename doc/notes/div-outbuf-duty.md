# outbuf 1.6 GHz duty cycle

With a TSPC stage as the divide by 2, clk1g6 ran at 59 % duty. The TSPC output falls one gate after the clock edge and rises two gates after it, and at 1.6 GHz that difference is about 60 ps. A clocked-inverter retiming stage behind the TSPC did not fix it, because the TSPC output settled only just inside the retiming window.

The divider is now a clocked-inverter master and slave, whose output rises and falls through matched stacks. The true clock reaches it through an always-on pass gate, so that it arrives with the same delay as the inverted clock. The duty is 51.7 % at typical and 47.2 % at slow.

The figures here are schematic, from runs of benches/blocks/outbuf_tb.sp with `python3 -m fabclk.run`, at typical unless a corner is named.
