tail filter: corner, settling under the bypass and the step when the bypass opens
.include sg13g2_stdcell.spice
.include blocks/tail_filter.sp

* supply through the package lead
vsup vsup 0 dc {vdd}
rsup vsup vsup1 0.3
lsup vsup1 vdd 0.5n

* the core's mirror: diode, en pull-up and the tail device into a load near the tail's 0.9 v
xmd ib_vco ib_vco vdd vdd sg13_lv_pmos w=97.5u l=0.52u ng=10
xmen ib_vco en vdd vdd sg13_lv_pmos w=2u l=0.13u
xmt tail tail_gate vdd vdd sg13_lv_pmos w=1500u l=0.52u ng=150
vtail tail 0 dc 0.9
xwg tail_gate 0 cparasitic c=10f

* bias current from 0 in reset, with an ac test current beside it
iib ib_vco 0 dc 0 pwl(0 0 10n 0 20n 100u) ac 1

* logic pins through kit buffers: en rises at 10 ns, bias_settle falls at 510 ns
ven en_in 0 pwl(0 0 10n 0 10.1n {vdd})
xben en en_in vdd 0 sg13g2_buf_1
vsettle settle_in 0 pwl(0 {vdd} 510n {vdd} 510.1n 0)
xbsettle bias_settle settle_in vdd 0 sg13g2_buf_1

xfilter vdd 0 ib_vco tail_gate bias_settle tail_filter

* gear, because trap rings on the buffer edges at this step and shows a false step of up to 1 mv
.options method=gear
.control
set num_threads=1
* filter corner, from the diode's current to the tail's gate
alter iib dc=100u
alter @ven[pwl]=[ 0 1.2 1 1.2 ]
alter @vsettle[pwl]=[ 0 0 1 0 ]
ac dec 40 1k 100meg
let gain = abs(v(tail_gate)) / abs(v(ib_vco))
meas ac corner_khz when gain=0.7071
let corner_khz = corner_khz / 1e3
print corner_khz

* settling under the bypass and the step at its opening
alter iib dc=0
alter @ven[pwl]=[ 0 0 10n 0 10.1n 1.2 ]
alter @vsettle[pwl]=[ 0 1.2 510n 1.2 510.1n 0 ]
tran 0.5n 1.5u 0 1n
meas tran gate_final find v(tail_gate) at=505n
meas tran diode_final find v(ib_vco) at=505n
meas tran tail_final find i(vtail) at=505n
let error = abs(v(tail_gate) - diode_final)
meas tran settled_ns when error=0.1m fall=last from=20n to=505n
let settled_ns = settled_ns * 1e9
meas tran gate_after find v(tail_gate) at=600n
meas tran tail_after find i(vtail) at=600n
let step_mv = (gate_after - gate_final) * 1e3
let tail_step_pct = 100 * (tail_after - tail_final) / tail_final
let tail_ma = -tail_final * 1e3
print settled_ns step_mv tail_step_pct tail_ma
.endc
.end
