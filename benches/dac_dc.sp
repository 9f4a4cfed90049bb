* dac_dc: pewlc_dac alone, DC, tail codes 0..15 stepped in one run (alterparam and reset)
* IBIAS is 50 uA with 1 Mohm of output resistance (as benches/fixture.spice); EN high; TAIL held
* at 0.35 V, where the cross-coupled pair holds it in the product (the headroom bench's vtail),
* by vtail, whose current is the DAC's; NBIAS loaded by 300 fF (the pair's replica and the
* detector's sinks are gates). The code is set by sources on T3..T0 through 100 ohm.
* Echoes 'dac: code K itail_ma X' for each code and prints ifs_ma (code 15), lsb_ua (ifs / 15),
* step_min_ua (smallest I(k+1) - I(k), k = 0..14), step_7_8_ua (the major carry) and
* dnl_min_lsb (smallest step over the mean step, minus 1). A failed operating point voids the run.
.param vdd=1.8
.param vtail=0.35
.param code=0
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.1
cdec  vdd 0 100p
ibias vdd ibias 50u
ribias vdd ibias 1meg
vtail tail 0 {vtail}
cnbias nbias 0 300f
ven en0 0 {vdd}
ren en0 en 100
* bit k of the code: floor(code / 2^k) - 2 floor(code / 2^(k+1))
vt3 t3a 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2a 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1a 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0a 0 {vdd*(code-2*floor(code/2))}
rt3 t3a t3 100
rt2 t2a t2 100
rt1 t1a t1 100
rt0 t0a t0 100
xdut tail ibias nbias t3 t2 t1 t0 en vdd 0 pewlc_dac
.control
* No transient fall-back for the operating point (optran step 0): a point that Newton, gmin and
* source stepping cannot find fails here, and the run with it.
optran 1 1 1 0 10u 0
let itail = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  if $sim_status ne 0
    echo "error: the operating point of code $&k failed"
    let stop_run = no_such_vector_dac_op_failed
  end
  let ik = -i(vtail)
  let vib = v(ibias)
  if (vib lt 0.2) or (vib gt 1.5)
    echo "error: IBIAS at $&vib V for code $&k: not a mirror's operating point"
    let stop_run = no_such_vector_dac_op_implausible
  end
  let itail[k] = ik
  let ik_ma = ik * 1e3
  echo "dac: code $&k itail_ma $&ik_ma"
  let k = k + 1
end
let steps = itail[1,15] - itail[0,14]
let vtail_v = v(tail)
let ifs_ma = itail[15] * 1e3
let lsb_ua = itail[15] / 15 * 1e6
let step_min_ua = vecmin(steps) * 1e6
let step_7_8_ua = (itail[8] - itail[7]) * 1e6
let dnl_min_lsb = vecmin(steps) / mean(steps) - 1
print vtail_v ifs_ma lsb_ua step_min_ua step_7_8_ua dnl_min_lsb
.endc
.end
