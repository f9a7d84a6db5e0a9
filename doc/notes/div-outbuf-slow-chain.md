# Clock path at slow: clk1g6 loses edges in the testbench

With the tank-like drive at 6.4 GHz, the CML divider, converter and output buffer on the quiet domain give no clean 1.6 GHz clock at slow. clk1g6 runs at one period for 5.0 tank cycles instead of 4, and clk3g2 drops cycles too, while the same chain delivers both clocks at typical up to 8.5 GHz.

The converter's output (clk3g2_a) still crosses half the supply on every 3.2 GHz cycle, so the converter's own check passes to 7.5 GHz. Its swing is short, though. It stays above 0.15 V, some cycles peak well below the supply, and the output buffer's first inverter then does not switch fully. The output buffer alone, driven by a kit inverter with 25 ps edges, divides correctly at slow (47.2 % duty on clk1g6). The fault therefore lies at the interface between the converter and the output buffer at slow, where the converter's last stages have too little gain at 3.2 GHz.

In the whole deck at slow, with the bias's own currents and the real tank (1.43 V peak to peak across it), the chain works: the lockstep run counted 8 clk1g6 edges in every feedback period and gave 0.56 ps of deterministic jitter. The block testbenches feed the divider an ideal 100 uA at every corner, while the bias's beta multiplier supplies it in the pll level, so the testbench case is likely the one with less divider current. The chain's margin at slow is thin either way, and no fix is made here, since neither block's internals belong to the supply work. The converter needs more drive at slow (a further inverter or wider output stages), or the output buffer needs a restoring input stage. benches/blocks/div_cml2_tb.sp now prints outputs_6g4 and fmax_outputs_ghz, which hold the whole chain to both fabric clocks.

The figures here come from benches/blocks/div_cml2_tb.sp, clock_path_tb.sp and outbuf_tb.sp run with `python3 -m fabclk.run --corner slow`, all on the quiet-domain supply arrangement, and from `python3 -m fabclk.lockstep --corner slow`. Every run named here simulates the schematic.
