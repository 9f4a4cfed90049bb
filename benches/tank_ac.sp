* tank_ac: the tank's differential admittance and loss at bands 0 and 15
.include macro.spice
.param vdd=1.8
.include fixture.spice

* tail code 15, band code and EN from sources through 100 ohm
vhi hi0 0 {vdd}
rt3 hi0 t3 100
rt2 hi0 t2 100
rt1 hi0 t1 100
rt0 hi0 t0 100
vband band0 0 {vdd}
rb3 band0 b3 100
rb2 band0 b2 100
rb1 band0 b1 100
rb0 band0 b0 100
ven en0 0 {vdd}
ren en0 en 100
rstb strobe 0 100

* the macro, the coil behind a current probe, and the differential AC current into OUTP
xdut vdd 0 outp outn ibias vrefp vrefn en b3 b2 b1 b0 t3 t2 t1 t0 strobe cmpq pewlc
vcoil outp coilp 0
xcoil coilp outn pewlc_coil
iac outn outp dc 0 ac 1
.save v(outp) v(outn) i(vcoil) i(vsup)

.control
set num_threads=1
let fstart = 1.9e9
let fstop = 3.0e9

* Each case: an operating point, a sweep for the crossing of Im(Y_tank), then one point there.
* Y_tank = 1 / vd, Y_coil = i(vcoil) / vd, Y_core = Y_tank - Y_coil. Values that must outlive
* destroy are kept in variables.
foreach case b15 b0
  strcmp is_b0 $case b0
  if $is_b0 = 0
    alter vband dc = 0
  end
  destroy all
  op
  strcmp ran $curplot const
  if $ran = 0
    echo "Error: no operating point for $case"
    quit 1
  end
  let vcm_now = (v(outp) + v(outn)) / 2
  let idd_now = -i(vsup) * 1000
  set vcm_$case = "$&vcm_now"
  set idd_$case = "$&idd_now"

  * sweep for the crossing
  destroy all
  ac lin 23 $&fstart $&fstop
  strcmp ran $curplot const
  if $ran = 0
    echo "Error: no AC sweep for $case"
    quit 1
  end
  let vd = v(outp) - v(outn)
  let yim = imag(1 / vd)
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
    echo "Error: Im(Y_tank) does not cross zero between 1.9 and 3.0 GHz for $case"
    quit 1
  end
  set fcross = "$&fcross"

  * one point at the crossing
  destroy all
  ac lin 1 $fcross $fcross
  strcmp ran $curplot const
  if $ran = 0
    echo "Error: no AC point for $case"
    quit 1
  end
  let vd = v(outp) - v(outn)
  let ytank = 1 / vd
  let ycoil = i(vcoil) / vd
  let ycore = ytank - ycoil
  let w = 2 * pi * real(frequency)
  let f_ghz = real(frequency) / 1e9
  let gt = real(ytank) * 1000
  let gc = real(ycore) * 1000
  let gl = real(ycoil) * 1000
  let bt = imag(ytank) * 1000
  let cf = imag(ycore) / w * 1e15
  set f_$case = "$&f_ghz"
  set gtank_$case = "$&gt"
  set gcore_$case = "$&gc"
  set gcoil_$case = "$&gl"
  set btank_$case = "$&bt"
  set ccore_$case = "$&cf"
  echo "tank_ac: $case done"
end

* gather the figures
let f_b15_ghz = $f_b15
let g_core_b15_ms = $gcore_b15
let g_tank_b15_ms = $gtank_b15
let g_coil_b15_ms = $gcoil_b15
let c_core_b15_ff = $ccore_b15
let b_tank_b15_ms = $btank_b15
let vcm_b15_v = $vcm_b15
let idd_b15_ma = $idd_b15
let f_b0_ghz = $f_b0
let g_core_b0_ms = $gcore_b0
let g_tank_b0_ms = $gtank_b0
let g_coil_b0_ms = $gcoil_b0
let c_core_b0_ff = $ccore_b0
let b_tank_b0_ms = $btank_b0
let vcm_b0_v = $vcm_b0
let idd_b0_ma = $idd_b0
print f_b15_ghz g_core_b15_ms g_tank_b15_ms g_coil_b15_ms c_core_b15_ff b_tank_b15_ms vcm_b15_v idd_b15_ma
print f_b0_ghz g_core_b0_ms g_tank_b0_ms g_coil_b0_ms c_core_b0_ff b_tank_b0_ms vcm_b0_v idd_b0_ma
.endc
.end

