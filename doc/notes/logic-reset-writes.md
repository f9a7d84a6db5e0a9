# Logic: register writes lost after reset

The first logic bench run failed four cases (cold_start_fallback, vtune_drift_keeps_lock, reset_mid_search, calibration_bypass). Each wrote a register on the first cycle after rst_n rose, and the write was lost: the register block is reset through the two-flop reset synchroniser, so it ignores the port for two rising edges of clk_logic after the release. The logic is left as it is, since a synchronised reset release is what the flow and the tap domain need. The bench waits three cycles after the release before it writes, fabclk/cosim.py refuses a write within two cycles of the release, and the limit is stated in the logic reference.

The figures here come from `python3 -m fabclk.logic_bench` (the RTL on Verilator around the phase-domain model), not from a schematic.
