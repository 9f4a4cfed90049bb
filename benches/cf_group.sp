* cf_group: one row of the fixed capacitance, C and Q at 2.45 GHz
* The row's cf_cols fingers are one instance with m: every finger has the same paths, and the
* paths that the row's fingers share (the gate plate and its stack, the VSS strap, the row's share
* of the trunk) carry the row's current. runs/rc/cf_group.sh includes the corner's rescap values
* (rnw, rp1, rcp1, ...) and the drawn dimensions that runs/rc/geometry.py reads from the GDS.
.include cf_geometry.param

* set each finger's paths
.param r_gate = 'rp1 * cf_w / cf_l / 12 + (rp1 * cf_neck / cf_l + rcp1 + rcl1) / cf_gate_ends + rcvia / cf_pad_vias'
.param r_well = '(rnw * cf_access_sq + rcn / (cf_tap_contacts / 2) + rcvia / (cf_strap_vias / 2)) / 2 + rnw * cf_channel_sq'
.param r_sd = 'rcp / cf_sd_contacts + rcl1 / cf_sd_mcons + rcvia / cf_sd_vias'
* Magic's tech file: 950 ohm a square of n-well, 185 ohm an n-tap contact
.param r_well_magic = '(950 * cf_access_sq + 185 / (cf_tap_contacts / 2) + rcvia / (cf_strap_vias / 2)) / 2 + 950 * cf_channel_sq'

* set the row's shared paths
.param r_plate = 'rm2 * cf_plate_sq + rcvia2 / cf_via2 + rcvia3 / cf_via3 + rcvia4 / cf_via4'
.param r_trunk = 'rm5 * cf_trunk_sq'
.param r_strap = 'rm2 * cf_strap_sq'

* One row: a plate feeds the gates, a strap takes the well, source and drain.
.subckt cf_row g vss rfeed=1m rgate=1m rwell=1m rsd=1m rstrap=1m
rfeed g gp {rfeed}
rgate gp gf {rgate / cf_cols}
rwell wf vr {rwell / cf_cols}
rs sf vr {rsd / cf_cols}
rd df vr {rsd / cf_cols}
rstrap vr vss {rstrap}
xcf df gf sf wf sky130_fd_pr__pfet_01v8 w={cf_w} l={cf_l} ad={cf_w * cf_sd_width} as={cf_w * cf_sd_width}
+ pd={2 * (cf_w + cf_sd_width)} ps={2 * (cf_w + cf_sd_width)} nrd={cf_sd_width / cf_w} nrs={cf_sd_width / cf_w} m={cf_cols}
.ends cf_row

* Cases: ideal (paths shorted); gate (fingers, plate, stack); well (and the well, taps, source,
* drain and strap at the kit's values); magic (the well at Magic's); feed (the well case and the
* row's share of the m5 trunk from the port).
vi05 gi05 0 dc 0.5 ac 1
xi05 gi05 0 cf_row
vg05 gg05 0 dc 0.5 ac 1
xg05 gg05 0 cf_row rfeed={r_plate} rgate={r_gate}
vw05 gw05 0 dc 0.5 ac 1
xw05 gw05 0 cf_row rfeed={r_plate} rgate={r_gate} rwell={r_well} rsd={r_sd} rstrap={r_strap}
vm05 gm05 0 dc 0.5 ac 1
xm05 gm05 0 cf_row rfeed={r_plate} rgate={r_gate} rwell={r_well_magic} rsd={r_sd} rstrap={r_strap}
vf05 gf05 0 dc 0.5 ac 1
xf05 gf05 0 cf_row rfeed={r_plate + r_trunk} rgate={r_gate} rwell={r_well} rsd={r_sd} rstrap={r_strap}
vi09 gi09 0 dc 0.9 ac 1
xi09 gi09 0 cf_row
vg09 gg09 0 dc 0.9 ac 1
xg09 gg09 0 cf_row rfeed={r_plate} rgate={r_gate}
vw09 gw09 0 dc 0.9 ac 1
xw09 gw09 0 cf_row rfeed={r_plate} rgate={r_gate} rwell={r_well} rsd={r_sd} rstrap={r_strap}
vm09 gm09 0 dc 0.9 ac 1
xm09 gm09 0 cf_row rfeed={r_plate} rgate={r_gate} rwell={r_well_magic} rsd={r_sd} rstrap={r_strap}
vf09 gf09 0 dc 0.9 ac 1
xf09 gf09 0 cf_row rfeed={r_plate + r_trunk} rgate={r_gate} rwell={r_well} rsd={r_sd} rstrap={r_strap}
vi13 gi13 0 dc 1.3 ac 1
xi13 gi13 0 cf_row
vg13 gg13 0 dc 1.3 ac 1
xg13 gg13 0 cf_row rfeed={r_plate} rgate={r_gate}
vw13 gw13 0 dc 1.3 ac 1
xw13 gw13 0 cf_row rfeed={r_plate} rgate={r_gate} rwell={r_well} rsd={r_sd} rstrap={r_strap}
vm13 gm13 0 dc 1.3 ac 1
xm13 gm13 0 cf_row rfeed={r_plate} rgate={r_gate} rwell={r_well_magic} rsd={r_sd} rstrap={r_strap}
vf13 gf13 0 dc 1.3 ac 1
xf13 gf13 0 cf_row rfeed={r_plate + r_trunk} rgate={r_gate} rwell={r_well} rsd={r_sd} rstrap={r_strap}

* print each case's C and Q, and C at 10 MHz
.control
set num_threads=1
op
ac lin 1 10meg 10meg
let lf = 1e15 / (2 * pi * 10e6)
let c_lf = vector(15)
let k = 0
foreach src vi05 vg05 vw05 vm05 vf05 vi09 vg09 vw09 vm09 vf09 vi13 vg13 vw13 vm13 vf13
  let c_lf[k] = imag(-i($src)) * lf
  let k = k + 1
end
ac lin 1 2.45g 2.45g
let k = 0
foreach bias 05 09 13
  foreach case i g w m f
    let y = -i(v$case$bias)
    let c = imag(y) / (2 * pi * frequency) * 1e15
    let q = imag(y) / real(y)
    let c10 = ac1.c_lf[k]
    echo "row_{$case}_c_ff_v$bias = $&c"
    echo "row_{$case}_q_v$bias = $&q"
    echo "row_{$case}_c10meg_ff_v$bias = $&c10"
    let k = k + 1
  end
end
.endc
.end
