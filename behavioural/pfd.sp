* tri-state detector of ideal flip-flops, same ports as the transistor pfd
.subckt pfd vdd vss ref fb up upb dn dnb
ain [ref fb] [refd fbd] cmos_bridge
.model cmos_bridge adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
aone one high_level
.model high_level d_pullup
azero zero low_level
.model low_level d_pulldown
aup one refd zero reset upd upbd flop
adn one fbd zero reset dnd dnbd flop
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
aand [upd dnd] reset both_high
.model both_high d_and(rise_delay=100p fall_delay=1p)
aout [upd upbd dnd dnbd] [up upb dn dnb] cmos_levels
.model cmos_levels dac_bridge(out_low=0 out_high=1.2 t_rise=25p t_fall=25p)
.ends pfd

.subckt refbuf vdd vss ref_in ref
ain [ref_in] [level] cmos_bridge
.model cmos_bridge adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
aout [level] [ref] cmos_levels
.model cmos_levels dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends refbuf
