// pewlc_vco: behavioural model of the pewlc LC VCO core (band code B3..B0, tail code T3..T0, EN).
// OpenVAF compiles it to OSDI for ngspice (make model). No events: every input is decoded smoothly.
//
// Equations (every voltage referred to VSS, vdd = V(VDD,VSS)):
//   s_x   = 1 / (1 + exp(-(V(x) - vdd/2) / vsmooth))        decode of input x (B3..B0, T3..T0, EN)
//   w_c   = prod over bits k of (bit k of c ? s_k : 1 - s_k)  weight of band code c = 8*b3+4*b2+2*b1+b0
//   f     = sum_c w_c * f_c,   rho = sum_c w_c * r_c          (exact at clean codes)
//   t     = 8*s_T3 + 4*s_T2 + 2*s_T1 + s_T0                   tail code, continuous
//   A_tgt = s_EN * a(rho * t)                                 target differential peak swing
//   a(x)  = the tail table a_0..a_15 at the reference band, linear between codes, and beyond
//           code 15 along its last segment
//   tau * dA/dt = A_tgt - A                                    envelope, internal node amp (V)
//   dphi/dt     = 2 * pi * f                                   phase, internal node phi (rad)
//   V(OUTP) = VCM + A/2 * cos(phi),  V(OUTN) = VCM - A/2 * cos(phi),  VCM = vcm_frac * vdd
//
// Why a(rho * t): the swing is set by the tail current into the tank's parallel resistance
// Rp = (wL)^2 / Rs, which falls with the band's frequency, until the pair runs out of headroom.
// A band whose Rp is rho times the reference band's therefore swings as the reference band does
// at rho times the current (rho * t in tail codes), and the table carries the compression at large
// swing, which depends on the swing itself, not on the band. rho_b comes from the band sweep's
// swing at the reference tail code (the model bench inverts the table there).
//
// DC: an integrator has no DC solution, so while $abstime is 0 (the operating point of .op, .dc,
// .ac and of .tran before its first step) the phase node is held at phi = 0 through 1 S instead.
// analysis("static") is not enough: ngspice 45 sets it for .op but not for the transient's own
// operating point (measured), while $abstime is 0 in all of them and positive at every time step.
// With EN high the operating point starts at full swing (A = A_tgt), with EN low at A = 0.
// Phase size: phi grows as 2*pi*f*t (about 1.6e4 rad per us) and is never wrapped (wrapping needs
// an event). It stays exact: its equation is linear and its right side does not depend on phi, so
// Newton solves it in one step to rounding (1e-16 relative: 1e-12 rad at 1e4 rad) and reltol on
// phi never enters; the trapezoidal or Gear rule integrates a constant f with no truncation error.
// Nothing in the model then limits the time step (the outputs are not states): the .tran step,
// ngspice's default maximum step, must sample the cosine: 5 ps gives 76 points a period at 2.6 GHz.
// Outputs: Norton form, a source behind rout (default 1 ohm): no extra unknowns, and a load
// current I drops I*rout. Inputs are read as voltages only and draw no current.

`include "constants.vams"
`include "disciplines.vams"

