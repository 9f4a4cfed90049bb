* macro_ac: the drawn macro's negative conductance at band 15 and full tail current
* Holds the whole drawn macro as one flat extraction (signoff supplies pewlc from its layout),
* the coil model, the divider's reserved load and the references. Tail code 15 and band code 15:
* the lowest tank resistance, the slowest start. An AC current into the tank finds where
* Im(Y_tank) crosses zero; there Y_core = Y_tank - Y_coil is everything on the macro (pair,
* fixed capacitance, bank, detector, wiring). Prints f_ghz, g_core_ms, g_coil_ms, c_core_ff and
* gneg_ratio = -Re(Y_core) / Re(Y_coil), the start-up margin of the whole macro.
.include ../spice/coil.spice
.param vdd=1.8
.include fixture.spice
cdivp outp 0 20f
cdivn outn 0 20f

* tail code 15 and band code 15 from the logic's drivers
vhi hi0 0 {vdd}
rt3 hi0 t3 100
rt2 hi0 t2 100
rt1 hi0 t1 100
rt0 hi0 t0 100
rb3 hi0 b3 100
rb2 hi0 b2 100
rb1 hi0 b1 100
rb0 hi0 b0 100
ren hi0 en 100
rstb strobe 0 100

* the macro, the coil behind a current probe, and the AC current into the tank
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
vcoil outp coilp 0
xcoil coilp outn pewlc_coil
iac outn outp dc 0 ac 1

.control
set num_threads=1
op
strcmp ran $curplot const
if $ran = 0
  echo "Error: no operating point"
  quit 1
end

* find the crossing of Im(Y_tank) on a coarse sweep
ac lin 23 1.9e9 3.0e9
let yim = imag(1 / (v(outp) - v(outn)))
let fr = real(frequency)
let n = length(fr)
let k = 0
let fcross = 0
while k < n - 1
  if fcross = 0 and yim[k] < 0 and yim[k + 1] >= 0
    let fcross = fr[k] - yim[k] * (fr[k + 1] - fr[k]) / (yim[k + 1] - yim[k])
  end
  let k = k + 1
end
if fcross = 0
  echo "Error: Im(Y_tank) does not cross zero between 1.9 and 3.0 GHz"
  quit 1
end
set fcross = "$&fcross"

* take the figures at the crossing
ac lin 1 $fcross $fcross
let vd = v(outp) - v(outn)
let ytank = 1 / vd
let ycoil = i(vcoil) / vd
let ycore = ytank - ycoil
let f_ghz = real(frequency) / 1e9
let g_core_ms = real(ycore) * 1000
let g_coil_ms = real(ycoil) * 1000
let c_core_ff = imag(ycore) / (2 * pi * real(frequency)) * 1e15
let gneg_ratio = -real(ycore) / real(ycoil)
print f_ghz g_core_ms g_coil_ms c_core_ff gneg_ratio
.endc
.end
