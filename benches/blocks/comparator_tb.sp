comparator decision and offset bench
.include sg13g2_stdcell.spice
.include blocks/trim_sense.sp
.include blocks/comparator.sp

.csparam supply_volts={vdd}
.csparam stop_time={down_end}
.csparam turn_time={up_end}

* supply
vsupply supply 0 {vdd}
rsupply supply supply_l 0.3
lsupply supply_l vdd 0.5n
xwsupply supply_l 0 cparasitic c=5f
xcdecap vdd decap cap_cmim w=20u l=20u
xrdecap decap 0 0 rppd w=10u l=1u
vlogic vlogic 0 {vdd}

* bias block output, 10 ua for each comparator
ibias vlogic ib_cmp 30u

* strobe from the logic clock divider
vstrobe strobe_source 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)
rstrobe strobe_source strobe_in 50
xstrobe strobe strobe_in vlogic 0 sg13g2_buf_2
xwstrobe strobe 0 cparasitic c=30f

* input difference: +2 mv, -2 mv, a ramp up and a ramp down
.param span=5m
.param step=0.1m
.param ramp={2*span/step*10n}
.param up_end={200n+ramp}
.param down_end={200n+2*ramp}

* trim: tank common mode against half the tail, through the real sense network
vtank tank 0 pwl(0 {0.4996+2m} 100n {0.4996+2m} 101n {0.4996-2m} 200n {0.4996-span} {up_end} {0.4996+span} {down_end} {0.4996-span})
vtail tail 0 1.0
xsense tank tank tail 0 vcm vhalf trim_sense
xtrim vdd 0 vcm vhalf strobe trim_out ib_cmp comparator

* vtune window, each tap through its filter resistance and cap
vtune_high high_source 0 pwl(0 {0.8+2m} 100n {0.8+2m} 101n {0.8-2m} 200n {0.8-span} {up_end} {0.8+span} {down_end} {0.8-span})
xrtune_high high_source vtune_high 0 rppd w=1u l=12.5u
xctune_high vtune_high 0 cap_cmim w=26u l=26u
vref_high vhigh_source 0 0.8
xrref_high vhigh_source vhigh 0 rppd w=1u l=12.5u
xcref_high vhigh 0 cap_cmim w=26u l=26u
xhigh vdd 0 vtune_high vhigh strobe high_out ib_cmp comparator

vtune_low low_source 0 pwl(0 {0.35+2m} 100n {0.35+2m} 101n {0.35-2m} 200n {0.35-span} {up_end} {0.35+span} {down_end} {0.35-span})
xrtune_low low_source vtune_low 0 rppd w=1u l=12.5u
xctune_low vtune_low 0 cap_cmim w=26u l=26u
vref_low vlow_source 0 0.35
xrref_low vlow_source vlow 0 rppd w=1u l=12.5u
xcref_low vlow 0 cap_cmim w=26u l=26u
xlow vdd 0 vtune_low vlow strobe low_out ib_cmp comparator

* logic inputs and wire
xltrim trim_logic trim_out vlogic 0 sg13g2_buf_1
xlhigh high_logic high_out vlogic 0 sg13g2_buf_1
xllow low_logic low_out vlogic 0 sg13g2_buf_1
xwtrim trim_out 0 cparasitic c=5f
xwhigh high_out 0 cparasitic c=5f
xwlow low_out 0 cparasitic c=5f

.control
set num_threads=1
let half = supply_volts / 2
tran 5p $&stop_time 0 20p
meas tran supply_current avg i(vsupply) from=100n to=200n
let power_uw = -supply_current * supply_volts * 1e6 / 3
echo "power_uw_each = $&power_uw"
let difference_trim = v(vcm) - v(vhalf)
let difference_high = v(vtune_high) - v(vhigh)
let difference_low = v(vtune_low) - v(vlow)
let plus_trim = v(vcm)
let plus_high = v(vtune_high)
let plus_low = v(vtune_low)
foreach name trim high low
  meas tran positive find v({$name}_out) at=95n
  meas tran negative find v({$name}_out) at=195n
  meas tran flip when v({$name}_out)=half rise=1 td=200n
  meas tran rising find difference_{$name} at=flip
  meas tran flop when v({$name}_out)=half fall=1 td=$&turn_time
  meas tran falling find difference_{$name} at=flop
  let offset = (rising + falling) / 2
  let hysteresis_mv = (rising - falling) * 1e3
  meas tran common find plus_{$name} at=flip
  meas tran kick pp plus_{$name} from=160n to=190n
  let decision_plus = positive gt half
  let decision_minus = negative gt half
  let offset_mv = offset * 1e3
  let common_v = common
  let kick_mv = kick * 1e3
  echo "decision_plus2mv_$name = $&decision_plus"
  echo "decision_minus2mv_$name = $&decision_minus"
  echo "offset_mv_$name = $&offset_mv"
  echo "hysteresis_mv_$name = $&hysteresis_mv"
  echo "common_mode_v_$name = $&common_v"
  echo "kickback_mv_$name = $&kick_mv"
end
.endc
.end
