current_design pll_logic

# clocks
create_clock -name clk_logic -period 10.0 [get_ports clk_logic]

# the band search visits codes up to 6.83 GHz, so the tap can run at 107 MHz
create_clock -name tap100m -period 9.3 [get_ports tap100m]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# every pin meets a sg13g2_buf_1 at the analog boundary, as in blocks/pll.sp
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.0023 [all_outputs]

set analog_inputs [get_ports {trim_high vtune_high vtune_low}]
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*] rst_n}]
set analog_outputs [get_ports {band[*] trim[*] en hold pump_en bias_settle}]
set register_outputs [get_ports {reg_rdata[*] locked}]

# The comparators are strobed by the clk_logic edge and resolve while it is high, so their
# result is allowed the whole high phase. The kit buffer's own delay comes from the driving cell.
set_input_delay -clock clk_logic -max 5.0 $analog_inputs
set_input_delay -clock clk_logic -min 0.1 $analog_inputs

# Lock_sense retimes phase_ok on either falling reference edge, 2.5 or 7.5 ns after the logic
# edge, and its flop, inverter and kit buffer add up to 0.7 ns at slow. The minimum leaves 0.5 ns for the
# divider that makes clk_logic from the rising reference edge.
set_input_delay -clock clk_logic -max 8.2 [get_ports phase_ok]
set_input_delay -clock clk_logic -min 2.0 [get_ports phase_ok]

# the fabric launches the register port and the reset release on clk_logic and keeps half a cycle
set_input_delay -clock clk_logic -max 5.0 $register_inputs
set_input_delay -clock clk_logic -min 0.0 $register_inputs

# The codes and enables must reach the analog blocks within half a cycle, so that a trim code
# settles ahead of the next strobe. Nothing outside samples them, so their hold budget is zero.
set_output_delay -clock clk_logic -max 5.0 $analog_outputs
set_output_delay -clock clk_logic -min 0.0 $analog_outputs
set_output_delay -clock clk_logic -max 5.0 $register_outputs
set_output_delay -clock clk_logic -min 0.0 $register_outputs

# The Gray count crosses from tap100m into the two-flop synchroniser of pll_gray_sync. Only one
# bit changes a tap cycle, so its data path is bounded by one tap period and has no hold check.
set_max_delay 9.3 -ignore_clock_latency -from [get_clocks tap100m] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks tap100m] -to [get_clocks clk_logic]

# the reset release reaches the tap domain only through the two flops of its reset synchroniser
set_max_delay 9.3 -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks tap100m]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks tap100m]
