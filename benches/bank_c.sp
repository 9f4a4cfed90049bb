* bank_c: the band bank alone, its differential capacitance and Q at 2.45 GHz
* pewlc_bank with OUTP and OUTN biased at 0.85 V (the core's output common mode at tt) through
* 100 kohm each, the band code on B3..B0 from sources through 100 ohm, and a 1 V differential AC
* source between OUTP and OUTN as the probe (the coil's view of the bank). Codes 0, 1, 2, 4, 8
* and 15 are set by alterparam and reset in one run; each is an operating point, checked (every
* switch gate on its rail as the code says), then an AC point at 2.45 GHz.
* Y = I / V into OUTP; C = Im(Y) / w. The bias resistors are real and cancel in every step.
* Prints c0_ff and c15_ff (codes 0 and 15), dc_lsb_ff = (C(15) - C(0)) / 15, dc_bit0_ff ..
* dc_bit3_ff = C(2^k) - C(0), q_lsb = Im / Re of Y(1) - Y(0), the LSB unit switched on against off,
* q_code15 = Im / Re of Y(15), every unit on (the switches' loss as the tank sees it at band 15),
* and g_off_us, the bank's loss at code 0 (every bit off: the pull-ups' load). A failed operating
* point, AC point or gate check stops the run with exit 1.
.param vdd=1.8
.param s3=0 s2=0 s1=0 s0=0
vsup vdd 0 {vdd}
vb3 b3a 0 {vdd*s3}
vb2 b2a 0 {vdd*s2}
vb1 b1a 0 {vdd*s1}
vb0 b0a 0 {vdd*s0}
rb3 b3a b3 100
rb2 b2a b2 100
rb1 b1a b1 100
rb0 b0a b0 100
vcm cm 0 0.85
rcmp cm outp 100k
rcmn cm outn 100k
vprobe outp outn dc 0 ac 1
xbank outp outn b3 b2 b1 b0 vdd 0 pewlc_bank
.save v(outp) v(outn) v(vdd) v(xbank.on0) v(xbank.on1) v(xbank.on2) v(xbank.on3) i(vprobe)
.control
set num_threads=1
let w = 2*pi*2.45e9
foreach code 0 1 2 4 8 15
  let cv = $code
  let b3 = floor(cv/8)
  let b2 = floor(cv/4) - 2*floor(cv/8)
  let b1 = floor(cv/2) - 2*floor(cv/4)
  let b0 = cv - 2*floor(cv/2)
  alterparam s3 = $&b3
  alterparam s2 = $&b2
  alterparam s1 = $&b1
  alterparam s0 = $&b0
  reset
  destroy all
  op
  strcmp ran $curplot const
  if $ran = 0
    echo "Error: no operating point at band code $code"
    quit 1
  end
  let bad = 0
  let bad = bad + abs(v(xbank.on0) / v(vdd) - b0) gt 0.1
  let bad = bad + abs(v(xbank.on1) / v(vdd) - b1) gt 0.1
  let bad = bad + abs(v(xbank.on2) / v(vdd) - b2) gt 0.1
  let bad = bad + abs(v(xbank.on3) / v(vdd) - b3) gt 0.1
  if bad > 0
    echo "Error: switch gates do not follow band code $code"
    quit 1
  end
  destroy all
  ac lin 1 2.45e9 2.45e9
  strcmp ran $curplot const
  if $ran = 0
    echo "Error: no AC point at band code $code"
    quit 1
  end
  let y = -i(vprobe)
  let yr = real(y)
  let yi = imag(y)
  set yr$code = "$&yr"
  set yi$code = "$&yi"
end
let c0_ff = $yi0 / w * 1e15
let c15_ff = $yi15 / w * 1e15
let dc_lsb_ff = (c15_ff - c0_ff) / 15
let dc_bit0_ff = ($yi1 - $yi0) / w * 1e15
let dc_bit1_ff = ($yi2 - $yi0) / w * 1e15
let dc_bit2_ff = ($yi4 - $yi0) / w * 1e15
let dc_bit3_ff = ($yi8 - $yi0) / w * 1e15
let q_lsb = ($yi1 - $yi0) / ($yr1 - $yr0)
* the bias resistors' 200 kohm across the probe taken out of the losses
let g_bias = 1 / 200e3
let q_code15 = $yi15 / ($yr15 - g_bias)
let g_off_us = ($yr0 - g_bias) * 1e6
* smallest step of a major carry (codes 0 to 1, 1 to 2, 3 to 4, 7 to 8), in LSB
let carry1 = dc_bit0_ff
let carry2 = dc_bit1_ff - dc_bit0_ff
let carry4 = dc_bit2_ff - dc_bit1_ff - dc_bit0_ff
let carry8 = dc_bit3_ff - dc_bit2_ff - dc_bit1_ff - dc_bit0_ff
let step_min_lsb = min(min(carry1, carry2), min(carry4, carry8)) / dc_lsb_ff
print c0_ff c15_ff dc_lsb_ff dc_bit0_ff dc_bit1_ff dc_bit2_ff dc_bit3_ff q_lsb q_code15 g_off_us step_min_lsb
.endc
.end
