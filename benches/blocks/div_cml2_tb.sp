div_cml2 testbench, tank-like drive and cml2cmos load
.include sg13g2_stdcell.spice
.include blocks/div_cml2.sp
.include blocks/cml2cmos.sp
.include blocks/tspc_div2.sp
.include blocks/outbuf.sp
.include blocks/decoupling.sp

.param fin=6.4g tank_cm=0.5 tank_swing=0.4

* quiet domain through its supply and ground leads, with the pll level's decoupling
* and that of the quiet neighbours (oscillator core and bias); a meter on each block
vsupply supply 0 {vdd}
rsupply supply supply_r 0.3
lsupply supply_r vdd_quiet 0.5n
rground 0 ground_r 0.3
lground ground_r vss_quiet 0.5n
xdquiet1 vdd_quiet vss_quiet decoupling
xdquiet2 vdd_quiet vss_quiet decoupling
xdcore1 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdcore2 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdcore3 vdd_quiet vss_quiet cap_cmim w=30u l=30u
xdbias vdd_quiet vss_quiet cap_cmim w=20u l=20u
vdiv vdd_quiet vdd_div 0
vconv vdd_quiet vdd_conv 0
vout vdd_quiet vdd_out 0
iib vdd_quiet ib_cml 100u

* switching domain of the first div16 stage
vlogic logic 0 {vdd}
rlogic logic logic_r 0.3
llogic logic_r vdd_logic 0.5n
rlogic_ground 0 logic_ground_r 0.3
llogic_ground logic_ground_r vss_logic 0.5n
xdswitch1 vdd_logic vss_logic decoupling
xdswitch2 vdd_logic vss_logic decoupling

* fabric loads on their own supply
vloads loads 0 {vdd}
rloads loads loads_r 0.3
lloads loads_r vdd_loads 0.5n
rloads_ground 0 loads_ground_r 0.3
lloads_ground loads_ground_r vss_loads 0.5n

* tank-like drive
vtankp src_p 0 sin({tank_cm} {tank_swing} {fin} 0 0 0)
vtankn src_n 0 sin({tank_cm} {tank_swing} {fin} 0 0 180)
rtankp src_p tankp 10
rtankn src_n tankn 10

* device under test and its loads
xdiv vdd_div vss_quiet tankp tankn outp outn ib_cml div_cml2
xwp outp vss_quiet cparasitic c=5f
xwn outn vss_quiet cparasitic c=5f
xconv vdd_conv vss_quiet outp outn clk3g2 cml2cmos
xwclk clk3g2 vss_quiet cparasitic c=15f
xtspc vdd_logic vss_logic clk3g2 tspc_out tspc_outb tspc_div2
xwtspc tspc_out vss_logic cparasitic c=5f
xoutbuf vdd_out vss_quiet clk3g2 fabric3g2 fabric1g6 outbuf
xwf3g2 fabric3g2 vss_loads cparasitic c=50f
xwf1g6 fabric1g6 vss_loads cparasitic c=50f
xload3g2 fabric3g2_out fabric3g2 vdd_loads vss_loads sg13g2_buf_8
xload1g6 fabric1g6_out fabric1g6 vdd_loads vss_loads sg13g2_buf_8

.control
set num_threads=1
set fins = ( 6.4e9 5.5e9 5.95e9 6.95e9 7.5e9 8e9 8.5e9 9e9 9.5e9 10e9 11e9 12e9 )
let fmax_div = 0
let fmax_chain = 0
let fmax_outputs = 0
let div_failed = 0
let chain_failed = 0
let outputs_failed = 0
foreach f $fins
  alterparam fin = $f
  reset
  let tstep = 1 / $f / 60
  let tstop = 6e-9 + 40 / $f
  tran $&tstep $&tstop 6e-9 $&tstep
  linearize
  let vd = v(outp) - v(outn)
  let n = length(vd)
  let high = vd gt 0
  let edges = mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1)
  let window = time[n-1] - time[0]
  let ratio = $f * 2 * window / (edges + 1e-3)
  let swing = (maximum(vd) - minimum(vd)) / 2
  let clock_high = v(clk3g2) gt v(supply)[0] / 2
  let clock_edges = mean(abs(clock_high[1,n-1] - clock_high[0,n-2])) * (n - 1)
  let clock_ratio = $f * 2 * window / (clock_edges + 1e-3)
  let output_high = v(fabric1g6) gt v(supply)[0] / 2
  let output_edges = mean(abs(output_high[1,n-1] - output_high[0,n-2])) * (n - 1)
  let output_ratio = $f * 2 * window / (output_edges + 1e-3)
  let divides = 0
  if abs(ratio - 2) lt 0.05
    if swing gt 0.05
      let divides = 1
    end
  end
  let converts = 0
  if divides eq 1
    if abs(clock_ratio - 2) lt 0.05
      let converts = 1
    end
  end
  let outputs = 0
  if converts eq 1
    if abs(output_ratio - 4) lt 0.1
      let outputs = 1
    end
  end
  echo "sweep fin $f ratio $&ratio clock_ratio $&clock_ratio output_ratio $&output_ratio swing $&swing divides $&divides converts $&converts outputs $&outputs"
  if $f eq 6.4e9
    let w = 2 * pi * $f
    let vin = v(tankp)
    let iin = (v(src_p) - v(tankp)) / 10
    let vr = mean(vin * cos(w * time))
    let vi = -mean(vin * sin(w * time))
    let ir = mean(iin * cos(w * time))
    let ii = -mean(iin * sin(w * time))
    let cin = (ii * vr - ir * vi) / (vr * vr + vi * vi) / w * 1e15
    let idiv = mean(i(vdiv)) * 1e3
    let iconv = mean(i(vconv)) * 1e3
    let power = (idiv + 0.1) * v(supply)[0]
    let vhigh = maximum(v(outp))
    let vlow = minimum(v(outp))
    let duty = mean(clock_high) * 100
    let clock_top = maximum(v(clk3g2))
    let clock_bottom = minimum(v(clk3g2))
    echo "ratio_6g4 = $&ratio"
    echo "tank_cin_ff = $&cin"
    echo "div_current_ma = $&idiv"
    echo "div_power_mw = $&power"
    echo "out_high_v = $&vhigh"
    echo "out_low_v = $&vlow"
    echo "swing_diff_peak_v = $&swing"
    echo "conv_current_ma = $&iconv"
    echo "conv_duty_pct = $&duty"
    echo "conv_high_v = $&clock_top"
    echo "conv_low_v = $&clock_bottom"
    echo "outputs_6g4 = $&outputs"
  end
  if $f gt 6.4e9
    if divides eq 1
      if div_failed eq 0
        let fmax_div = $f
      end
    else
      let div_failed = 1
    end
    if converts eq 1
      if chain_failed eq 0
        let fmax_chain = $f
      end
    else
      let chain_failed = 1
    end
    if outputs eq 1
      if outputs_failed eq 0
        let fmax_outputs = $f
      end
    else
      let outputs_failed = 1
    end
  end
  destroy all
end
let fmax_div_ghz = fmax_div / 1e9
let fmax_chain_ghz = fmax_chain / 1e9
let fmax_outputs_ghz = fmax_outputs / 1e9
echo "fmax_div_ghz = $&fmax_div_ghz"
echo "fmax_chain_ghz = $&fmax_chain_ghz"
echo "fmax_outputs_ghz = $&fmax_outputs_ghz"
.endc
.end
