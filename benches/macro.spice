* macro: the drawn macro, the coil, and the divider's reserved load
* The macro is the top cell's extracted wiring around its leaves (make top); signoff supplies
* the leaves. The CML divider is not drawn yet: a load of 20 fF a side stands at its taps on
* OUTP and OUTN until it is. Every deck that includes this file names the tank's nodes outp, outn.
.include ../build/top/pewlc.spice
.include ../spice/coil.spice
cdivp outp 0 20f
cdivn outn 0 20f
