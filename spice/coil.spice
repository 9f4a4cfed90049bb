* pewlc_coil: the off-core tank coil. A MODEL, not a kit device: the kit has no inductor model.
* L = 2 nH in series with Rs = 3.08 ohm, Q = wL/Rs = 10 at 2.45 GHz (architecture, Blocks and ports).
* Ports: OUTP OUTN, the two ends of the coil.
*
* Rs carries its thermal noise, one-sided density 4 k T Rs (0.226 nV/sqrt(Hz) at 300 K), at the
* run's temperature. ngspice's devices are silent in transient, so this source is what starts the
* oscillator in every transient; it is on for the whole run (no .ic, no pulse).
* The noise is a sum of 40 tones, one in each 50 MHz slot from 1.6 to 3.6 GHz (every band of every
* corner lies inside), each of amplitude sqrt(2 * 4kTRs * 50 MHz) = 2.26 uV at 300 K, at a random
* phase and a random place within its slot: the same density as the resistor's where the tank
* selects it, 10.1 uV rms in all. Phases and places are drawn with aunif, which follows the run's
* seed, so a run repeats and a sample changes it.
* Why tones and not trrandom: a trrandom source (a new Gaussian value every 7.3 to 10 ps) puts a
* breakpoint at every sample, and ngspice 45 stopped with 'timestep too small' where those met a
* PWL corner, a bridge's event or the comparator's regeneration (docs/design-notes.md). A sum of
* cosines has no breakpoint.
* coil_noise scales the noise: 1 always, but for the recorded run without it (design review R1),
* made with --at coil_noise=0.
.param coil_noise=1
.subckt pewlc_coil OUTP OUTN
.param cn_df=50meg
.param ph0={aunif(0, 3.14159265)} fj0={aunif(0.5, 0.5)}
.param ph1={aunif(0, 3.14159265)} fj1={aunif(0.5, 0.5)}
.param ph2={aunif(0, 3.14159265)} fj2={aunif(0.5, 0.5)}
.param ph3={aunif(0, 3.14159265)} fj3={aunif(0.5, 0.5)}
.param ph4={aunif(0, 3.14159265)} fj4={aunif(0.5, 0.5)}
.param ph5={aunif(0, 3.14159265)} fj5={aunif(0.5, 0.5)}
.param ph6={aunif(0, 3.14159265)} fj6={aunif(0.5, 0.5)}
.param ph7={aunif(0, 3.14159265)} fj7={aunif(0.5, 0.5)}
.param ph8={aunif(0, 3.14159265)} fj8={aunif(0.5, 0.5)}
.param ph9={aunif(0, 3.14159265)} fj9={aunif(0.5, 0.5)}
.param ph10={aunif(0, 3.14159265)} fj10={aunif(0.5, 0.5)}
.param ph11={aunif(0, 3.14159265)} fj11={aunif(0.5, 0.5)}
.param ph12={aunif(0, 3.14159265)} fj12={aunif(0.5, 0.5)}
.param ph13={aunif(0, 3.14159265)} fj13={aunif(0.5, 0.5)}
.param ph14={aunif(0, 3.14159265)} fj14={aunif(0.5, 0.5)}
.param ph15={aunif(0, 3.14159265)} fj15={aunif(0.5, 0.5)}
.param ph16={aunif(0, 3.14159265)} fj16={aunif(0.5, 0.5)}
.param ph17={aunif(0, 3.14159265)} fj17={aunif(0.5, 0.5)}
.param ph18={aunif(0, 3.14159265)} fj18={aunif(0.5, 0.5)}
.param ph19={aunif(0, 3.14159265)} fj19={aunif(0.5, 0.5)}
.param ph20={aunif(0, 3.14159265)} fj20={aunif(0.5, 0.5)}
.param ph21={aunif(0, 3.14159265)} fj21={aunif(0.5, 0.5)}
.param ph22={aunif(0, 3.14159265)} fj22={aunif(0.5, 0.5)}
.param ph23={aunif(0, 3.14159265)} fj23={aunif(0.5, 0.5)}
.param ph24={aunif(0, 3.14159265)} fj24={aunif(0.5, 0.5)}
.param ph25={aunif(0, 3.14159265)} fj25={aunif(0.5, 0.5)}
.param ph26={aunif(0, 3.14159265)} fj26={aunif(0.5, 0.5)}
.param ph27={aunif(0, 3.14159265)} fj27={aunif(0.5, 0.5)}
.param ph28={aunif(0, 3.14159265)} fj28={aunif(0.5, 0.5)}
.param ph29={aunif(0, 3.14159265)} fj29={aunif(0.5, 0.5)}
.param ph30={aunif(0, 3.14159265)} fj30={aunif(0.5, 0.5)}
.param ph31={aunif(0, 3.14159265)} fj31={aunif(0.5, 0.5)}
.param ph32={aunif(0, 3.14159265)} fj32={aunif(0.5, 0.5)}
.param ph33={aunif(0, 3.14159265)} fj33={aunif(0.5, 0.5)}
.param ph34={aunif(0, 3.14159265)} fj34={aunif(0.5, 0.5)}
.param ph35={aunif(0, 3.14159265)} fj35={aunif(0.5, 0.5)}
.param ph36={aunif(0, 3.14159265)} fj36={aunif(0.5, 0.5)}
.param ph37={aunif(0, 3.14159265)} fj37={aunif(0.5, 0.5)}
.param ph38={aunif(0, 3.14159265)} fj38={aunif(0.5, 0.5)}
.param ph39={aunif(0, 3.14159265)} fj39={aunif(0.5, 0.5)}
L1   OUTP  n1    2n
R1   n1    n2    3.08
BN1  n2    OUTN  v = coil_noise * sqrt(8*1.380649e-23*(temper+273.15)*3.08*cn_df) * (
+ cos(2*pi*(1.6g+0*cn_df+cn_df*fj0)*time+ph0) + cos(2*pi*(1.6g+1*cn_df+cn_df*fj1)*time+ph1) + cos(2*pi*(1.6g+2*cn_df+cn_df*fj2)*time+ph2) + cos(2*pi*(1.6g+3*cn_df+cn_df*fj3)*time+ph3) +
+ cos(2*pi*(1.6g+4*cn_df+cn_df*fj4)*time+ph4) + cos(2*pi*(1.6g+5*cn_df+cn_df*fj5)*time+ph5) + cos(2*pi*(1.6g+6*cn_df+cn_df*fj6)*time+ph6) + cos(2*pi*(1.6g+7*cn_df+cn_df*fj7)*time+ph7) +
+ cos(2*pi*(1.6g+8*cn_df+cn_df*fj8)*time+ph8) + cos(2*pi*(1.6g+9*cn_df+cn_df*fj9)*time+ph9) + cos(2*pi*(1.6g+10*cn_df+cn_df*fj10)*time+ph10) + cos(2*pi*(1.6g+11*cn_df+cn_df*fj11)*time+ph11) +
+ cos(2*pi*(1.6g+12*cn_df+cn_df*fj12)*time+ph12) + cos(2*pi*(1.6g+13*cn_df+cn_df*fj13)*time+ph13) + cos(2*pi*(1.6g+14*cn_df+cn_df*fj14)*time+ph14) + cos(2*pi*(1.6g+15*cn_df+cn_df*fj15)*time+ph15) +
+ cos(2*pi*(1.6g+16*cn_df+cn_df*fj16)*time+ph16) + cos(2*pi*(1.6g+17*cn_df+cn_df*fj17)*time+ph17) + cos(2*pi*(1.6g+18*cn_df+cn_df*fj18)*time+ph18) + cos(2*pi*(1.6g+19*cn_df+cn_df*fj19)*time+ph19) +
+ cos(2*pi*(1.6g+20*cn_df+cn_df*fj20)*time+ph20) + cos(2*pi*(1.6g+21*cn_df+cn_df*fj21)*time+ph21) + cos(2*pi*(1.6g+22*cn_df+cn_df*fj22)*time+ph22) + cos(2*pi*(1.6g+23*cn_df+cn_df*fj23)*time+ph23) +
+ cos(2*pi*(1.6g+24*cn_df+cn_df*fj24)*time+ph24) + cos(2*pi*(1.6g+25*cn_df+cn_df*fj25)*time+ph25) + cos(2*pi*(1.6g+26*cn_df+cn_df*fj26)*time+ph26) + cos(2*pi*(1.6g+27*cn_df+cn_df*fj27)*time+ph27) +
+ cos(2*pi*(1.6g+28*cn_df+cn_df*fj28)*time+ph28) + cos(2*pi*(1.6g+29*cn_df+cn_df*fj29)*time+ph29) + cos(2*pi*(1.6g+30*cn_df+cn_df*fj30)*time+ph30) + cos(2*pi*(1.6g+31*cn_df+cn_df*fj31)*time+ph31) +
+ cos(2*pi*(1.6g+32*cn_df+cn_df*fj32)*time+ph32) + cos(2*pi*(1.6g+33*cn_df+cn_df*fj33)*time+ph33) + cos(2*pi*(1.6g+34*cn_df+cn_df*fj34)*time+ph34) + cos(2*pi*(1.6g+35*cn_df+cn_df*fj35)*time+ph35) +
+ cos(2*pi*(1.6g+36*cn_df+cn_df*fj36)*time+ph36) + cos(2*pi*(1.6g+37*cn_df+cn_df*fj37)*time+ph37) + cos(2*pi*(1.6g+38*cn_df+cn_df*fj38)*time+ph38) + cos(2*pi*(1.6g+39*cn_df+cn_df*fj39)*time+ph39) )
.ends pewlc_coil
