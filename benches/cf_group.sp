* cf_group: one row of the fixed capacitor against one varactor finger, C and Q at 2.45 GHz
* Resistances follow the kit's sheet and contact values at the run's corner (rnw, rp1, rcp1, ...),
* with the drawn geometry of layout/pewlc_xcp.tcl; runs/rc/README.md gives the arithmetic.

* set gate and well paths from the geometry
.param r_gate = 'rp1 * 4.5 / 0.5 / 12 + (rp1 * 0.235 / 0.5 + rcp1 + rcl1) / 2'
.param r_bar_end = 'rm1 * 1.865 / 0.77'
.param r_bar_step = 'rm1 * 0.79 / 0.77'
.param r_feed = '(rcvia + rcvia2 + rcvia3 + rcvia4) / 2 + 11.49 * rm1 + rm5 * 36.5 / 2.4 / 2'
.param r_tap = 'rcn / 16'
.param r_well_end = 'rnw * 0.965 / 5.68'
.param r_well_step = 'rnw * 0.79 / 5.68'
* Magic's tech file: 950 ohm a square of n-well, 185 ohm an n-tap contact
.param r_tap_magic = '185 / 16'
.param r_well_end_magic = '950 * 0.965 / 5.68'
.param r_well_step_magic = '950 * 0.79 / 5.68'
.param r_short = 1m

* One row: finger 1 beside the fed ring side, finger 16 beside the gate spine.
.subckt cf_row g vss rfeed=1m rbar_end=1m rbar_step=1m rgate=1m rtap=1m rwell_end=1m rwell_step=1m
rfeed g gb17 {rfeed}
rbar16 gb17 gb16 {rbar_end}
rbar15 gb16 gb15 {rbar_step}
rbar14 gb15 gb14 {rbar_step}
rbar13 gb14 gb13 {rbar_step}
rbar12 gb13 gb12 {rbar_step}
rbar11 gb12 gb11 {rbar_step}
rbar10 gb11 gb10 {rbar_step}
rbar9 gb10 gb9 {rbar_step}
rbar8 gb9 gb8 {rbar_step}
rbar7 gb8 gb7 {rbar_step}
rbar6 gb7 gb6 {rbar_step}
rbar5 gb6 gb5 {rbar_step}
rbar4 gb5 gb4 {rbar_step}
rbar3 gb4 gb3 {rbar_step}
rbar2 gb3 gb2 {rbar_step}
rbar1 gb2 gb1 {rbar_step}
rtap vss b0 {rtap}
rwell1 b0 b1 {rwell_end}
rwell2 b1 b2 {rwell_step}
rwell3 b2 b3 {rwell_step}
rwell4 b3 b4 {rwell_step}
rwell5 b4 b5 {rwell_step}
rwell6 b5 b6 {rwell_step}
rwell7 b6 b7 {rwell_step}
rwell8 b7 b8 {rwell_step}
rwell9 b8 b9 {rwell_step}
rwell10 b9 b10 {rwell_step}
rwell11 b10 b11 {rwell_step}
rwell12 b11 b12 {rwell_step}
rwell13 b12 b13 {rwell_step}
rwell14 b13 b14 {rwell_step}
rwell15 b14 b15 {rwell_step}
rwell16 b15 b16 {rwell_step}
* fingers W 4.5 L 0.5 as drawn; source and drain columns shared (half the junction each)
rgate1 gb1 g1 {rgate}
xm1 sd1 g1 sd1 b1 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd1 sd1 vss 'rcp / 13'
rgate2 gb2 g2 {rgate}
xm2 sd2 g2 sd2 b2 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd2 sd2 vss 'rcp / 13'
rgate3 gb3 g3 {rgate}
xm3 sd3 g3 sd3 b3 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd3 sd3 vss 'rcp / 13'
rgate4 gb4 g4 {rgate}
xm4 sd4 g4 sd4 b4 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd4 sd4 vss 'rcp / 13'
rgate5 gb5 g5 {rgate}
xm5 sd5 g5 sd5 b5 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd5 sd5 vss 'rcp / 13'
rgate6 gb6 g6 {rgate}
xm6 sd6 g6 sd6 b6 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd6 sd6 vss 'rcp / 13'
rgate7 gb7 g7 {rgate}
xm7 sd7 g7 sd7 b7 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd7 sd7 vss 'rcp / 13'
rgate8 gb8 g8 {rgate}
xm8 sd8 g8 sd8 b8 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd8 sd8 vss 'rcp / 13'
rgate9 gb9 g9 {rgate}
xm9 sd9 g9 sd9 b9 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd9 sd9 vss 'rcp / 13'
rgate10 gb10 g10 {rgate}
xm10 sd10 g10 sd10 b10 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd10 sd10 vss 'rcp / 13'
rgate11 gb11 g11 {rgate}
xm11 sd11 g11 sd11 b11 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd11 sd11 vss 'rcp / 13'
rgate12 gb12 g12 {rgate}
xm12 sd12 g12 sd12 b12 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd12 sd12 vss 'rcp / 13'
rgate13 gb13 g13 {rgate}
xm13 sd13 g13 sd13 b13 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd13 sd13 vss 'rcp / 13'
rgate14 gb14 g14 {rgate}
xm14 sd14 g14 sd14 b14 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd14 sd14 vss 'rcp / 13'
rgate15 gb15 g15 {rgate}
xm15 sd15 g15 sd15 b15 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd15 sd15 vss 'rcp / 13'
rgate16 gb16 g16 {rgate}
xm16 sd16 g16 sd16 b16 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=0.6525 as=0.6525 pd=4.79 ps=4.79 nrd=0.0644 nrs=0.0644 m=1
rsd16 sd16 vss 'rcp / 13'
.ends cf_row

