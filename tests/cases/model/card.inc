* pewlc_vco test card (tests/test_model.py): distinct, unequal tables, so that a swapped bit
* order, a table read with the other code, or a factor of 2 gives another answer
* f_b (Hz) 2.640 to 2.259 GHz, steps of 22 to 29 MHz; a_t (V) 0.02 to 1.286, compressive (0.02 + 1.3 tanh((t - 2) / 6) from code 2), so that the table read at r_b * t differs from r_b times the table; r_b 1.25 to 0.77
.model vco pewlc_vco
+ f0=2.640e9  f1=2.612e9  f2=2.589e9  f3=2.561e9  f4=2.537e9  f5=2.508e9  f6=2.486e9  f7=2.459e9
+ f8=2.433e9  f9=2.410e9  f10=2.382e9 f11=2.358e9 f12=2.331e9 f13=2.309e9 f14=2.284e9 f15=2.259e9
+ a0=0.020 a1=0.020 a2=0.020 a3=0.235 a4=0.438 a5=0.621 a6=0.778 a7=0.907
+ a8=1.010 a9=1.090 a10=1.151 a11=1.197 a12=1.230 a13=1.255 a14=1.273 a15=1.286
+ r0=1.25  r1=1.21  r2=1.17  r3=1.14  r4=1.10  r5=1.07  r6=1.04  r7=1.01
+ r8=0.98  r9=0.95  r10=0.92 r11=0.89 r12=0.86 r13=0.83 r14=0.80 r15=0.77
+ tau=4e-9 vcm_frac=0.45
