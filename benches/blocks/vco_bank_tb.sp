cap_bank capacitance and q per code at 6.4 ghz
.param vcm=0.47

.include sg13g2_stdcell.spice
.include blocks/cap_bank.sp

vdig vdig 0 dc {vdd}
vb3 b3_in 0 dc 0
vb2 b2_in 0 dc 0
vb1 b1_in 0 dc 0
vb0 b0_in 0 dc 0
xbb3 band3 b3_in vdig 0 sg13g2_buf_1
xbb2 band2 b2_in vdig 0 sg13g2_buf_1
xbb1 band1 b1_in vdig 0 sg13g2_buf_1
xbb0 band0 b0_in vdig 0 sg13g2_buf_1

* differential drive at the tank common mode
vp tankp 0 dc {vcm} ac 0.5
vn tankn 0 dc {vcm} ac 0.5 180
xbank tankp tankn 0 band3 band2 band1 band0 cap_bank

.control
set num_threads=1
let omega = 2*pi*6.4e9
let code = 0
let yim = vector(16)
let yre = vector(16)
dowhile code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*bit3
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vb3 dc = $&bit3*1.2
  alter vb2 dc = $&bit2*1.2
  alter vb1 dc = $&bit1*1.2
  alter vb0 dc = $&bit0*1.2
  ac lin 1 6.4e9 6.4e9
  let ydiff = -vp#branch
  let yim[code] = imag(ydiff)
  let yre[code] = real(ydiff)
  let cdiff = yim[code]/omega*1e15
  echo c_diff_ff_$&code = $&cdiff
  let code = code + 1
end
let k = 0
dowhile k < 4
  let n = 2^k
  let q_unit = (yim[n]-yim[0])/(yre[n]-yre[0])
  let dc_unit = (yim[n]-yim[0])/omega*1e15
  echo q_bit_$&k = $&q_unit
  echo dc_diff_ff_bit_$&k = $&dc_unit
  let k = k + 1
end
* whole-bank q with every bit off and every bit on
let q_off = yim[0]/yre[0]
let q_on = yim[15]/yre[15]
echo q_code_0 = $&q_off
echo q_code_15 = $&q_on
let cstep = (yim[15]-yim[0])/omega*1e15/15
echo c_step_diff_ff = $&cstep
.endc
.end
