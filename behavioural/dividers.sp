* toggle flip-flop dividers, same ports as the transistor dividers
.subckt div_cml2 vdd vss tankp tankn outp outn ib_cml
bsense sense vss v = v(tankp, tankn)
aclk [sense] [clock] sense_bridge
.model sense_bridge adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
aone one high_level
.model high_level d_pullup
azero zero low_level
.model low_level d_pulldown
atoggle one clock zero zero q qb toggle
.model toggle d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
aout [q qb] [outp outn] cml_levels
.model cml_levels dac_bridge(out_low=0.7 out_high=1.1 t_rise=25p t_fall=25p)
rload ib_cml vss 10k
.ends div_cml2

.subckt cml2cmos vdd vss inp inn out
bsense sense vss v = v(inp, inn)
ain [sense] [level] sense_bridge
.model sense_bridge adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
aout [level] [out] cmos_levels
.model cmos_levels dac_bridge(out_low=0 out_high=1.2 t_rise=25p t_fall=25p)
.ends cml2cmos

.subckt tspc_div2 vdd vss clk out outb
ain [clk] [clock] cmos_bridge
.model cmos_bridge adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
aone one high_level
.model high_level d_pullup
azero zero low_level
.model low_level d_pulldown
atoggle one clock zero zero q qb toggle
.model toggle d_tff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
aout [q qb] [out outb] cmos_levels
.model cmos_levels dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends tspc_div2

.subckt div16 vdd vss in fb fbb
x1 vdd vss in d2 d2b tspc_div2
x2 vdd vss d2 d4 d4b tspc_div2
x3 vdd vss d4 d8 d8b tspc_div2
x4 vdd vss d8 fb fbb tspc_div2
.ends div16