* rows and varactor at 0.5 V of gate
videal05 gideal05 0 dc 0.5 ac 1
xideal05 gideal05 0 cf_row
vgate05 ggate05 0 dc 0.5 ac 1
xgate05 ggate05 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step}
vwell05 gwell05 0 dc 0.5 ac 1
xwell05 gwell05 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap} rwell_end={r_well_end} rwell_step={r_well_step}
vmagic05 gmagic05 0 dc 0.5 ac 1
xmagic05 gmagic05 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap_magic} rwell_end={r_well_end_magic} rwell_step={r_well_step_magic}
vfeed05 gfeed05 0 dc 0.5 ac 1
xfeed05 gfeed05 0 cf_row rfeed={8 * r_feed} rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap} rwell_end={r_well_end} rwell_step={r_well_step}
vvar05 gvar05 0 dc 0.5 ac 1
xvar05 gvar05 0 0 sky130_fd_pr__cap_var_hvt w=2 l=0.18

* rows and varactor at 0.9 V of gate
videal09 gideal09 0 dc 0.9 ac 1
xideal09 gideal09 0 cf_row
vgate09 ggate09 0 dc 0.9 ac 1
xgate09 ggate09 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step}
vwell09 gwell09 0 dc 0.9 ac 1
xwell09 gwell09 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap} rwell_end={r_well_end} rwell_step={r_well_step}
vmagic09 gmagic09 0 dc 0.9 ac 1
xmagic09 gmagic09 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap_magic} rwell_end={r_well_end_magic} rwell_step={r_well_step_magic}
vfeed09 gfeed09 0 dc 0.9 ac 1
xfeed09 gfeed09 0 cf_row rfeed={8 * r_feed} rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap} rwell_end={r_well_end} rwell_step={r_well_step}
vvar09 gvar09 0 dc 0.9 ac 1
xvar09 gvar09 0 0 sky130_fd_pr__cap_var_hvt w=2 l=0.18

* rows and varactor at 1.3 V of gate
videal13 gideal13 0 dc 1.3 ac 1
xideal13 gideal13 0 cf_row
vgate13 ggate13 0 dc 1.3 ac 1
xgate13 ggate13 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step}
vwell13 gwell13 0 dc 1.3 ac 1
xwell13 gwell13 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap} rwell_end={r_well_end} rwell_step={r_well_step}
vmagic13 gmagic13 0 dc 1.3 ac 1
xmagic13 gmagic13 0 cf_row rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap_magic} rwell_end={r_well_end_magic} rwell_step={r_well_step_magic}
vfeed13 gfeed13 0 dc 1.3 ac 1
xfeed13 gfeed13 0 cf_row rfeed={8 * r_feed} rgate={r_gate} rbar_end={r_bar_end} rbar_step={r_bar_step} rtap={r_tap} rwell_end={r_well_end} rwell_step={r_well_step}
vvar13 gvar13 0 dc 1.3 ac 1
xvar13 gvar13 0 0 sky130_fd_pr__cap_var_hvt w=2 l=0.18

