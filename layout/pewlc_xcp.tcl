# pewlc_xcp: the complementary cross-coupled pair, drawn by hand from the kit's generated devices.
# Run by `make build/layout/pewlc_xcp.gds` in build/layout (Magic, sky130A.magicrc); writes
# pewlc_xcp.gds and pewlc_xcp.mag there. Schematic: xschem/pewlc_xcp.sch.
#
# Floorplan (x = 0 is the pair's axis; the OUTP side is drawn on the left, and everything on the
# right is its mirror image with OUTP and OUTN, GP and GN, CF1 and CF2, CC1 and CC2, RB1 and RB2
# exchanged):
#
#   OUTP trunk                 [PMOS 2 x 2: MP1 MP2 / MP2 MP1]                   OUTN trunk
#   (m5 over m4, from       RB2 [NMOS 2 x 2: MN1 MN2 / MN2 MN1] RB1        (the mirror image)
#   the cell's edge)  TAIL   [replica MRN MRP|MRM MRS, RT, CD]   TAIL, NBIAS
#        [CC2]                                                            [CC1]
#   OUTP port band ----------------- VSS rail (m3) ------------------ OUTN port band
#   [CF1: one-finger pfets in tap rings, rows]  |  [CF2: the same, mirrored]
#   (the trunks widen over CF1 and CF2 and drop onto every channel between rows)
#
# Layers: m1 inside the devices (source/drain strips, gate bars); m2 straps across each row;
# m3 risers that join the rows of one half; m4 buses that join the two halves; m5 and m4 trunks
# OUTP (left) and OUTN (right), from the cell's bottom edge to its top edge, with the ports where
# their two parts meet. A net that crosses the axis does so on an m4 bus; OUTP's and OUTN's
# buses are mirror images of each other and differ only in height, and the PMOS block has OUTP
# above OUTN where the NMOS block has OUTN above OUTP, so that both see the same surroundings.

# ---- Numbers a designer may retune (keep the schematic's sizes equal) -------------------------
set cf_cols    22     ;# fixed capacitance: columns of one-finger pfets a side (CF1, CF2 m = cols x rows)
set cf_rows    18     ;# rows of the fixed capacitance
set cf_w       1.68   ;# finger width (um): sets C(0); the gate path grows as its square
set cf_l       0.35   ;# finger length (um): a shorter gate charges its well faster, a longer one holds C flat in bias
set p_fingers  40     ;# fingers of MP1 and of MP2 (each): a multiple of 4 for the 2 x 2 split
set n_fingers  16     ;# fingers of MN1 and of MN2 (each): a multiple of 4
set p_w        5.81   ;# PMOS pair finger width (um); W = p_fingers * p_w
set n_w        6.06   ;# NMOS pair finger width (um)

