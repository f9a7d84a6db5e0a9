div_cml2 testbench, tank-like drive and cml2cmos load
.include sg13g2_stdcell.spice
.include blocks/div_cml2.sp
.include blocks/cml2cmos.sp
.include blocks/tspc_div2.sp
.include blocks/outbuf.sp

.param fin=6.4g tank_cm=0.5 tank_swing=0.4

* supplies
vsupply supply 0 {vdd}
vdiv supply div_meter 0
rdiv div_meter div_r 0.3
ldiv div_r vdd_div 0.5n
vconv supply conv_meter 0
rconv conv_meter conv_r 0.3
lconv conv_r vdd_conv 0.5n
vout supply out_meter 0
rout out_meter out_r 0.3
lout out_r vdd_out 0.5n
iib supply ib_cml 100u

* tank-like drive
vtankp src_p 0 sin({tank_cm} {tank_swing} {fin} 0 0 0)
vtankn src_n 0 sin({tank_cm} {tank_swing} {fin} 0 0 180)
rtankp src_p tankp 10
rtankn src_n tankn 10

* device under test and its loads
xdiv vdd_div 0 tankp tankn outp outn ib_cml div_cml2
xwp outp 0 cparasitic c=5f
xwn outn 0 cparasitic c=5f
xconv vdd_conv 0 outp outn clk3g2 cml2cmos
xwclk clk3g2 0 cparasitic c=10f
xtspc vdd_conv 0 clk3g2 tspc_out tspc_outb tspc_div2
xwtspc tspc_out 0 cparasitic c=5f
xoutbuf vdd_out 0 clk3g2 fabric3g2 fabric1g6 outbuf
xwf3g2 fabric3g2 0 cparasitic c=50f
xwf1g6 fabric1g6 0 cparasitic c=50f
xload3g2 fabric3g2_out fabric3g2 vdd_out 0 sg13g2_buf_8
xload1g6 fabric1g6_out fabric1g6 vdd_out 0 sg13g2_buf_8

.control
set num_threads=1
set fins = ( 6.4e9 5.5e9 5.95e9 6.95e9 7.5e9 8e9 8.5e9 9e9 9.5e9 10e9 11e9 12e9 )
let fmax_div = 0
let fmax_chain = 0
let div_failed = 0
let chain_failed = 0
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
  echo "sweep fin $f ratio $&ratio clock_ratio $&clock_ratio swing $&swing divides $&divides converts $&converts"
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
  end
  destroy all
end
let fmax_div_ghz = fmax_div / 1e9
let fmax_chain_ghz = fmax_chain / 1e9
echo "fmax_div_ghz = $&fmax_div_ghz"
echo "fmax_chain_ghz = $&fmax_chain_ghz"
.endc
.end