* print each case's C and Q
.control
set num_threads=1
op
ac lin 1 10meg 10meg
let c_ideal05_lf = imag(-i(videal05)) / (2 * pi * frequency) * 1e15
let c_gate05_lf = imag(-i(vgate05)) / (2 * pi * frequency) * 1e15
let c_well05_lf = imag(-i(vwell05)) / (2 * pi * frequency) * 1e15
let c_magic05_lf = imag(-i(vmagic05)) / (2 * pi * frequency) * 1e15
let c_feed05_lf = imag(-i(vfeed05)) / (2 * pi * frequency) * 1e15
let c_var05_lf = imag(-i(vvar05)) / (2 * pi * frequency) * 1e15
let c_ideal09_lf = imag(-i(videal09)) / (2 * pi * frequency) * 1e15
let c_gate09_lf = imag(-i(vgate09)) / (2 * pi * frequency) * 1e15
let c_well09_lf = imag(-i(vwell09)) / (2 * pi * frequency) * 1e15
let c_magic09_lf = imag(-i(vmagic09)) / (2 * pi * frequency) * 1e15
let c_feed09_lf = imag(-i(vfeed09)) / (2 * pi * frequency) * 1e15
let c_var09_lf = imag(-i(vvar09)) / (2 * pi * frequency) * 1e15
let c_ideal13_lf = imag(-i(videal13)) / (2 * pi * frequency) * 1e15
let c_gate13_lf = imag(-i(vgate13)) / (2 * pi * frequency) * 1e15
let c_well13_lf = imag(-i(vwell13)) / (2 * pi * frequency) * 1e15
let c_magic13_lf = imag(-i(vmagic13)) / (2 * pi * frequency) * 1e15
let c_feed13_lf = imag(-i(vfeed13)) / (2 * pi * frequency) * 1e15
let c_var13_lf = imag(-i(vvar13)) / (2 * pi * frequency) * 1e15
ac lin 1 2.45g 2.45g
let y = -i(videal05)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_ideal05_lf
echo "row_ideal_c_ff_v05 = $&c"
echo "row_ideal_q_v05 = $&q"
echo "row_ideal_c10meg_ff_v05 = $&c_lf"
let y = -i(vgate05)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_gate05_lf
echo "row_gate_c_ff_v05 = $&c"
echo "row_gate_q_v05 = $&q"
echo "row_gate_c10meg_ff_v05 = $&c_lf"
let y = -i(vwell05)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_well05_lf
echo "row_well_c_ff_v05 = $&c"
echo "row_well_q_v05 = $&q"
echo "row_well_c10meg_ff_v05 = $&c_lf"
let y = -i(vmagic05)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_magic05_lf
echo "row_magic_c_ff_v05 = $&c"
echo "row_magic_q_v05 = $&q"
echo "row_magic_c10meg_ff_v05 = $&c_lf"
let y = -i(vfeed05)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_feed05_lf
echo "row_feed_c_ff_v05 = $&c"
echo "row_feed_q_v05 = $&q"
echo "row_feed_c10meg_ff_v05 = $&c_lf"
let y = -i(vvar05)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_var05_lf
echo "var_c_ff_v05 = $&c"
echo "var_q_v05 = $&q"
echo "var_c10meg_ff_v05 = $&c_lf"
let y = -i(videal09)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_ideal09_lf
echo "row_ideal_c_ff_v09 = $&c"
echo "row_ideal_q_v09 = $&q"
echo "row_ideal_c10meg_ff_v09 = $&c_lf"
let y = -i(vgate09)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_gate09_lf
echo "row_gate_c_ff_v09 = $&c"
echo "row_gate_q_v09 = $&q"
echo "row_gate_c10meg_ff_v09 = $&c_lf"
let y = -i(vwell09)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_well09_lf
echo "row_well_c_ff_v09 = $&c"
echo "row_well_q_v09 = $&q"
echo "row_well_c10meg_ff_v09 = $&c_lf"
let y = -i(vmagic09)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_magic09_lf
echo "row_magic_c_ff_v09 = $&c"
echo "row_magic_q_v09 = $&q"
echo "row_magic_c10meg_ff_v09 = $&c_lf"
let y = -i(vfeed09)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_feed09_lf
echo "row_feed_c_ff_v09 = $&c"
echo "row_feed_q_v09 = $&q"
echo "row_feed_c10meg_ff_v09 = $&c_lf"
let y = -i(vvar09)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_var09_lf
echo "var_c_ff_v09 = $&c"
echo "var_q_v09 = $&q"
echo "var_c10meg_ff_v09 = $&c_lf"
let y = -i(videal13)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_ideal13_lf
echo "row_ideal_c_ff_v13 = $&c"
echo "row_ideal_q_v13 = $&q"
echo "row_ideal_c10meg_ff_v13 = $&c_lf"
let y = -i(vgate13)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_gate13_lf
echo "row_gate_c_ff_v13 = $&c"
echo "row_gate_q_v13 = $&q"
echo "row_gate_c10meg_ff_v13 = $&c_lf"
let y = -i(vwell13)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_well13_lf
echo "row_well_c_ff_v13 = $&c"
echo "row_well_q_v13 = $&q"
echo "row_well_c10meg_ff_v13 = $&c_lf"
let y = -i(vmagic13)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_magic13_lf
echo "row_magic_c_ff_v13 = $&c"
echo "row_magic_q_v13 = $&q"
echo "row_magic_c10meg_ff_v13 = $&c_lf"
let y = -i(vfeed13)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_feed13_lf
echo "row_feed_c_ff_v13 = $&c"
echo "row_feed_q_v13 = $&q"
echo "row_feed_c10meg_ff_v13 = $&c_lf"
let y = -i(vvar13)
let c = imag(y) / (2 * pi * frequency) * 1e15
let q = imag(y) / real(y)
let c_lf = ac1.c_var13_lf
echo "var_c_ff_v13 = $&c"
echo "var_q_v13 = $&q"
echo "var_c10meg_ff_v13 = $&c_lf"
.endc
.end
