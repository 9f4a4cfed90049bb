# model: the VCO's behavioural Verilog-A model

`pewlc_vco.va` stands for the VCO core (the cross-coupled pair, the tail DAC and the band bank):
a cosine whose frequency is set by the band code and whose swing is set by the tail code, the band
code and EN, with a first-order envelope. It is compiled by OpenVAF into an OSDI library for
ngspice: `make model` writes `build/model/pewlc_vco.osdi`.

## Ports and parameters

`OUTP OUTN B3 B2 B1 B0 T3 T2 T1 T0 EN VDD VSS`, in that order. The inputs are logic voltages
(0 or V(VDD,VSS), finite edges are fine) and draw no current; everything is referred to VSS.

| parameter | unit | default | meaning |
|---|---|---|---|
| f0 .. f15 | Hz | the extracted core at tt, tail 8 (runs/sweep/sweep.csv): 2.6456 GHz at band 0 down to 2.2222 GHz at band 15 | frequency at band code b |
| a0 .. a15 | V | the same sweep at band 8: 0 V for codes 0 to 2 (no start-up), then 0.211 up to 1.351 V | differential peak swing V(OUTP)-V(OUTN) at tail code t, at the reference band |
| r0 .. r15 | 1 | 1 | tail-current scale of band code b: swing = a(r_b * t), the tail table read at the scaled code |
| tau | s | 5e-9 | envelope time constant |
| vcm_frac | 1 | 0.5 | output common mode as a fraction of V(VDD,VSS) |
| vsmooth | V | 0.05 | width of the logistic input decode |
| rout | ohm | 1 | output resistance of each output (Norton form) |

## Equations

```
s_x   = 1 / (1 + exp(-(V(x) - vdd/2) / vsmooth))          each input x; vdd = V(VDD,VSS)
w_c   = prod over bits k of (bit k of c ? s_k : 1 - s_k)   c = 8*B3 + 4*B2 + 2*B1 + B0 (or T3..T0)
f     = sum_c wB_c f_c,   rho = sum_c wB_c r_c             (band code c)
t     = 8 s_T3 + 4 s_T2 + 2 s_T1 + s_T0                   tail code, continuous
a(x)  = a_0..a_15 read at x, linear between codes, along the last segment beyond 15
A_tgt = s_EN * a(rho * t)
tau * dA/dt = A_tgt - A                                    internal node amp
dphi/dt     = 2 * pi * f                                   internal node phi
V(OUTP) = VCM + A/2 cos(phi),  V(OUTN) = VCM - A/2 cos(phi),  VCM = vcm_frac * vdd
```

At clean logic levels each s is 0 or 1 to within 1.5e-8 (at 1.8 V), so f, rho and t are the table
entries of the code (in the tests the phase after 100 ns gives f to 5e-9). Between levels the blend is
continuous: there are no events (no cross, above, timer, transition, idtmod, absdelay, @), so the
model never forces a time step.

- **DC.** The phase integrator has no DC solution. While `$abstime` is 0 (the operating point of
  .op, .dc, .ac and of .tran before its first step) the phase node is tied to 0 through 1 S;
  afterwards it integrates. `analysis("static")` is not enough in ngspice 45: it is set for .op
  but not for the transient's own operating point, which then goes singular on the phase node and
  falls back to gmin stepping, source stepping and "Transient op". With EN high the run starts at
  full swing (A = A_tgt, phi = 0: OUTP at its top), with EN low at no swing.
- **Phase size.** phi is never wrapped (that would need an event) and grows by about 1.6e4 rad a
  microsecond. It stays exact: its equation is linear with a right side that does not depend on
  phi, so Newton solves it to rounding (1e-16 relative) and reltol never enters, and the
  trapezoidal and Gear rules integrate a constant f with no truncation error.
- **Time step.** The outputs are algebraic in phi, not states, so nothing limits the step while
  the codes stand still: the .tran step (ngspice's default maximum step) must sample the cosine;
  5 ps gives 76 points a period at 2.6 GHz and peaks within 0.09 %.
- **Outputs.** Each output is a Norton source to VSS behind `rout` (1 ohm): no extra unknowns;
  a load current I lowers the output by I * rout.

## Using it in ngspice

```
.model vco pewlc_vco f0=2.64e9 f1=2.61e9 ... a15=1.35 r0=1.30 ...
N1 outp outn b3 b2 b1 b0 t3 t2 t1 t0 en vdd 0 vco
.control
pre_osdi pewlc_vco.osdi
set num_threads=1
tran 5p 60n
.endc
```

The card may run over continuation lines (`+ f8=... f9=...`). `pre_osdi` loads the library before
the circuit is read; a relative path is taken from ngspice's working folder, not the deck's.

- `pre_osdi` in `.control` works; `osdi` there does not (it runs after the circuit is parsed,
  so the N line fails with "Unable to find definition of model").
- The internal nodes can be read as `v(n1#phi)` and `v(n1#amp)` (instance name, `#`, node).
- An unknown parameter on the card is only a warning ("unrecognized parameter (f16) - ignored")
  and ngspice exits 0; a missing library prints errors and exits 1. Check the log, not only the
  exit code. ngspice's control-mode `meas` results carry 7 significant digits.
- OpenVAF (this build) returns wrong values when an analog function is called inside the
  arguments of a call to the same function (`lerp(lerp(a, b, s), lerp(c, d, s), t)` gives
  `lerp(c, d, s)` for both arguments); the model's blend is plain arithmetic for that reason.

## Tests

`tests/test_model.py` (pytest, about 2 s) compiles the model into a temporary folder and runs the
decks of `tests/cases/model` on the card `card.inc` (distinct, unequal tables, tau 4 ns, vcm_frac
0.45): the frequency at band codes 0, 3, 5, 8, 15 within 0.05 % (25 periods); the swing a(r_b * t)
at (3, 10), (12, 3), (1, 10), (10, 5) within 1 % with the common mode (a compressive table, so that r_b times the table would fail); EN low below 1 mV and EN
rising reaching 90 % at ln(10) * tau within 10 % (output) and 2 % (envelope node); the operating
point with EN high and low, in .op and in the transient, and the phase after 100 ns; and that an
unknown parameter, a missing library and a missing measure each fail the run. Each case also
checks that a swapped bit order or the other code's table would give another answer.
