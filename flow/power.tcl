read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope pll_logic_replay/dut $::env(VCD)
report_activity_annotation -report_unannotated
report_power
