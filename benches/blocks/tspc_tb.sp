tspc_div2 testbench, frequency sweep
.include sg13g2_stdcell.spice
.include blocks/tspc_div2.sp

.param fin=3.2g

* supplies
vsupply supply 0 {vdd}
vmeter supply meter 0
rsupply meter supply_r 0.3
lsupply supply_r vdd_dut 0.5n
vdrive supply drive_r 0
ldrive drive_r vdd_drive 0.5n
xcdecap vdd_dut 0 cap_cmim w=20u l=20u

* clock through 50 ohm and a kit inverter
vclock source 0 pulse(0 {vdd} 0 20p 20p {0.5 / fin - 20p} {1 / fin})
rclock source clock_in 50
xdrive clk clock_in vdd_drive 0 sg13g2_inv_4
xwclk clk 0 cparasitic c=5f

* device under test, loaded by the next stage
xdut vdd_dut 0 clk out outb tspc_div2
xwout out 0 cparasitic c=5f
xwoutb outb 0 cparasitic c=2f
xnext vdd_dut 0 out next_out next_outb tspc_div2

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
    let power = mean(i(vmeter) * v(supply)) * 1e3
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
echo "fmax_ghz = $&fmax"
.endc
.end
