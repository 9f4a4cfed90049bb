# pewlc_det layout

set unit 20.0   ;# MIM side of CC1..CC4 and of each CHD, CHR unit (the kit's largest is 20)
set gap  3.0    ;# axis channel between the halves, room for GP and GN on m2

# start a fresh cell
drc off
snap internal
cellname create pewlc_det
load pewlc_det
catch {cellname delete (UNNAMED)}

# define helpers
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc setbox {x1 y1 x2 y2} {
    set a [g5 [expr {min($x1, $x2)}]]; set b [g5 [expr {min($y1, $y2)}]]
    set c [g5 [expr {max($x1, $x2)}]]; set d [g5 [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
}
proc R {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
proc RM {layer x1 y1 x2 y2} { R $layer $x1 $y1 $x2 $y2; R $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2 }

# (a centred via of at least the minimum size, metal surrounds from the kit's procs)
proc via {n x y {w 0} {h 0}} {
    set m [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $n]
    set w [expr {max($w, $m) / 2.0}]; set h [expr {max($h, $m) / 2.0}]
    setbox [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    sky130::via${n}_draw
}
proc viaM {n x y {w 0} {h 0}} { via $n $x $y $w $h; via $n [expr {-$x}] $y $w $h }

# (a generated device with its origin at x, y)
proc place {name gen params x y {o 0}} {
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    box values 0 0 0 0
    getcell $cell $o child 0 0 parent [g5 $x]um [g5 $y]um
    identify $name
}
proc label_port {name layer x1 y1 x2 y2 idx} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# size the MIM grid
# Mirrored about x = 0, OUTP side left, rows from the top:
#   CHD  CC1 | CC2  CHR     OUTP and OUTN on the top edge
#   CHD  CC3 | CC4  CHR
#   CHD [devices]   CHR     DET REP VREFN VREFP NBIAS VDD VSS on the bottom edge
# The generator's unit is an m3 plate 2 hx by 2 hy round its origin with the bottom plate's
# via3 strip on its east side; the top plate (m4) runs from tx1 to tx2 and ty up and down.
set hx  [expr {($unit + 1.86) / 2.0}]
set hy  [expr {($unit + 0.4) / 2.0}]
set tx1 [expr {-$hx + 0.395}]
set tx2 [expr {-$hx + $unit + 0.005}]
set ty  [expr {$unit / 2.0 - 0.195}]
set px  [expr {2 * $hx + 1.2}]
set py  [expr {2 * $hy + 1.2}]
set xc1 [expr {-$gap / 2.0 - $hx}]
set xc0 [expr {$xc1 - $px}]
proc rowy {r} { global py; return [expr {$r * $py}] }

# place MIM units
# (the OUTN half flipped, so that every bottom-plate strip faces the axis)
foreach {name col row} {CHD1 0 0 CHD2 0 1 CHD3 0 2 CC3 1 1 CC1 1 2} {
    set x [expr {$col == 0 ? $xc0 : $xc1}]
    place X$name sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit] $x [rowy $row]
    set mate [dict get {CHD1 CHR1 CHD2 CHR2 CHD3 CHR3 CC3 CC4 CC1 CC2} $name]
    place X$mate sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit] [expr {-$x}] [rowy $row] h
}

# join hold bottom plates
RM m3 [expr {$xc0 - $hx}] [expr {-$hy}] [expr {$xc0 + $hx}] [expr {[rowy 2] + $hy}]

# tie CC3 and CC4 to VSS
# (m4 from the hold column's bottom-plate strip onto the top plate beside it)
RM m4 [expr {$xc0 + $hx - 0.5}] [expr {[rowy 1] - 5.0}] [expr {$xc1 + $tx1 + 1.0}] [expr {[rowy 1] + 5.0}]

# draw m5 plates DET and OUTP
proc topvias {x r} {
    global tx1 tx2 ty
    set y [rowy $r]
    R via4 [expr {$x + $tx1 + 0.6}] [expr {$y - $ty + 0.6}] [expr {$x + $tx2 - 0.6}] [expr {$y + $ty - 0.6}]
    R via4 [expr {-$x - $tx1 - 0.6}] [expr {$y - $ty + 0.6}] [expr {-$x - $tx2 + 0.6}] [expr {$y + $ty - 0.6}]
}
foreach r {0 1 2} { topvias $xc0 $r }
topvias $xc1 2
set ytop [expr {[rowy 2] + $hy}]
RM m5 [expr {$xc0 + $tx1}] [expr {-$ty}] [expr {$xc0 + $tx2}] [expr {[rowy 2] + $ty}]
RM m5 [expr {$xc1 + $tx1}] [expr {[rowy 2] - $ty}] [expr {$xc1 + $tx2}] $ytop

# place followers
# Fingers D MR1 MR1 MF1 MF1 MF2 MF2 MR2 MR2 D, strips s0..s10: drains (VDD) outside each pair,
# REP on s2 and s8, DET on s4 and s6. DET and REP share one centroid and both dummies lie
# between VDD strips, shorted on VDD.
set fp 0.79
set dc -0.155   ;# channel centre below the device's origin (gate contacts on top only)
set yf 5.5
place XFOL sky130_fd_pr__nfet_01v8 [list w 4 l 0.5 nf 10 guard 1 topc 1 botc 0 viagb 100] 0 $yf ;# W 8 a follower as 2 x 4
proc sx {j} { global fp; return [expr {($j - 5) * $fp}] }
proc fx {i} { global fp; return [expr {($i - 4.5) * $fp}] }
set yDET [expr {$yf + $dc + 1.1}]
set yVDD [expr {$yf + $dc}]
set yREP [expr {$yf + $dc - 1.1}]
set ypad [expr {$yf + 2.12}]
# strap strips to bands
foreach j {0 1 3 5 7 9 10} { via 1 [sx $j] $yVDD }
foreach j {4 6} { via 1 [sx $j] $yDET }
foreach j {2 8} { via 1 [sx $j] $yREP }
R m2 [expr {[sx 0] - 0.2}] [expr {$yVDD - 0.2}] [expr {[sx 10] + 0.2}] [expr {$yVDD + 0.2}]
set xtr 5.6   ;# DET and REP trunks (m3)
R m2 [expr {-$xtr - 0.2}] [expr {$yDET - 0.2}] [expr {[sx 6] + 0.2}] [expr {$yDET + 0.2}]
R m2 [expr {[sx 2] - 0.2}] [expr {$yREP - 0.2}] [expr {$xtr + 0.2}] [expr {$yREP + 0.2}]
# join gate pads in pairs
foreach {a b} {1 2 3 4 5 6 7 8} {
    R m1 [expr {[fx $a] - 0.23}] [expr {$yf + 2.005}] [expr {[fx $b] + 0.23}] [expr {$yf + 2.235}]
}
# tie dummies to VDD
# (outer strip up past the strips' ends and across to its pad, clear of the next strip)
foreach s {-1 1} {
    set xs [expr {$s * [sx 10]}]
    R m1 [expr {$xs - 0.115}] [expr {$yf + 1.745}] [expr {$xs + 0.115}] [expr {$yf + 2.235}]
    R m1 $xs [expr {$yf + 2.005}] [expr {$s * [fx 9]}] [expr {$yf + 2.235}]
}

# place sinks
# Fingers D R R R R S S R R R R D (S is MSD1, R MSR1), strips s0..s12: DET on s6, REP on s2 s4
# s8 s10, VSS on the rest. MSD1 and MSR1 share one centroid; the dummies' gates are on VSS.
set ys -0.5
set sp 1.29   ;# finger pitch at L 1
place XSNK sky130_fd_pr__nfet_01v8 [list w 3 l 1 nf 12 guard 1 topc 1 botc 0 viagb 100] 0 $ys ;# MSD1 2 x 3, MSR1 8 x 3, L 1
proc tx {j} { global sp; return [expr {($j - 6) * $sp}] }
proc gx {i} { global sp; return [expr {($i - 5.5) * $sp}] }
set ysb [expr {$ys + 0.8}]
set ysr [expr {$ys - 0.6}]
set ygp [expr {$ys + 1.62}]
# strap DET and REP strips
via 1 [tx 6] $ysb
foreach j {2 4 8 10} { via 1 [tx $j] $ysr }
R m2 [expr {-$xtr - 0.2}] [expr {$ysb - 0.2}] [expr {[tx 6] + 0.2}] [expr {$ysb + 0.2}]
R m2 [expr {[tx 2] - 0.2}] [expr {$ysr - 0.2}] [expr {$xtr + 0.2}] [expr {$ysr + 0.2}]
# tie VSS strips to the ring
foreach j {0 1 3 5 7 9 11 12} {
    R m1 [expr {[tx $j] - 0.115}] [expr {$ys - 2.13}] [expr {[tx $j] + 0.115}] [expr {$ys - 1.6}]
}
# tie dummy gates to the outer strips
foreach s {-1 1} {
    set xs [expr {$s * [tx 12]}]
    R m1 [expr {$xs - 0.115}] [expr {$ys + 1.245}] [expr {$xs + 0.115}] [expr {$ys + 1.735}]
    R m1 $xs [expr {$ys + 1.505}] [expr {$s * [gx 11]}] [expr {$ys + 1.735}]
}
# join the gates and take NBIAS down the axis
R m1 [expr {[gx 1] - 0.48}] [expr {$ys + 1.505}] [expr {[gx 10] + 0.48}] [expr {$ys + 1.735}]
set ybot -10.8
via 1 0 $ygp
via 2 0 $ygp
R m3 -0.2 $ybot 0.2 $ygp
# join the follower ring to the sinks' ring
# (li between the sinks' top side and the followers' bottom side)
RM li -3.585 [expr {$ys + 2.045}] -3.415 [expr {$yf - 2.545}]

# draw DET and REP trunks
R m3 [expr {-$xtr - 0.2}] $ysb [expr {-$xtr + 0.2}] $yDET
R m3 [expr {$xtr - 0.2}] $ysr [expr {$xtr + 0.2}] $yDET
via 2 -$xtr $yDET
via 2 $xtr $yREP
via 2 -$xtr $ysb
via 2 $xtr $ysr

# place bias resistors
# RB3 RB1 on the left, RB2 RB4 mirrored on the right; gate ends at the top.
set xrb 10.6
set rp 0.83
place XRBL sky130_fd_pr__res_high_po_0p35 [list l 15 nx 2 viagb 100] -$xrb 0 ;# about 13 kohm, 11 ns with CC
place XRBR sky130_fd_pr__res_high_po_0p35 [list l 15 nx 2 viagb 100] $xrb 0 h
set xin  [expr {$xrb - $rp / 2.0}]
set xout [expr {$xrb + $rp / 2.0}]
# wire GR1 and GR2
# (pad pair, outer bar, and an m3 tab down from the CC3 plate)
set yg1 [expr {$yf + 3.85}]
viaM 1 [sx 2] $ypad
RM m2 [expr {[sx 2] - 0.15}] $ypad [expr {[sx 2] + 0.15}] [expr {$yg1 + 0.6}]
RM m2 [expr {-$xout - 0.15}] [expr {$yg1 - 0.15}] [expr {[sx 2] + 0.15}] [expr {$yg1 + 0.15}]
viaM 1 -$xout $yg1
viaM 2 [sx 2] [expr {$yg1 + 0.45}]
RM m3 [expr {[sx 2] - 0.3}] [expr {$yg1 + 0.3}] [expr {[sx 2] + 0.3}] [expr {[rowy 1] - $hy + 0.3}]
# wire GP and GN
# (pad pair, inner bar, and up the axis channel to the CC1 plate)
set yg0 [expr {$yf + 3.3}]
set ycc [expr {[rowy 2] - $hy + 1.0}]
viaM 1 [sx 4] $ypad
viaM 1 [sx 4] $yg0
RM m1 [expr {-$xin - 0.125}] [expr {$yg0 - 0.15}] [expr {[sx 4] + 0.15}] [expr {$yg0 + 0.15}]
RM m2 [expr {[sx 4] - 0.15}] $ypad [expr {[sx 4] + 0.15}] $ycc
viaM 2 [sx 4] $ycc
RM m3 [expr {-$gap / 2.0 - 0.2}] [expr {$ycc - 0.3}] [expr {[sx 4] + 0.2}] [expr {$ycc + 0.3}]
# wire VREFN and VREFP
set yvn -8.0
set yvp -9.0
viaM 1 -$xin $yvn
viaM 1 -$xout $yvp
R m2 [expr {-$xin - 0.15}] [expr {$yvn - 0.15}] [expr {$xin + 0.15}] [expr {$yvn + 0.15}]
R m2 [expr {-$xout - 0.15}] [expr {$yvp - 0.15}] [expr {$xout + 0.15}] [expr {$yvp + 0.15}]
set xvr 3.0
via 2 -$xvr $yvn
via 2 $xvr $yvp
R m3 [expr {-$xvr - 0.2}] $ybot [expr {-$xvr + 0.2}] $yvn
R m3 [expr {$xvr - 0.2}] $ybot [expr {$xvr + 0.2}] $yvp

# take VDD down on m4
set xvdd 1.5
via 2 $xvdd $yVDD
via 3 $xvdd $yVDD
R m3 [expr {$xvdd - 0.3}] [expr {$yVDD - 0.3}] [expr {$xvdd + 0.3}] [expr {$yVDD + 0.3}]
R m4 [expr {$xvdd - 0.5}] $ybot [expr {$xvdd + 0.5}] [expr {$yVDD + 0.2}]

# draw VSS rail
# (m1 and m2 along the bottom over the resistors' rings, up to both hold columns; the sinks'
# ring joins it on m1)
set yrl [expr {$ybot + 0.45}]
R m1 [expr {$xc0 + $hx - 0.6}] $ybot [expr {-$xc0 - $hx + 0.6}] [expr {$ybot + 0.9}]
R m2 [expr {$xc0 + $hx - 0.6}] $ybot [expr {-$xc0 - $hx + 0.6}] [expr {$ybot + 0.9}]
foreach x {-20.0 -13.0 -6.0 6.0 13.0 20.0} { via 1 $x $yrl 0.8 0.5 }
RM m3 [expr {$xc0 + $hx - 0.2}] $ybot [expr {$xc0 + $hx + 1.0}] [expr {-$hy + 0.5}]
viaM 2 [expr {$xc0 + $hx + 0.4}] $yrl 0.6 0.5
RM m1 -3.65 $ybot -3.35 [expr {$ys - 2.13}]

# take DET and REP to their plates
set yl 3.5
RM m3 [expr {-$xtr - 0.8}] [expr {$yl - 0.8}] [expr {-$xtr + 0.8}] [expr {$yl + 0.8}]
viaM 3 -$xtr $yl 1.2 1.2
viaM 4 -$xtr $yl
RM m4 [expr {-$xtr - 0.8}] [expr {$yl - 0.8}] [expr {-$xtr + 0.8}] [expr {$yl + 0.8}]
RM m5 [expr {$xc0 + $tx2 - 0.5}] [expr {$yl - 1.0}] [expr {-$xtr + 0.8}] [expr {$yl + 1.0}]
set xport 13.0
RM m5 [expr {-$xport - 1.0}] $ybot [expr {-$xport + 1.0}] [expr {$yl + 1.0}]

# label ports
label_port OUTP  metal5 [expr {$xc1 - 1.0}] [expr {$ytop - 0.5}] [expr {$xc1 + 1.0}] $ytop 1
label_port OUTN  metal5 [expr {-$xc1 - 1.0}] [expr {$ytop - 0.5}] [expr {-$xc1 + 1.0}] $ytop 2
label_port VREFP metal3 [expr {$xvr - 0.2}] $ybot [expr {$xvr + 0.2}] [expr {$ybot + 0.4}] 3
label_port VREFN metal3 [expr {-$xvr - 0.2}] $ybot [expr {-$xvr + 0.2}] [expr {$ybot + 0.4}] 4
label_port NBIAS metal3 -0.2 $ybot 0.2 [expr {$ybot + 0.4}] 5
label_port DET   metal5 [expr {-$xport - 1.0}] $ybot [expr {-$xport + 1.0}] [expr {$ybot + 0.5}] 6
label_port REP   metal5 [expr {$xport - 1.0}] $ybot [expr {$xport + 1.0}] [expr {$ybot + 0.5}] 7
label_port VDD   metal4 [expr {$xvdd - 0.5}] $ybot [expr {$xvdd + 0.5}] [expr {$ybot + 0.4}] 8
label_port VSS   metal2 -18.0 $ybot -16.0 [expr {$ybot + 0.4}] 9

select top cell
gds write pewlc_det.gds
save pewlc_det
quit -noprompt
