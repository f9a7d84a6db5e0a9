bias testbench: output currents, icp times filter resistance, start-up from supply ramps
.include sg13g2_stdcell.spice
.include blocks/bias.sp

* mirror inputs of the blocks that take the currents
.subckt receivers vdd ib_vco ib_cp ib_cml ib_cmp
xmvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=10u l=0.5u
xmcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=4u l=0.5u
xmcml ib_cml ib_cml 0 0 sg13_lv_nmos w=5u l=0.5u
xmcmp1 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=0.5u
xmcmp2 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=0.5u
xmcmp3 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=0.5u
xwvco ib_vco 0 cparasitic c=20f
xwcp ib_cp 0 cparasitic c=20f
xwcml ib_cml 0 cparasitic c=20f
xwcmp ib_cmp 0 cparasitic c=30f
.ends receivers

* supply ramps from zero in 1 us, enable follows it and drops for 2 us
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply supply_wire 0.3
lsupply supply_wire vdd 0.5n
vbiasmeter vdd vdd_bias 0
venable enable_source 0 pwl(0 0 1u {vdd} 6u {vdd} 6.03u 0 8u 0 8.03u {vdd})
renable enable_source en 50

xbias vdd_bias 0 en ib_vco ib_cp ib_cml ib_cmp bias
vvcometer load_vco ib_vco 0
vcpmeter load_cp ib_cp 0
vcmlmeter ib_cml load_cml 0
vcmpmeter ib_cmp load_cmp 0
xload vdd load_vco load_cp load_cml load_cmp receivers

* second copy on a 10 us ramp, which is where a bandgap start-up that only
* watches the output current leaves the core parked with its diodes off
vslowsupply slow_supply 0 pwl(0 0 10u {vdd})
rslowsupply slow_supply slow_supply_wire 0.3
lslowsupply slow_supply_wire slow_vdd 0.5n
vslowenable slow_enable_source 0 pwl(0 0 10u {vdd})
rslowenable slow_enable_source slow_en 50

xslowbias slow_vdd 0 slow_en slow_ib_vco slow_ib_cp slow_ib_cml slow_ib_cmp bias
vslowvcometer slow_load_vco slow_ib_vco 0
vslowcpmeter slow_load_cp slow_ib_cp 0
vslowcmlmeter slow_ib_cml slow_load_cml 0
vslowcmpmeter slow_ib_cmp slow_load_cmp 0
xslowload slow_vdd slow_load_vco slow_load_cp slow_load_cml slow_load_cmp receivers

* loop filter resistor, read at 0.1 V
vfilter filter_top 0 0.1
xrfilter filter_top 0 0 rppd w=1u l=48.4u

* xmu below 0.5 damps the point-to-point trap ringing of the 0.5 nH supply
* against the decoupling after the enable edges, which a 2 ns step cannot resolve
.option xmu=0.49

.control
set num_threads=1
tran 2n 15u uic

* settled values
meas tran ib_vco_a avg i(vvcometer) from=4.5u to=5.5u
meas tran ib_cp_a avg i(vcpmeter) from=4.5u to=5.5u
meas tran ib_cml_a avg i(vcmlmeter) from=4.5u to=5.5u
meas tran ib_cmp_a avg i(vcmpmeter) from=4.5u to=5.5u
meas tran supply_a avg i(vbiasmeter) from=4.5u to=5.5u
meas tran supply_v avg v(supply) from=4.5u to=5.5u
meas tran filter_a avg i(vfilter) from=4.5u to=5.5u

let rfilter_ohm = -0.1/filter_a
let ib_vco_ua = 1e6*ib_vco_a
let ib_cp_ua = 1e6*ib_cp_a
let ib_cml_ua = 1e6*ib_cml_a
let ib_cmp_ua = 1e6*ib_cmp_a
let icp_r_v = 8*ib_cp_a*rfilter_ohm
let supply_ua = 1e6*supply_a
let power_uw = 1e6*supply_v*supply_a
let power_with_sinks_uw = 1e6*supply_v*(supply_a+ib_vco_a+ib_cp_a)

* start-up on the 1 us ramp
let vco_target = 0.9*ib_vco_a
let cp_target = 0.9*ib_cp_a
let cml_target = 0.9*ib_cml_a
let cmp_target = 0.9*ib_cmp_a
meas tran vco_up when i(vvcometer)=$&vco_target rise=1
meas tran cp_up when i(vcpmeter)=$&cp_target rise=1
meas tran cml_up when i(vcmlmeter)=$&cml_target rise=1
meas tran cmp_up when i(vcmpmeter)=$&cmp_target rise=1
let startup_ns = 1e9*max(max(vco_up, cp_up), max(cml_up, cmp_up))

* start-up on the 10 us ramp
meas tran slow_vco_a avg i(vslowvcometer) from=14u to=15u
meas tran slow_cp_a avg i(vslowcpmeter) from=14u to=15u
meas tran slow_cml_a avg i(vslowcmlmeter) from=14u to=15u
meas tran slow_cmp_a avg i(vslowcmpmeter) from=14u to=15u
let slow_ramp_error_pct = 100*max(max(abs(slow_vco_a/ib_vco_a-1), abs(slow_cp_a/ib_cp_a-1)), max(abs(slow_cml_a/ib_cml_a-1), abs(slow_cmp_a/ib_cmp_a-1)))

* disabled
meas tran vco_off avg i(vvcometer) from=7.5u to=8u
meas tran cp_off avg i(vcpmeter) from=7.5u to=8u
meas tran cml_off avg i(vcmlmeter) from=7.5u to=8u
meas tran cmp_off avg i(vcmpmeter) from=7.5u to=8u
meas tran supply_off avg i(vbiasmeter) from=7.5u to=8u
let off_na = 1e9*max(max(abs(vco_off), abs(cp_off)), max(abs(cml_off), abs(cmp_off)))
let supply_off_na = 1e9*supply_off

* enabled again at 8 us
meas tran vco_back when i(vvcometer)=$&vco_target rise=2
meas tran cp_back when i(vcpmeter)=$&cp_target rise=2
meas tran cml_back when i(vcmlmeter)=$&cml_target rise=2
meas tran cmp_back when i(vcmpmeter)=$&cmp_target rise=2
let enable_ns = 1e9*(max(max(vco_back, cp_back), max(cml_back, cmp_back)) - 8u)

echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_cml_ua = $&ib_cml_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "rfilter_ohm = $&rfilter_ohm"
echo "icp_r_v = $&icp_r_v"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
echo "power_with_sinks_uw = $&power_with_sinks_uw"
echo "startup_ns = $&startup_ns"
echo "slow_ramp_error_pct = $&slow_ramp_error_pct"
echo "off_na = $&off_na"
echo "supply_off_na = $&supply_off_na"
echo "enable_ns = $&enable_ns"
.endc

.end
