* tailsweep: differential swing against tail code at band code 8, stepped in one run
* Holds the analog macro and the coil model; band code 8 (B3), comparator idle. EN rises at 2 ns;
* the tail code is 0 until 20 ns, then steps 1, 2, ..., 15 every 60 ns, as the FSM's trials would.
* Each code's swing (differential peak) is taken over the last 15 ns of its slot, and echoed as a
* line 'sweep: band 8 tail K swing_v V' for make sweep.
* A record for the datasheet and the model (make sweep), with no row of its own: it prints
* swing_min_step_mv and swing_max_step_mv, the smallest and largest rise of the swing from one
* code to the next (the binary search needs the swing not to fall as the code rises).
.include macro.spice
.param vdd=1.8
.include fixture.spice
* Stimulus edges are tanh ramps of B-sources (10-90% in 66 ps), which set no breakpoints.
* Enable rises at 2 ns through 100 ohm (the logic's driver).
ben en0 0 v = {vdd}*0.5*(1+tanh((time-2.05n)/30p))
ren en0 en 100
* Tail code steps 0, 1, ..., 15: code k from 20 + 60 (k - 1) ns to 20 + 60 k ns, through 100 ohm;
* each bit a sum of its tanh edges (T0 first rises at 20 ns). Each window reads T3..T0 back and the
* run fails if the code read differs from the code the window is labelled with (design review R10:
* the windows once lay one code early).
bt3 t3a 0 v = {vdd}*(0.5+0.5*(+tanh((time-440.05n)/30p)))
bt2 t2a 0 v = {vdd}*(0.5+0.5*(+tanh((time-200.05n)/30p)-tanh((time-440.05n)/30p)+tanh((time-680.05n)/30p)))
bt1 t1a 0 v = {vdd}*(0.5+0.5*(+tanh((time-80.05n)/30p)-tanh((time-200.05n)/30p)+tanh((time-320.05n)/30p)-tanh((time-440.05n)/30p)+tanh((time-560.05n)/30p)-tanh((time-680.05n)/30p)+tanh((time-800.05n)/30p)))
bt0 t0a 0 v = {vdd}*(0.5+0.5*(+tanh((time-20.05n)/30p)-tanh((time-80.05n)/30p)+tanh((time-140.05n)/30p)-tanh((time-200.05n)/30p)+tanh((time-260.05n)/30p)-tanh((time-320.05n)/30p)+tanh((time-380.05n)/30p)-tanh((time-440.05n)/30p)+tanh((time-500.05n)/30p)-tanh((time-560.05n)/30p)+tanh((time-620.05n)/30p)-tanh((time-680.05n)/30p)+tanh((time-740.05n)/30p)-tanh((time-800.05n)/30p)+tanh((time-860.05n)/30p)))
rt3 t3a t3 100
rt2 t2a t2 100
rt1 t1a t1 100
rt0 t0a t0 100
* band code 8 (B3), static, through 100 ohm
vhi hi0 0 {vdd}
rb3 hi0 b3 100
rb2 0 b2 100
rb1 0 b1 100
rb0 0 b0 100
* STROBE held low by the logic's driver (100 ohm): the comparator idles
rstb strobe 0 100
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
xcoil outp outn pewlc_coil
.save v(outp) v(outn) v(t3) v(t2) v(t1) v(t0) v(hi0)
.control
let sw = vector(16)
let readback_errors = 0
tran 5p 980n 0 5p
let vd = v(outp) - v(outn)
let k = 0
while k < 16
  let whi = 20n + k * 60n
  let wlo = whi - 15n
  meas tran vhi max vd from=$&wlo to=$&whi
  meas tran vlo min vd from=$&wlo to=$&whi
  meas tran r3 avg v(t3) from=$&wlo to=$&whi
  meas tran r2 avg v(t2) from=$&wlo to=$&whi
  meas tran r1 avg v(t1) from=$&wlo to=$&whi
  meas tran r0 avg v(t0) from=$&wlo to=$&whi
  let half = v(hi0)[0] / 2
  let code = 8 * (r3 gt half) + 4 * (r2 gt half) + 2 * (r1 gt half) + (r0 gt half)
  let sw[k] = (vhi - vlo) / 2
  let sk = (vhi - vlo) / 2
  if code ne k
    echo "error: the window of tail $&k reads code $&code back"
    let readback_errors = readback_errors + 1
  end
  echo "sweep: band 8 tail $&k code_read $&code swing_v $&sk"
  let k = k + 1
end
let steps = sw[2,15] - sw[1,14]
let swing_fs_v = sw[15]
let swing_min_step_mv = vecmin(steps) * 1e3
let swing_max_step_mv = vecmax(steps) * 1e3
print swing_fs_v swing_min_step_mv swing_max_step_mv readback_errors
* A window that read another code voids the run: stop with an ngspice error.
if readback_errors gt 0
  echo "error: tail code read back wrong in $&readback_errors windows"
  let stop_run = no_such_vector_tail_readback_failed
end
.endc
.end
