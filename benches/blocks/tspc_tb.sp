tspc_div2 testbench, frequency sweep
.include sg13g2_stdcell.spice
.include blocks/tspc_div2.sp
.include blocks/decoupling.sp

.param fin=3.2g

* switching domain through its supply and ground leads, with the pll level's decoupling
* and that of the switching neighbours (pfd, pump, reference buffer, comparators)
vsupply supply 0 {vdd}
rsupply supply supply_r 0.3
lsupply supply_r vdd 0.5n
rground 0 ground_r 0.3
lground ground_r vss 0.5n
xdswitch1 vdd vss decoupling
xdswitch2 vdd vss decoupling
xdpfd vdd dpfd cap_cmim w=30u l=30u
xrpfd dpfd vss vss rppd w=20u l=1.5u
xdcp vdd dcp cap_cmim w=50u l=50u
xrcp dcp vss vss rppd w=20u l=0.5u
xdref vdd vss cap_cmim w=10u l=10u
xdcmp1 vdd vss cap_cmim w=12u l=12u
xdcmp2 vdd vss cap_cmim w=12u l=12u
xdcmp3 vdd vss cap_cmim w=12u l=12u
xddiv16 vdd vss cap_cmim w=20u l=20u
vmeter vdd vdd_dut 0

* the clock comes from the quiet domain, through its own leads
vquiet quiet 0 {vdd}
rquiet quiet quiet_r 0.3
lquiet quiet_r vdd_quiet 0.5n
rquiet_ground 0 quiet_ground_r 0.3
lquiet_ground quiet_ground_r vss_quiet 0.5n
xdquiet1 vdd_quiet vss_quiet decoupling
xdquiet2 vdd_quiet vss_quiet decoupling

* clock through 50 ohm and a kit inverter on the quiet domain, as from the converter
vclock source 0 pulse(0 {vdd} 0 20p 20p {0.5 / fin - 20p} {1 / fin})
rclock source clock_in 50
xdrive clk clock_in vdd_quiet vss_quiet sg13g2_inv_4
xwclk clk vss_quiet cparasitic c=5f

* device under test, loaded by the next stage
xdut vdd_dut vss clk out outb tspc_div2
xwout out vss cparasitic c=5f
xwoutb outb vss cparasitic c=2f
xnext vdd vss out next_out next_outb tspc_div2

.control
set num_threads=1
set fins = ( 3.2e9 1e9 2e9 3.8e9 4.5e9 5e9 5.5e9 6e9 6.5e9 7e9 8e9 )
let fmax = 0
let failed_above = 0
foreach f $fins
  alterparam fin = $f
  reset
  let period = 1 / $f
  let tstep = period / 100
  let tstart = 40 * period
  let tstop = 80 * period
  tran $&tstep $&tstop $&tstart $&tstep
  linearize
  let n = length(time)
  let high = v(out) gt 0.6
  let edges = mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1)
  let window = time[n-1] - time[0]
  let ratio = $f * 2 * window / (edges + 1e-3)
  let top = maximum(v(out))
  let bottom = minimum(v(out))
  let ok = 0
  if ratio gt 1.98
    if ratio lt 2.02
      if top gt 1.0
        if bottom lt 0.2
          let ok = 1
        end
      end
    end
  end
  echo "sweep fin $f ratio $&ratio high $&top low $&bottom ok $&ok"
  if $f eq 3.2e9
    let idd = mean(i(vmeter)) * 1e3
    let power = mean(i(vmeter)) * v(supply)[0] * 1e3
    let duty = mean(high) * 100
    echo "duty_3g2_pct = $&duty"
    echo "ratio_3g2 = $&ratio"
    echo "idd_3g2_ma = $&idd"
    echo "power_3g2_mw = $&power"
  end
  if ok eq 1
    if failed_above eq 0
      let fmax = $f
    end
  else
    if $f gt 3.2e9
      let failed_above = 1
    end
  end
  destroy all
end
let fmax_ghz = fmax / 1e9
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