# ---- Helpers -------------------------------------------------------------------------------
# Coordinates in um, snapped to the 5 nm grid.
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc up5 {v} { return [expr {ceil($v * 200.0 - 1e-6) / 200.0}] }
proc setbox {x1 y1 x2 y2} {
    set a [g5 [expr {min($x1, $x2)}]]; set b [g5 [expr {min($y1, $y2)}]]
    set c [g5 [expr {max($x1, $x2)}]]; set d [g5 [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
}
# A rectangle, and a rectangle with its mirror image about the axis.
proc R {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
proc RM {layer x1 y1 x2 y2} { R $layer $x1 $y1 $x2 $y2; R $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2 }
# Vias over a rectangle (the kit's drawing procs add the metal surrounds); V?M also mirrors.
proc V1 {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via1_draw }
proc V2 {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via2_draw }
proc V3 {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via3_draw }
proc V4 {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via4_draw }
foreach n {1 2 3 4} {
    proc V${n}M {x1 y1 x2 y2} "V$n \$x1 \$y1 \$x2 \$y2; V$n \[expr {-\$x1}\] \$y1 \[expr {-\$x2}\] \$y2"
}
# A via of minimum size centred at (x, y).
proc v1 {x y} { V1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc v2 {x y} { V2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc v3 {x y} { V3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
proc v1m {x y} { v1 $x $y; v1 [expr {-$x}] $y }
proc v2m {x y} { v2 $x $y; v2 [expr {-$x}] $y }
proc v3m {x y} { v3 $x $y; v3 [expr {-$x}] $y }

# Place a generated device with its own origin at (x, y), in orientation o (0, h, 90, ...).
proc place {name gen params x y {o 0}} {
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    box values 0 0 0 0
    getcell $cell $o child 0 0 parent [g5 $x]um [g5 $y]um
    identify $name
}

# Geometry of a generated MOS (sky130A.tcl, mos_device and mos_draw): finger pitch p, gate i at
# x = (i - (nf-1)/2) p, source/drain column j at x = (j - nf/2) p, gate contact pads at
# y = +-(W/2 + gate_to_polycont); guard ring centre at x = +-gx, y = +-gy (tapgap: the ring's
# tap to the outer source/drain, the generator's diff_tap_space).
proc mosgeo {type w l nf rows {y2g {}} {tapgap 0.28}} {
    set he [up5 [expr {max($l, 0.185) / 2.0}]]
    set p [expr {2 * $he + 0.29}]
    set hw [up5 [expr {$w / 2.0}]]
    set gpc [expr {$type eq "p" ? 0.32 : 0.275}]
    set fh [expr {2 * ($hw + $gpc + 0.165)}]
    set dy [expr {$fh + 0.21}]
    set corey [expr {($rows - 1) * $dy + $fh}]
    if {$y2g eq {}} { set y2g 0.345 }
    return [dict create p $p hw $hw ypad [expr {$hw + $gpc}] dy $dy \
                gx [expr {($nf * $p + 0.29) / 2.0 + 0.145 + $tapgap}] gy [expr {$corey / 2.0 + $y2g}]]
}
proc xg {geo nf i} { return [expr {($i - ($nf - 1) / 2.0) * [dict get $geo p]}] }
proc xc {geo nf j} { return [expr {($j - $nf / 2.0) * [dict get $geo p]}] }

cellname create pewlc_xcp
load pewlc_xcp
catch {cellname delete (UNNAMED)}
tech unlock *

# =============================================================================================
# PMOS pair MP1/MP2: two rows of one generated pfet, 2 x 2 common centroid.
# Each row: end dummy, unit of p_fingers/2 fingers, centre dummy, unit, end dummy. The top row
# holds MP1 | MP2, the bottom row MP2 | MP1, so both devices share the array's centre. The
# centre dummy gives the two units of a row the same surroundings and keeps the gate contacts
# (which alternate top/bottom at this length) mirror images about the axis.
# =============================================================================================
set pu   [expr {$p_fingers / 2}]
set pnf  [expr {2 * $pu + 3}]
set PG   [mosgeo p $p_w 0.17 $pnf 1]
set pyp  [dict get $PG ypad]
set phw  [dict get $PG hw]
set pgx  [dict get $PG gx]
set pgy  [dict get $PG gy]
# Rows share the guard ring between them (n-tap, VDD); ring m1 on the sides carries VDD (90%,
# so that the two rows' contacts keep their spacing where the rings meet).
set yPT  [expr {$pgy}]
set yPB  [expr {-$pgy}]
set pparams [list w $p_w l 0.17 nf $pnf m 1 guard 1 viagl 90 viagr 90]
place XPT sky130_fd_pr__pfet_01v8 $pparams 0 $yPT
place XPB sky130_fd_pr__pfet_01v8 $pparams 0 $yPB

# =============================================================================================
# NMOS pair MN1/MN2: the same arrangement, top row MN1 | MN2, bottom row MN2 | MN1.
# The guard ring (p-tap, VSS) is pushed out (set_y_to_guard) so that VSS can be strapped on m2
# along its top and bottom clear of the gate contacts' vias.
# =============================================================================================
set nu   [expr {$n_fingers / 2}]
set nnf  [expr {2 * $nu + 3}]
set ny2g 0.6
set NG   [mosgeo n $n_w 0.19 $nnf 1 $ny2g]
set nyp  [dict get $NG ypad]
set nhw  [dict get $NG hw]
set ngx  [dict get $NG gx]
set ngy  [dict get $NG gy]
# 1 um of substrate between the PMOS well and the NMOS ring.
set yNtopring [expr {-$yPT - $pgy - 0.085 - 0.18 - 1.0 - 0.085}]
set yNT  [expr {$yNtopring - $ngy}]
set yNB  [expr {$yNT - 2 * $ngy}]
set yNbotring [expr {$yNB - $ngy}]
set nparams [list w $n_w l 0.19 nf $nnf m 1 guard 1 viagt 100 viagb 100 set_y_to_guard $ny2g]
place XNT sky130_fd_pr__nfet_01v8 $nparams 0 $yNT
place XNB sky130_fd_pr__nfet_01v8 $nparams 0 $yNB

# ---- Wiring common to both pairs (drawn on the left half and mirrored) ---------------------
# Row straps (m2) across the diffusion: drain strap over the upper half of the row, source strap
# over the lower half; a via on every drain column of the unit, and on every source column.
proc row_straps {geo nf u yc srcx1 srcx2} {
    set hw [dict get $geo hw]
    set d1 [expr {$yc + 0.25}]; set d2 [expr {$yc + $hw - 0.25}]
    set s1 [expr {$yc - $hw + 0.25}]; set s2 [expr {$yc - 0.25}]
    # left unit: columns 1 .. u+1, sources on odd columns, drains on even ones
    RM m2 [expr {[xc $geo $nf 2] - 0.2}] $d1 [expr {[xc $geo $nf $u] + 0.2}] $d2
    R m2 $srcx1 $s1 $srcx2 $s2
    for {set j 0} {$j <= $u + 1} {incr j} {
        set x [xc $geo $nf $j]
        if {$j % 2 == 0 && $j > 0} {
            V1M [expr {$x - 0.13}] [expr {$d1 + 0.05}] [expr {$x + 0.13}] [expr {$d2 - 0.05}]
        } else {
            V1M [expr {$x - 0.13}] [expr {$s1 + 0.05}] [expr {$x + 0.13}] [expr {$s2 - 0.05}]
        }
    }
    # adjacent source columns (end dummy's outer column, the two centre columns) share one m1
    # piece over the strap, so that their vias' metal keeps its spacing
    foreach {ja jb} [list 0 1 [expr {$u + 1}] [expr {$u + 2}]] {
        R m1 [expr {[xc $geo $nf $ja] - 0.18}] [expr {$s1 + 0.05}] [expr {[xc $geo $nf $jb] + 0.18}] [expr {$s2 - 0.05}]
    }
    RM m1 [expr {[xc $geo $nf 0] - 0.18}] [expr {$s1 + 0.05}] [expr {[xc $geo $nf 1] + 0.18}] [expr {$s2 - 0.05}]
    return [list $d1 $d2 $s1 $s2]
}
# Gate bars (m1) over the contact pads of one unit: odd fingers are contacted on top, even ones
# at the bottom. Bars reach over every riser position xs so that the risers' vias land on them.
proc row_bars {geo nf u yc xs} {
    set yp [dict get $geo ypad]
    set lo [expr {min([lindex $xs 0], [lindex $xs end]) - 0.2}]
    set hi [expr {max([lindex $xs 0], [lindex $xs end]) + 0.2}]
    set t1 [expr {min([xg $geo $nf 1] - 0.145, $lo)}]; set t2 [expr {max([xg $geo $nf [expr {$u - 1}]] + 0.145, $hi)}]
    set b1 [expr {min([xg $geo $nf 2] - 0.145, $lo)}]; set b2 [expr {max([xg $geo $nf $u] + 0.145, $hi)}]
    RM m1 $t1 [expr {$yc + $yp - 0.115}] $t2 [expr {$yc + $yp + 0.225}]
    RM m1 $b1 [expr {$yc - $yp - 0.225}] $b2 [expr {$yc - $yp + 0.115}]
}
# Dummies: end dummies (fingers 0 and nf-1, contacted at the bottom) and the centre dummy
# (finger u+1, on top) have their gate joined to the source columns on both sides: every
# terminal on the source net, so they are shorted dummies. The end dummies' piece reaches the
# source strap's m1 (no small hole in m1 between the two columns).
proc row_dummies {geo nf u yc} {
    set yp [dict get $geo ypad]; set hw [dict get $geo hw]
    set x0 [xg $geo $nf 0]
    RM m1 [expr {$x0 - 0.355}] [expr {$yc - $yp - 0.115}] [expr {$x0 + 0.355}] [expr {$yc - $hw + 0.35}]
    R m1 -0.355 [expr {$yc + $hw - 0.1}] 0.355 [expr {$yc + $yp + 0.115}]
}
# A riser's vias: on the gate bars of a row (both pads' heights) or on a row's drain strap.
proc riser_gate {x geo yc} {
    set yp [dict get $geo ypad]
    foreach y [list [expr {$yc + $yp + 0.055}] [expr {$yc - $yp - 0.055}]] { v1m $x $y; v2m $x $y }
}
proc riser_drain {x d1 d2} { V2M [expr {$x - 0.14}] [expr {$d1 + 0.05}] [expr {$x + 0.14}] [expr {$d2 - 0.05}] }

# ---- PMOS wiring ---------------------------------------------------------------------------
# Risers of the left half, from the axis outwards, alternately OUTN and OUTP; the right half
# mirrors them with the nets exchanged. OUTP risers take the top row's left drains (MP1) and the
# bottom row's left gates (MP2); OUTN risers take the top row's left gates (MP1) and the bottom
# row's left drains (MP2).
set prise {}
set pnet {}
for {set k 0} {$k < 6} {incr k} {
    lappend prise [expr {-1.2 - 1.44 * $k}]
    lappend pnet [expr {$k % 2 == 0 ? "N" : "P"}]
}
set pring [expr {$pgx}]
set st [row_straps $PG $pnf $pu $yPT [expr {-$pring - 0.3}] [expr {$pring + 0.3}]]
lassign $st PTd1 PTd2 PTs1 PTs2
set sb [row_straps $PG $pnf $pu $yPB [expr {-$pring - 0.3}] [expr {$pring + 0.3}]]
lassign $sb PBd1 PBd2 PBs1 PBs2
foreach yc [list $yPT $yPB] { row_bars $PG $pnf $pu $yc $prise; row_dummies $PG $pnf $pu $yc }
# VDD: source straps onto the guard ring's side m1, both rows.
foreach s [list [list $PTs1 $PTs2] [list $PBs1 $PBs2]] {
    lassign $s a b
    V1M [expr {-$pring - 0.13}] [expr {$a + 0.05}] [expr {-$pring + 0.13}] [expr {$b - 0.05}]
}
set ptop [expr {$yPT + $pyp + 0.5}]
set pbot [expr {$yPB - $pyp - 0.5}]
foreach x $prise n $pnet {
    RM m3 [expr {$x - 0.25}] $pbot [expr {$x + 0.25}] $ptop
    if {$n eq "P"} {
        riser_drain $x $PTd1 $PTd2
        riser_gate $x $PG $yPB
    } else {
        riser_gate $x $PG $yPT
        riser_drain $x $PBd1 $PBd2
    }
}

# ---- NMOS wiring ---------------------------------------------------------------------------
# Four risers a half: OUTP (top row's left drains, MN1), GP (top row's left gates, MN1),
# GN (bottom row's left gates, MN2), OUTN (bottom row's left drains, MN2).
set nrise {-0.8 -1.6 -2.4 -3.2}
set nnet  {P GP GN N}
set nring [expr {$ngx}]
set tailx [expr {$nring + 0.6}]
set st [row_straps $NG $nnf $nu $yNT [expr {-$tailx - 0.5}] [expr {$tailx + 0.5}]]
lassign $st NTd1 NTd2 NTs1 NTs2
set sb [row_straps $NG $nnf $nu $yNB [expr {-$tailx - 0.5}] [expr {$tailx + 0.5}]]
lassign $sb NBd1 NBd2 NBs1 NBs2
foreach yc [list $yNT $yNB] { row_bars $NG $nnf $nu $yc $nrise; row_dummies $NG $nnf $nu $yc }
# TAIL: the two rows' source straps joined outside the ring on both sides (m2).
RM m2 $tailx [expr {$NBs1}] [expr {$tailx + 0.5}] [expr {$NTs2}]
set ntop [expr {$yNT + $nyp + 0.5}]
set nbot [expr {$yNB - $nyp - 0.5}]
foreach x $nrise n $nnet {
    RM m3 [expr {$x - 0.225}] $nbot [expr {$x + 0.225}] $ntop
    switch $n {
        P  { riser_drain $x $NTd1 $NTd2 }
        GP { riser_gate $x $NG $yNT }
        GN { riser_gate $x $NG $yNB }
        N  { riser_drain $x $NBd1 $NBd2 }
    }
}
# Gate bias resistors' centre lines (x = +-rbx), just outside the TAIL links.
set rbx [expr {$tailx + 2.9}]
# VSS along the NMOS ring's top and bottom (ring m1 from the generator) on m2; the top line also
# takes the resistors' rings, the bottom one the replica's VSS.
set vssx [expr {$rbx + 0.9}]
foreach {yg dir} [list $yNtopring 1 $yNbotring -1] {
    V1 [expr {-$nring + 0.6}] [expr {$yg - 0.13}] [expr {$nring - 0.6}] [expr {$yg + 0.13}]
    if {$dir > 0} {
        R m2 -$vssx [expr {$yg - 0.18}] $vssx [expr {$yg + 0.6}]
    } else {
        R m2 [expr {-$rbx + 1.7}] [expr {$yg - 0.6}] [expr {$rbx - 1.7}] [expr {$yg + 0.18}]
    }
}

# =============================================================================================
# Buses (m4), and the trunks' inner edge: OUTP's left of the PMOS well, OUTN's its mirror image
# (the trunks are drawn after CC1 and CC2).
# =============================================================================================
# (1.4 um outside the PMOS well, and no closer to the axis than 12.55 um, where the gate risers
# below it keep 1.34 um from CD's MIM)
set trx1 [expr {min(-$pring - 0.265 - 1.4, -12.55)}]
set trx2 [expr {$trx1 - 2.4}]
set trc  [expr {($trx1 + $trx2) / 2.0}]
# PMOS buses: OUTP over the top row, OUTN over the bottom row, each as high as its row allows so
# that the trunk's current enters it without crowding.
set pxmax 0
foreach x $prise n $pnet { if {$n eq "N"} { set pxmax [expr {max($pxmax, -$x + 0.3)}] } }
set pbh 3.0
R m4 [expr {$trc - 0.8}] [expr {$yPT - $pbh}] $pxmax [expr {$yPT + $pbh}]
R m4 [expr {-$pxmax}] [expr {$yPB - $pbh}] [expr {-$trc + 0.8}] [expr {$yPB + $pbh}]
foreach x $prise n $pnet {
    if {$n eq "P"} { v3 $x $yPT; v3 [expr {-$x}] $yPB } else { v3 $x $yPB; v3 [expr {-$x}] $yPT }
}
# NMOS buses, top to bottom: OUTN, GP, GN, OUTP.
set yb(N)  [expr {$yNT + 1.2}]
set yb(GP) [expr {$yNT - 2.6}]
set yb(GN) [expr {$yNB + 2.6}]
set yb(P)  [expr {$yNB - 1.2}]
# GN's m3 riser from CC2 (GP's on the right) under the trunk's inner edge.
set gvx1 [expr {$trx1 - 0.15}]
set gvx2 [expr {$gvx1 + 0.5}]
# OUTP: trunk to the right half's OUTP riser; GN: left gate riser (m3 from CC2) to the right
# half's GN riser; OUTN and GP are their mirror images.
R m4 [expr {$trc - 0.8}] [expr {$yb(P) - 0.8}] [expr {-[lindex $nrise 3] + 0.3}] [expr {$yb(P) + 0.8}]
R m4 [expr {[lindex $nrise 3] - 0.3}] [expr {$yb(N) - 0.8}] [expr {-$trc + 0.8}] [expr {$yb(N) + 0.8}]
R m4 [expr {$gvx1 - 0.1}] [expr {$yb(GN) - 0.8}] [expr {-[lindex $nrise 2] + 0.3}] [expr {$yb(GN) + 0.8}]
R m4 [expr {[lindex $nrise 1] - 0.3}] [expr {$yb(GP) - 0.8}] [expr {-$gvx1 + 0.1}] [expr {$yb(GP) + 0.8}]
foreach x $nrise n $nnet {
    set m [dict get {P N N P GP GN GN GP} $n]
    v3 $x $yb($n); v3 [expr {-$x}] $yb($m)
}
# The buses' vias onto the trunks.
foreach y [list $yPT $yb(P)] {
    V4 [expr {$trc - 0.59}] [expr {$y - 0.59}] [expr {$trc + 0.59}] [expr {$y + 0.59}]
}
foreach y [list $yPB $yb(N)] {
    V4 [expr {-$trc - 0.59}] [expr {$y - 0.59}] [expr {-$trc + 0.59}] [expr {$y + 0.59}]
}

# =============================================================================================
# Gate bias resistors RB2 (GN, left) and RB1 (GP, right) beside the NMOS pair, mirrored: the top
# end on the gate net, the bottom end on VGN, their rings (p-tap) strapped to the VSS line.
# =============================================================================================
set rbhy 11.645   ;# ring half-height of the generated 0.35 x 18 resistor
set rby [expr {$yNtopring - $rbhy}]
set rbparams [list w 0.35 l 18 viagt 100 viagb 100]
place XRB2 sky130_fd_pr__res_high_po_0p35 $rbparams -$rbx $rby
place XRB1 sky130_fd_pr__res_high_po_0p35 $rbparams $rbx $rby
V1M [expr {-$rbx - 0.45}] [expr {$yNtopring - 0.13}] [expr {-$rbx + 0.45}] [expr {$yNtopring + 0.13}]
# top terminal: m1 pad, vias to m3, m3 down to the gate bus
set rbt [expr {$rby + 10.0}]
set rbb [expr {$rby - 10.0}]
RM m1 [expr {-$rbx - 0.18}] [expr {$rbt - 0.4}] [expr {-$rbx + 0.18}] [expr {$rbt + 0.4}]
v1m -$rbx $rbt; v2m -$rbx $rbt
set gbot [expr {min($yb(GN), $yb(GP)) - 0.3}]
RM m3 [expr {-$rbx - 0.25}] $gbot [expr {-$rbx + 0.25}] [expr {$rbt + 0.2}]
v3 -$rbx $yb(GN); v3 $rbx $yb(GP)

# =============================================================================================
# Replica beside (below) the NMOS pair, on the axis so that VGN reaches RB1 and RB2 over equal
# lengths and the VDD riser comes straight down the axis: MRP|MRM as one two-finger pfet (shared
# source: the mirror's two halves side by side), MRS (the NBIAS sink, towards the DAC's side) on
# the right, MRN (1/60 copy of a pair half, NMOS like the pair) on the left, RT under them and CD
# (the largest part) last. Heights follow the NMOS pair's bottom ring.
# =============================================================================================
set yr [expr {$yNbotring - 4.1}]
set RPG [mosgeo p 4 0.5 2 1]
place XRPM sky130_fd_pr__pfet_01v8 [list w 4 l 0.5 nf 2 m 1 guard 1 viagt 100] 0 $yr
set RSG [mosgeo n 4 0.5 2 1]
place XRS sky130_fd_pr__nfet_01v8 [list w 4 l 0.5 nf 2 m 1 guard 1 viagt 100] 4.0 $yr
set yn [expr {$yr - 1.4}]
set RNG [mosgeo n 1.615 0.19 1 1]
place XRN sky130_fd_pr__nfet_01v8 [list w 1.615 l 0.19 nf 1 m 1 guard 1 viagt 100] -4.0 $yn
set yrt [expr {$yr - 4.8}]
set rt_l 6.0   ;# RT's length, as in xschem/pewlc_xcp.sch
place XRT sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rt_l] 0 $yrt 90
set ycd [expr {$yr - 16.4}]
place XCD sky130_fd_pr__cap_mim_m3_1 [list w 20 l 20] 0 $ycd

# MRP diode: gate bar over both fingers' top pads joined to MRP's drain (column 0).
set rp [dict get $RPG p]
set rtop [expr {$yr + [dict get $RPG ypad]}]
R m1 [expr {-$rp - 0.115}] [expr {$rtop - 0.115}] [expr {$rp / 2 + 0.23}] [expr {$rtop + 0.115}]
R m1 [expr {-$rp - 0.115}] [expr {$yr + 1.9}] [expr {-$rp + 0.115}] [expr {$rtop}]
# PB: MRP drain (column 0) to MRS drain (centre column) on m2.
set ypb [expr {$yr - 0.8}]
R m2 [expr {-$rp - 0.2}] [expr {$ypb - 0.25}] [expr {4.0 + 0.2}] [expr {$ypb + 0.25}]
v1 [expr {-$rp}] $ypb
v1 4.0 $ypb
# VDD riser (m3) on the axis from the PMOS source straps down to MRP|MRM's source and well.
R m3 -0.2 [expr {$yr - 0.45}] 0.2 [expr {$PTs2}]
foreach y [list [expr {($PTs1 + $PTs2) / 2}] [expr {($PBs1 + $PBs2) / 2}]] { v2 0 $y }
set yvdd [expr {$yr - 0.2}]
v1 0 $yvdd; v2 0 $yvdd
set yrring [expr {$yr + [dict get $RPG gy]}]
v1 0 $yrring; v2 0 $yrring
# VGN line (m3) across the replica from RB2's to RB1's bottom end: MRM drain, MRN drain.
set yvgn [expr {$yr - 1.8}]
R m3 [expr {-$rbx - 0.25}] [expr {$yvgn - 0.25}] [expr {$rbx + 0.25}] [expr {$yvgn + 0.25}]
v1m -$rbx $yvgn; v2m -$rbx $yvgn
RM m1 [expr {-$rbx - 0.18}] [expr {$yvgn - 0.3}] [expr {-$rbx + 0.18}] [expr {$yvgn + 0.3}]
v1 $rp $yvgn; v2 $rp $yvgn
set rnp [dict get $RNG p]
set xnd [expr {-4.0 - $rnp / 2}]
set xns [expr {-4.0 + $rnp / 2}]
v1 $xnd $yvgn; v2 $xnd $yvgn
# MRN: top gate pad enlarged (minimum m1 area); diode: bottom gate pad to its drain.
set ntp [expr {$yn + [dict get $RNG ypad]}]
R m1 -4.145 [expr {$ntp - 0.115}] -3.855 [expr {$ntp + 0.2}]
set nbp [expr {$yn - [dict get $RNG ypad]}]
R m1 [expr {$xnd - 0.115}] [expr {$nbp - 0.115}] [expr {-4.0 + 0.23}] [expr {$nbp + 0.115}]
R m1 [expr {$xnd - 0.115}] [expr {$nbp - 0.115}] [expr {$xnd + 0.115}] [expr {$yn - 0.5}]
# VTR: MRN source to RT's left end (m2).
set yvtr [expr {$yn + 0.4}]
v1 $xns $yvtr
R m2 [expr {$xns - 0.18}] [expr {$yrt - 0.25}] [expr {$xns + 0.18}] [expr {$yvtr + 0.18}]
set rtl [expr {-($rt_l / 2 + 0.9875)}]
R m2 $rtl [expr {$yrt - 0.25}] [expr {$xns + 0.18}] [expr {$yrt + 0.25}]
R m1 [expr {$rtl - 0.4}] [expr {$yrt - 0.18}] [expr {$rtl + 0.4}] [expr {$yrt + 0.18}]
v1 $rtl $yrt
# VSS of the replica: MRS sources and the rings of MRS and MRN up to the NMOS bottom VSS line;
# RT's right end, and the line's drop to CD's bottom plate (VSS), on m2 at x = 6.5.
foreach x [list [expr {4.0 - $rp}] [expr {4.0 + $rp}]] {
    v1 $x [expr {$yr + 1.6}]
    R m2 [expr {$x - 0.18}] [expr {$yr + 1.4}] [expr {$x + 0.18}] [expr {$yNbotring}]
}
set yrsring [expr {$yr + [dict get $RSG gy]}]
V1 2.9 [expr {$yrsring - 0.13}] 5.1 [expr {$yrsring + 0.13}]
# NBIAS: MRS gate bar over both fingers' top pads.
set rstop [expr {$yr + [dict get $RSG ypad]}]
R m1 [expr {4.0 - $rp / 2 - 0.23}] [expr {$rstop - 0.115}] [expr {4.0 + $rp / 2 + 0.23}] [expr {$rstop + 0.115}]
set yrnring [expr {$yn + [dict get $RNG gy]}]
v1 -4.0 $yrnring
R m2 -4.18 $yrnring -3.82 $yNbotring
set rtr [expr {$rt_l / 2 + 0.9875}]
# the VSS riser stays at x = 6.7, clear of PB's bar
set xvss 6.7
R m1 [expr {$rtr - 0.4}] [expr {$yrt - 0.18}] [expr {$xvss + 0.4}] [expr {$yrt + 0.18}]
v1 $xvss $yrt
R m2 [expr {$xvss - 0.25}] [expr {$ycd + 10.0}] [expr {$xvss + 0.25}] [expr {$yNbotring}]
R m3 [expr {$xvss - 0.3}] [expr {$ycd + 9.9}] [expr {$xvss + 0.3}] [expr {$ycd + 10.6}]
v2 $xvss [expr {$ycd + 10.3}]
# RT's ring tied to its VSS end (li).
R li [expr {$rtr + 0.9}] [expr {$yrt - 0.085}] [expr {$rtr + 1.75}] [expr {$yrt + 0.085}]
# CD's top plate (m4) up to the VGN line.
R m4 -0.5 [expr {$ycd + 9.0}] 0.5 [expr {$yvgn + 0.25}]
v3 0 $yvgn

# =============================================================================================
# Fixed capacitance: CF1 (gates on OUTP, left) and CF2 (gates on OUTN, right), accumulation pfets
# with source, drain and well on VSS, under the pair block. Each array is cf_cols columns of one
# generated pfet of one finger in cf_rows rows, each column in its own tap ring; neighbouring
# columns share a ring side, so every gate has n+ well taps on both sides, 0.57 um of well from its
# channel, and the accumulation charge never crosses more well than that. CF1's and CF2's inner
# columns share the ring side on the axis. Every ring side carries m1 and vias, joined to the
# source and drain on m1. (A ring butted against the source and drain would halve the well path,
# but the generator then puts its contacts within 0.12 um of the source's: design notes 25.)
# Each row's VSS strap (m2) runs across both arrays: the differential current of the fixed
# capacitance turns back inside its own row and never crosses the VSS rail. In every channel
# between rows the two rows' gate pads are joined on m1 in each column and on an m2 plate across
# the half; the trunk drops onto every plate.
# =============================================================================================
set CG   [mosgeo p $cf_w $cf_l 1 $cf_rows]
set cgx  [dict get $CG gx]
set cgy  [dict get $CG gy]
set cdy  [dict get $CG dy]
set cyp  [dict get $CG ypad]
set chw  [dict get $CG hw]
set cp   [dict get $CG p]
set cpx  [expr {2 * $cgx}]
set yrail1 [expr {$ycd - 11.4}]
set yrail2 [expr {$yrail1 - 1.0}]
set cytop [expr {$yrail2 - 1.2}]
set cyc  [expr {$cytop - $cgy}]
set cybot [expr {$cyc - $cgy}]
# (column j counted from the axis; x of its centre on the OUTP side)
proc cfcol {j} { global cgx cpx; return [expr {-$cgx - $j * $cpx}] }
proc cfrow {k} { global cyc cf_rows cdy; return [expr {$cyc + ($k - ($cf_rows - 1) / 2.0) * $cdy}] }
set cxout [expr {[cfcol [expr {$cf_cols - 1}]] - $cgx}]
# (the trunk spans the half over the array, so its drops run down the half's middle, where they
# also halve the m2 plates' longest run)
set xedge [expr {$cxout - 0.3}]
set xcfin -1.6
set xdrop [expr {($xedge + $xcfin) / 2.0}]
# (the rings' top and bottom sides, which only the array's ends have, keep their li alone: with
# metal there the corners that neighbouring columns share break the contact and m1 rules)
set cparams [list w $cf_w l $cf_l nf 1 m $cf_rows guard 1 viagl 100 viagr 100]
for {set j 0} {$j < $cf_cols} {incr j} {
    place XCF1c$j sky130_fd_pr__pfet_01v8 $cparams [cfcol $j] $cyc
    place XCF2c$j sky130_fd_pr__pfet_01v8 $cparams [expr {-[cfcol $j]}] $cyc h
}
# gate pads of one column joined on m1 between (y1, y2), with vias up to m2
proc cfpads {x y1 y2} {
    RM m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    V1M [expr {$x - 0.13}] [expr {($y1 + $y2) / 2.0 - 0.15}] [expr {$x + 0.13}] [expr {($y1 + $y2) / 2.0 + 0.15}]
}
for {set k 0} {$k < $cf_rows} {incr k} {
    set y [cfrow $k]
    # VSS: a strap across both arrays, with vias onto every ring side
    R m2 [expr {$cxout - 0.3}] [expr {$y - 0.5}] [expr {-$cxout + 0.3}] [expr {$y + 0.5}]
    for {set j 0} {$j <= $cf_cols} {incr j} {
        set xr [expr {-$j * $cpx}]
        V1M [expr {$xr - 0.13}] [expr {$y - 0.35}] [expr {$xr + 0.13}] [expr {$y + 0.35}]
    }
    # source and drain of every finger onto the strap, and onto the ring sides beside them (m1)
    for {set j 0} {$j < $cf_cols} {incr j} {
        foreach sgn {-1 1} {
            set xs [expr {[cfcol $j] + $sgn * $cp / 2.0}]
            V1M [expr {$xs - 0.13}] [expr {$y - 0.35}] [expr {$xs + 0.13}] [expr {$y + 0.35}]
            RM m1 $xs [expr {$y - $chw}] [expr {[cfcol $j] + $sgn * $cgx}] [expr {$y + $chw}]
        }
    }
    # gate: the channel above the row (or the top pads of the last row), and the bottom pads
    # of the first row, on m1 in each column and an m2 plate across the half
    set plates {}
    if {$k < $cf_rows - 1} {
        lappend plates [list [expr {$y + $cyp - 0.115}] [expr {$y + $cdy - $cyp + 0.115}]]
    } else {
        lappend plates [list [expr {$y + $cyp - 0.115}] [expr {$y + $cyp + 0.115}]]
    }
    if {$k == 0} { lappend plates [list [expr {$y - $cyp - 0.115}] [expr {$y - $cyp + 0.115}]] }
    foreach pl $plates {
        lassign $pl y1 y2
        for {set j 0} {$j < $cf_cols} {incr j} { cfpads [cfcol $j] $y1 $y2 }
        set ym [expr {($y1 + $y2) / 2.0}]
        RM m2 [expr {$cxout + 0.2}] [expr {min($y1, $ym - 0.3)}] -0.35 [expr {max($y2, $ym + 0.3)}]
        # trunk drop (m2 to m5)
        foreach x [list $xdrop [expr {-$xdrop}]] {
            R m3 [expr {$x - 0.9}] [expr {$ym - 0.3}] [expr {$x + 0.9}] [expr {$ym + 0.3}]
            R m4 [expr {$x - 0.9}] [expr {$ym - 0.8}] [expr {$x + 0.9}] [expr {$ym + 0.8}]
            V2 [expr {$x - 0.8}] [expr {$ym - 0.2}] [expr {$x + 0.8}] [expr {$ym + 0.2}]
            V3 [expr {$x - 0.8}] [expr {$ym - 0.2}] [expr {$x + 0.8}] [expr {$ym + 0.2}]
            V4 [expr {$x - 0.59}] [expr {$ym - 0.59}] [expr {$x + 0.59}] [expr {$ym + 0.59}]
        }
    }
}

# =============================================================================================
# Coupling capacitors CC2 (top OUTP, bottom GN, left) and CC1 (top OUTN, bottom GP, right),
# mirror images under the CF arrays; the bottom plate's m3 runs to the gate net's m3 riser
# beside the NMOS pair, the top plate reaches the trunk through an m5 plate.
# =============================================================================================
set xcc [expr {$gvx1 - 6.93 + 0.3}]
# (at the height where the first side arrays left them, under the NMOS pair's level)
set ycc [expr {$yPT + $pgy - 45.92 - 0.9 - 6.2}]
place XCC2 sky130_fd_pr__cap_mim_m3_1 [list w 12 l 12] $xcc $ycc
place XCC1 sky130_fd_pr__cap_mim_m3_1 [list w 12 l 12] [expr {-$xcc}] $ycc h
RM m3 [expr {$xcc + 6.5}] [expr {$ycc - 1.0}] $gvx2 [expr {$ycc + 1.0}]
RM m3 $gvx1 [expr {$ycc - 1.0}] $gvx2 [expr {max($yb(GN), $yb(GP)) + 0.3}]
v3 [expr {($gvx1 + $gvx2) / 2}] $yb(GN); v3 [expr {-($gvx1 + $gvx2) / 2}] $yb(GP)
# (the top plate's m4 is brought out above the capacitor cell: vias of the top level may not
# overlap the cell's own m4)
RM m4 [expr {$xcc - 5.5}] [expr {$ycc + 5.6}] [expr {$xcc + 4.0}] [expr {$ycc + 7.6}]
RM m5 [expr {$xcc - 5.5}] [expr {$ycc + 5.6}] $trx1 [expr {$ycc + 7.6}]
foreach dx {-4.0 -1.5 1.0 3.0} {
    V4M [expr {$xcc + $dx - 0.59}] [expr {$ycc + 6.6 - 0.59}] [expr {$xcc + $dx + 0.59}] [expr {$ycc + 6.6 + 0.59}]
}

# =============================================================================================
# Trunks OUTP (left) and OUTN (right): m5 from the cell's bottom edge to its top edge, over the
# array from the cell's edge to near the axis and beside the pair from the cell's edge to the
# pair's well, with m4 under it wherever no other net's m4 is, joined by via4 arrays. The ports
# are the bands where the two parts meet, over the VSS rail; m4 breaks there to keep off the rail.
# =============================================================================================
set ytop [expr {$yPT + $pgy + 0.265}]
set ybot [expr {$cybot - 0.6}]
# (0.4 um clear of the gate buses' ends at gvx1 - 0.1)
set x4in [expr {$gvx1 - 0.6}]
RM m5 $xedge $ybot $xcfin $yrail1
RM m5 $xedge $yrail2 $trx1 $ytop
RM m4 [expr {$xedge + 0.9}] [expr {$ybot + 0.3}] [expr {$xcfin - 0.3}] [expr {$yrail2 - 0.4}]
RM m4 $xedge [expr {$yrail1 + 0.4}] $x4in [expr {$ytop - 0.3}]
# (above CD both reach over the gate risers to 1.4 um from the pair's well, m4 except at the gate
# buses; CD is not centred, and its plates would see OUTP closer than OUTN)
set x5in [expr {$trx1 + 1.35}]
set ygb1 [expr {min($yb(GN), $yb(GP)) - 1.2}]
set ygb2 [expr {max($yb(GN), $yb(GP)) + 1.2}]
RM m5 $trx1 [expr {$ycd + 10.6}] $x5in $ytop
RM m4 $x4in [expr {$ycd + 10.6}] $x5in $ygb1
RM m4 $x4in $ygb2 $x5in [expr {$ytop - 0.3}]

# via4 arrays, mirrored
proc V4A {x1 y1 x2 y2} { if {abs($x2 - $x1) >= 1.18 && abs($y2 - $y1) >= 1.18} { V4M $x1 $y1 $x2 $y2 } }
# Keep via4 off CC2's own m4, and over the array at least 5.2 um from the drops: runs/rc/geometry.py
# takes every via4 within 5 um of the port's centre over the array for a drop.
set ccx1 [expr {$xcc - 7.0}]
set ccy1 [expr {$ycc - 6.5}]
set ccy2 [expr {$ycc + 5.6}]
V4A [expr {$xedge + 0.2}] [expr {$yrail1 + 0.6}] [expr {$x4in - 0.2}] $ccy1
V4A [expr {$xedge + 0.2}] $ccy1 $ccx1 $ccy2
V4A [expr {$xedge + 0.2}] $ccy2 [expr {$x4in - 0.2}] [expr {$ytop - 0.5}]
V4A [expr {$x4in - 0.2}] [expr {$ycd + 10.8}] [expr {$x5in - 0.2}] [expr {$ygb1 - 0.2}]
V4A [expr {$x4in - 0.2}] [expr {$ygb2 + 0.2}] [expr {$x5in - 0.2}] [expr {$ytop - 0.5}]
V4A [expr {$xedge + 1.1}] [expr {$ybot + 0.5}] [expr {$xdrop - 5.2}] [expr {$yrail2 - 0.6}]
V4A [expr {$xdrop + 5.2}] [expr {$ybot + 0.5}] [expr {$xcfin - 0.5}] [expr {$yrail2 - 0.6}]
# Arms: m5 over the pair's OUTP and OUTN buses, with via4 clear of the buses' via3; the NMOS
# pair's buses grow by 1.6 um for them (OUTN upwards, OUTP downwards).
set nxmax [expr {-[lindex $nrise 3] + 0.3}]
R m4 $trc [expr {$yb(P) - 2.4}] $nxmax [expr {$yb(P) - 0.8}]
R m4 [expr {-$nxmax}] [expr {$yb(N) + 0.8}] [expr {-$trc}] [expr {$yb(N) + 2.4}]
# (each line: the arm's end, its height, and its via rows' heights, for OUTP and then for OUTN)
foreach {xa pa1 pa2 pv1 pv2 pv3 pv4 na1 na2 nv1 nv2 nv3 nv4} [list \
        $pxmax [expr {$yPT - $pbh + 0.6}] [expr {$yPT + $pbh}] \
        [expr {$yPT - $pbh + 0.8}] [expr {$yPT - 0.55}] [expr {$yPT + 0.55}] [expr {$yPT + $pbh - 0.2}] \
        [expr {$yPB - $pbh}] [expr {$yPB + $pbh - 0.6}] \
        [expr {$yPB - $pbh + 0.2}] [expr {$yPB - 0.55}] [expr {$yPB + 0.55}] [expr {$yPB + $pbh - 0.8}] \
        $nxmax [expr {$yb(P) - 2.4}] [expr {$yb(P) + 0.8}] \
        [expr {$yb(P) - 2.2}] [expr {$yb(P) - 0.55}] {} {} \
        [expr {$yb(N) - 0.8}] [expr {$yb(N) + 2.4}] \
        {} {} [expr {$yb(N) + 0.55}] [expr {$yb(N) + 2.2}]] {
    R m5 $trx1 $pa1 $xa $pa2
    R m5 [expr {-$xa}] $na1 [expr {-$trx1}] $na2
    foreach {y1 y2} [list $pv1 $pv2 $pv3 $pv4] {
        if {$y1 ne {}} { V4 [expr {$x5in + 0.2}] $y1 [expr {$xa - 0.2}] $y2 }
    }
    foreach {y1 y2} [list $nv1 $nv2 $nv3 $nv4] {
        if {$y1 ne {}} { V4 [expr {-$xa + 0.2}] $y1 [expr {-$x5in - 0.2}] $y2 }
    }
}

# =============================================================================================
# VSS: the rail (m3) under the pair block, which CD's bottom plate joins, and three risers (m3)
# from it down through the fixed capacitance: its outer ring sides and the axis, each with a via
# onto every row's VSS strap.
# =============================================================================================
set vsx $cxout
R m3 [expr {$vsx - 0.3}] $yrail2 [expr {-$vsx + 0.3}] $yrail1
R m3 -2.0 $yrail1 2.0 [expr {$ycd - 10.0}]
foreach xr [list $vsx 0] {
    RM m3 [expr {$xr - 0.3}] [expr {$cybot + 0.3}] [expr {$xr + 0.3}] $yrail1
    for {set k 0} {$k < $cf_rows} {incr k} {
        set y [cfrow $k]
        V2M [expr {$xr - 0.14}] [expr {$y - 0.5}] [expr {$xr + 0.14}] [expr {$y + 0.5}]
    }
}

# =============================================================================================
# Edge access: TAIL and NBIAS at the pair's height, VDD at both edges, each drawn on both sides
# so that the trunks keep mirror-image surroundings. The VSS rail already spans the cell.
# =============================================================================================
# TAIL: the source straps' links out on m2 past the gate resistors, then m3 under the trunk,
# clear of the gate risers' tops (2.2 um of m3 for the full tail current)
set ytail1 [expr {max($yb(GN), $yb(GP)) + 0.3 + 0.3}]
set ytail2 [expr {$ytail1 + 2.2}]
set xtm [expr {$rbx + 0.6}]
RM m2 $tailx $ytail1 [expr {$xtm + 1.3}] $ytail2
V2M [expr {$xtm + 0.1}] [expr {$ytail1 + 0.1}] [expr {$xtm + 1.2}] [expr {$ytail2 - 0.1}]
RM m3 $xtm $ytail1 [expr {-$xedge}] $ytail2
# NBIAS: MRS's gate bar out past its ring on m1, up to m3 across the VSS drop (m2), down to m2
# beyond the gate resistors and out to the right edge; an m2 loop under CD brings it to the left
# edge too, for the divider, and gives the OUTP trunk the same m2 underneath.
set ynb $rstop
set xnb1 [expr {4.0 + 1.8}]
set xnb2 [expr {$rbx + 1.8}]
R m1 [expr {4.0 + $rp / 2}] [expr {$ynb - 0.115}] [expr {$xnb1 + 0.2}] [expr {$ynb + 0.115}]
v1 $xnb1 $ynb; v2 $xnb1 $ynb
R m3 [expr {$xnb1 - 0.3}] [expr {$ynb - 0.3}] [expr {$xnb2 + 0.3}] [expr {$ynb + 0.3}]
v2 $xnb2 $ynb
set ynl [expr {$yrail1 + 0.9}]
RM m2 [expr {$xnb2 - 0.3}] [expr {$ynb - 0.3}] [expr {-$xedge}] [expr {$ynb + 0.3}]
RM m2 [expr {$xnb2 - 0.3}] [expr {$ynl - 0.3}] [expr {$xnb2 + 0.3}] [expr {$ynb + 0.3}]
R m2 [expr {-$xnb2 - 0.3}] [expr {$ynl - 0.3}] [expr {$xnb2 + 0.3}] [expr {$ynl + 0.3}]
# VDD: the top PMOS row's source strap out to both edges
RM m2 $xedge $PTs1 [expr {-$pring - 0.3}] $PTs2

# =============================================================================================
# Ports, on metal in the top cell.
# =============================================================================================
proc mkport {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# (OUTP and OUTN: the trunks' bands over the VSS rail, where the coil's terminals land)
mkport OUTP  m5 $xedge $yrail2 $xcfin $yrail1
mkport OUTN  m5 [expr {-$xcfin}] $yrail2 [expr {-$xedge}] $yrail1
# (TAIL and NBIAS at the right edge for the DAC, and at the left edge too, where the divider
# takes NBIAS)
foreach sgn {-1 1} {
    mkport TAIL  m3 [expr {-$sgn * $xedge}] $ytail1 [expr {-$sgn * ($xedge + 1.0)}] $ytail2
    mkport NBIAS m2 [expr {-$sgn * $xedge}] [expr {$ynb - 0.3}] [expr {-$sgn * ($xedge + 1.0)}] [expr {$ynb + 0.3}]
    mkport VDD m2 [expr {$sgn * $xedge}] $PTs1 [expr {$sgn * ($xedge + 1.0)}] $PTs2
    mkport VSS m3 [expr {$sgn * $xedge}] $yrail2 [expr {$sgn * ($xedge + 1.0)}] $yrail1
}

select top cell
gds write pewlc_xcp.gds
writeall force
save pewlc_xcp
quit -noprompt