module pewlc_vco(OUTP, OUTN, B3, B2, B1, B0, T3, T2, T1, T0, EN, VDD, VSS);
  inout OUTP, OUTN, B3, B2, B1, B0, T3, T2, T1, T0, EN, VDD, VSS;
  electrical OUTP, OUTN, B3, B2, B1, B0, T3, T2, T1, T0, EN, VDD, VSS;
  electrical phi, amp;                                  // internal: phase (rad), envelope (V)

  // f_b (Hz): frequency at band code b; defaults: the extracted core at tt, tail 8
  // (runs/sweep/sweep.csv), 2.646 GHz at band 0 down to 2.222 GHz at band 15
  parameter real f0  = 2.6456e9 from (0:inf);
  parameter real f1  = 2.6116e9 from (0:inf);
  parameter real f2  = 2.5763e9 from (0:inf);
  parameter real f3  = 2.5465e9 from (0:inf);
  parameter real f4  = 2.5089e9 from (0:inf);
  parameter real f5  = 2.4811e9 from (0:inf);
  parameter real f6  = 2.4507e9 from (0:inf);
  parameter real f7  = 2.4247e9 from (0:inf);
  parameter real f8  = 2.3872e9 from (0:inf);
  parameter real f9  = 2.3644e9 from (0:inf);
  parameter real f10 = 2.3386e9 from (0:inf);
  parameter real f11 = 2.3161e9 from (0:inf);
  parameter real f12 = 2.2880e9 from (0:inf);
  parameter real f13 = 2.2663e9 from (0:inf);
  parameter real f14 = 2.2426e9 from (0:inf);
  parameter real f15 = 2.2222e9 from (0:inf);
  // a_t (V): differential peak swing at tail code t, reference band; defaults: the same sweep at
  // band 8 (codes 0 to 2 do not start the core: 0 V)
  parameter real a0  = 0.0   from [0:inf);
  parameter real a1  = 0.0   from [0:inf);
  parameter real a2  = 0.0   from [0:inf);
  parameter real a3  = 0.211 from [0:inf);
  parameter real a4  = 0.378 from [0:inf);
  parameter real a5  = 0.518 from [0:inf);
  parameter real a6  = 0.649 from [0:inf);
  parameter real a7  = 0.771 from [0:inf);
  parameter real a8  = 0.881 from [0:inf);
  parameter real a9  = 0.978 from [0:inf);
  parameter real a10 = 1.060 from [0:inf);
  parameter real a11 = 1.131 from [0:inf);
  parameter real a12 = 1.194 from [0:inf);
  parameter real a13 = 1.251 from [0:inf);
  parameter real a14 = 1.303 from [0:inf);
  parameter real a15 = 1.351 from [0:inf);
  // r_b: tail-current scale of band code b, Rp(b) / Rp(reference band): swing = a(r_b * t)
  parameter real r0  = 1.0 from (0:inf);
  parameter real r1  = 1.0 from (0:inf);
  parameter real r2  = 1.0 from (0:inf);
  parameter real r3  = 1.0 from (0:inf);
  parameter real r4  = 1.0 from (0:inf);
  parameter real r5  = 1.0 from (0:inf);
  parameter real r6  = 1.0 from (0:inf);
  parameter real r7  = 1.0 from (0:inf);
  parameter real r8  = 1.0 from (0:inf);
  parameter real r9  = 1.0 from (0:inf);
  parameter real r10 = 1.0 from (0:inf);
  parameter real r11 = 1.0 from (0:inf);
  parameter real r12 = 1.0 from (0:inf);
  parameter real r13 = 1.0 from (0:inf);
  parameter real r14 = 1.0 from (0:inf);
  parameter real r15 = 1.0 from (0:inf);
  parameter real tau      = 5e-9 from (0:inf);          // s, envelope time constant
  parameter real vcm_frac = 0.5  from [0:1];            // output common mode / V(VDD,VSS)
  parameter real vsmooth  = 0.05 from (0:inf);          // V, logistic width of the input decode
  parameter real rout     = 1.0  from (0:inf);          // ohm, output resistance of each output

  real vdd, sb3, sb2, sb1, sb0, st3, st2, st1, st0, sen, f, rho, t, a;

  // logistic decode of an input voltage v about vdd/2 (the tanh form saturates without overflow)
  analog function real bit;
    input v, vdd, vs;
    real v, vdd, vs;
    bit = 0.5 * (1.0 + tanh((v - 0.5 * vdd) / (2.0 * vs)));
  endfunction

  // sum over codes c of w_c * v_c, one bit at a time: (1 - s) * x + s * y pairs the codes that
  // differ in bit 0 (s0), then bit 1, 2, 3; expanding gives exactly the weights w_c of the header.
  // Plain arithmetic on purpose: OpenVAF (this build) returns wrong values when an analog
  // function is called in the arguments of a call to the same one: lerp(lerp(..), lerp(..), s).
  analog function real blend;
    input s3, s2, s1, s0, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15;
    real s3, s2, s1, s0, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15;
    real p0, p1, p2, p3, p4, p5, p6, p7, q0, q1, q2, q3, r0, r1;
    begin
      p0 = v0 + s0 * (v1 - v0);    p1 = v2 + s0 * (v3 - v2);      // bit 0
      p2 = v4 + s0 * (v5 - v4);    p3 = v6 + s0 * (v7 - v6);
      p4 = v8 + s0 * (v9 - v8);    p5 = v10 + s0 * (v11 - v10);
      p6 = v12 + s0 * (v13 - v12); p7 = v14 + s0 * (v15 - v14);
      q0 = p0 + s1 * (p1 - p0);    q1 = p2 + s1 * (p3 - p2);      // bit 1
      q2 = p4 + s1 * (p5 - p4);    q3 = p6 + s1 * (p7 - p6);
      r0 = q0 + s2 * (q1 - q0);    r1 = q2 + s2 * (q3 - q2);      // bit 2
      blend = r0 + s3 * (r1 - r0);                                // bit 3
    end
  endfunction

  // the tail table a_0..a_15 at a continuous code x: linear between codes, and beyond code 15
  // along the last segment (a band with more Rp than the reference reaches past the table)
  analog function real swing_at;
    input x, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15;
    real x, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15;
    begin
      if (x < 1.0)       swing_at = v0 + x * (v1 - v0);
      else if (x < 2.0)  swing_at = v1 + (x - 1.0) * (v2 - v1);
      else if (x < 3.0)  swing_at = v2 + (x - 2.0) * (v3 - v2);
      else if (x < 4.0)  swing_at = v3 + (x - 3.0) * (v4 - v3);
      else if (x < 5.0)  swing_at = v4 + (x - 4.0) * (v5 - v4);
      else if (x < 6.0)  swing_at = v5 + (x - 5.0) * (v6 - v5);
      else if (x < 7.0)  swing_at = v6 + (x - 6.0) * (v7 - v6);
      else if (x < 8.0)  swing_at = v7 + (x - 7.0) * (v8 - v7);
      else if (x < 9.0)  swing_at = v8 + (x - 8.0) * (v9 - v8);
      else if (x < 10.0) swing_at = v9 + (x - 9.0) * (v10 - v9);
      else if (x < 11.0) swing_at = v10 + (x - 10.0) * (v11 - v10);
      else if (x < 12.0) swing_at = v11 + (x - 11.0) * (v12 - v11);
      else if (x < 13.0) swing_at = v12 + (x - 12.0) * (v13 - v12);
      else if (x < 14.0) swing_at = v13 + (x - 13.0) * (v14 - v13);
      else               swing_at = v14 + (x - 14.0) * (v15 - v14);
    end
  endfunction

  analog begin
    // decode: each input bit about half the supply
    vdd = V(VDD, VSS);
    sb3 = bit(V(B3, VSS), vdd, vsmooth);  sb2 = bit(V(B2, VSS), vdd, vsmooth);
    sb1 = bit(V(B1, VSS), vdd, vsmooth);  sb0 = bit(V(B0, VSS), vdd, vsmooth);
    st3 = bit(V(T3, VSS), vdd, vsmooth);  st2 = bit(V(T2, VSS), vdd, vsmooth);
    st1 = bit(V(T1, VSS), vdd, vsmooth);  st0 = bit(V(T0, VSS), vdd, vsmooth);
    sen = bit(V(EN, VSS), vdd, vsmooth);

    // band tables: frequency and tail-current scale; the tail code as a number
    f = blend(sb3, sb2, sb1, sb0, f0, f1, f2, f3, f4, f5, f6, f7,
              f8, f9, f10, f11, f12, f13, f14, f15);
    rho = blend(sb3, sb2, sb1, sb0, r0, r1, r2, r3, r4, r5, r6, r7,
                r8, r9, r10, r11, r12, r13, r14, r15);
    t = 8.0 * st3 + 4.0 * st2 + 2.0 * st1 + st0;
    // swing: the reference band's table at the band's scaled current
    a = swing_at(rho * t, a0, a1, a2, a3, a4, a5, a6, a7,
              a8, a9, a10, a11, a12, a13, a14, a15);

    // envelope: tau * dA/dt = A_tgt - A, written as a current through 1 S (V(amp) in volts)
    I(amp) <+ V(amp) - sen * a + tau * ddt(V(amp));

    // phase: 1 ns * (dphi/dt - 2*pi*f) = 0; the 1 ns scale keeps its matrix entry (1 ns * 2/h,
    // 400 at h = 5 ps) near the others' 1 S; at the operating point ($abstime = 0) phi = 0 via 1 S
    I(phi) <+ 1e-9 * ddt(V(phi));
    if ($abstime <= 0.0)
      I(phi) <+ V(phi);
    else
      I(phi) <+ -1e-9 * `M_TWO_PI * f;

    // outputs: VCM +- A/2 * cos(phi) behind rout, each to VSS
    I(OUTP, VSS) <+ (V(OUTP, VSS) - (vcm_frac * vdd + 0.5 * V(amp) * cos(V(phi)))) / rout;
    I(OUTN, VSS) <+ (V(OUTN, VSS) - (vcm_frac * vdd - 0.5 * V(amp) * cos(V(phi)))) / rout;
  end
endmodule
