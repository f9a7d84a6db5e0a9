cp start-up: source and sink currents from the bias enable under the gate filter's bypass, and the step when it opens
.include sg13g2_stdcell.spice
.include blocks/bias.sp
.include blocks/cp.sp

* supply through the package lead
vsup vsup 0 dc {vdd}
rsup vsup vsup_l 0.3
lsup vsup_l vdd 0.5n

* logic pins through kit buffers: en rises at 10 ns, bias_settle falls at 510 ns, the end of the bias wait
ven en_in 0 pwl(0 0 10n 0 10.1n {vdd})
xben en en_in vdd 0 sg13g2_buf_1
vsettle settle_in 0 pwl(0 {vdd} 510n {vdd} 510.1n 0)
xbsettle settle settle_in vdd 0 sg13g2_buf_1
vhi hi_src 0 dc {vdd}
rhi hi_src hi 50
vlo lo_src 0 dc 0
rlo lo_src lo 50

* pump with en low, as in the bias wait: both currents pass the dummy branch, held at vctrl by the buffer,
* and are read as the drain currents of the two dummy switches
xbias vdd 0 en bvco ib_cp bcml bcmp bias
xl_vco bvco bvco vdd vdd sg13_lv_pmos w=50u l=0.26u ng=5
xl_cml bcml bcml 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xl_cmp bcmp bcmp 0 0 sg13_lv_nmos w=6u l=2u
xcp vdd 0 lo hi lo hi vctrl ib_cp lo settle cp
vctrl vctrl 0 dc 0.6
.save @n.xcp.xmp_upd.nsg13_lv_pmos[ids] @n.xcp.xmn_dnd.nsg13_lv_nmos[ids] v(ib_cp) v(xcp.psrc_gate)

* gear with a 1 ns step limit, as in the tail filter's testbench, to keep trap ringing on the buffer edges out of the step
.options method=gear
.option rshunt=1e12
.csparam supply_volts={vdd}

.control
set num_threads=1

* settled currents with the bypass closed and open
alter @ven[pwl]=[ 0 $&supply_volts 1 $&supply_volts ]
op
let up_closed = abs(@n.xcp.xmp_upd.nsg13_lv_pmos[ids])
let dn_closed = abs(@n.xcp.xmn_dnd.nsg13_lv_nmos[ids])
set up_ref = "$&up_closed"
set dn_ref = "$&dn_closed"
alter @vsettle[pwl]=[ 0 0 1 0 ]
op
let up_open = abs(@n.xcp.xmp_upd.nsg13_lv_pmos[ids])
let dn_open = abs(@n.xcp.xmn_dnd.nsg13_lv_nmos[ids])
set up_final = "$&up_open"
set dn_final = "$&dn_open"

* start from the enable, the bypass opening at 510 ns
alter @ven[pwl]=[ 0 0 10n 0 10.1n $&supply_volts ]
alter @vsettle[pwl]=[ 0 $&supply_volts 510n $&supply_volts 510.1n 0 ]
tran 0.5n 3u 0 1n
let up_current = abs(@n.xcp.xmp_upd.nsg13_lv_pmos[ids])
let dn_current = abs(@n.xcp.xmn_dnd.nsg13_lv_nmos[ids])
let up_error = abs(up_current - $up_ref) / $up_ref
let dn_error = abs(dn_current - $dn_ref) / $dn_ref
meas tran up_error_end find up_error at=505n
meas tran dn_error_end find dn_error at=505n
let window = time le 505n
let up_settled_ns = 1e9 * vecmax(time * window * (up_error gt 1e-3))
let dn_settled_ns = 1e9 * vecmax(time * window * (dn_error gt 1e-3))
let up_error_end_pct = 100 * up_error_end
let dn_error_end_pct = 100 * dn_error_end
let after = time ge 520n
let up_step_pct = 100 * vecmax(after * abs(up_current - $up_final)) / $up_final
let dn_step_pct = 100 * vecmax(after * abs(dn_current - $dn_final)) / $dn_final
let up_leak_pct = 100 * ($up_final - $up_ref) / $up_ref
let dn_leak_pct = 100 * ($dn_final - $dn_ref) / $dn_ref
meas tran up_end find up_current at=3u
meas tran dn_end find dn_current at=3u
let up_after_pct = 100 * (up_end - $up_final) / $up_final
let dn_after_pct = 100 * (dn_end - $dn_final) / $dn_final
echo "up_settled_ns = $&up_settled_ns"
echo "dn_settled_ns = $&dn_settled_ns"
echo "up_error_end_pct = $&up_error_end_pct"
echo "dn_error_end_pct = $&dn_error_end_pct"
echo "up_step_pct = $&up_step_pct"
echo "dn_step_pct = $&dn_step_pct"
echo "up_after_pct = $&up_after_pct"
echo "dn_after_pct = $&dn_after_pct"
echo "up_leak_pct = $&up_leak_pct"
echo "dn_leak_pct = $&dn_leak_pct"
.endc
.end
