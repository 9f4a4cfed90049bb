# pewlc: the macro's top cell

drc off
snap internal
# Keep each leaf's own GDS as written: read-only cells are copied out unchanged.
gds readonly true
gds noduplicates true
foreach leaf {pewlc_xcp pewlc_dac pewlc_bank pewlc_det pewlc_cmp} { gds read $leaf.gds }
file delete -force pewlc.mag pewlc_placed.mag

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
proc stack {x y from to {w 0} {h 0}} { for {set n $from} {$n < $to} {incr n} { via $n $x $y $w $h } }
proc leaf {cell inst orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [g5 $x]um [g5 $y]um
    identify $inst
}
proc pin {name layer x1 y1 x2 y2 idx} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}
proc net {name layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; label $name c $layer }
# (a leaf's bounding box in um, read from its GDS)
proc bbox {cell} {
    load $cell
    select top cell
    return [lmap v [box values] {expr {$v * 0.005}}]
}

# ---- floor plan (um): the tank's axis is x = 0, OUTP on the left ---------------------------
#   top     the detector (flipped, its OUTP/OUTN facing the pair); the comparator to its right
#   middle  the pair with its fixed capacitance; the DAC to its right beside the transistors;
#           the divider's reserved slot to its left
#   bottom  the band bank (flipped, its logic pins on the macro's bottom row)
# Logic pins leave on the right edge, the references and IBIAS on the top edge; OUTP and OUTN
# (the coil's terminals) are on the pair's trunks between the transistors and the bank.
# The bank's own geometry (layout/pewlc_bank.tcl): half width, height, and its OUTP plate's x
# and y extent and its port's place in its own coordinates.
set bankHalf 78.92
set bankH    59.925
set plIn 27.98; set plOut 68.2; set plBot 9.26; set plTop 45.1; set plPortX 42.73; set plPort 31.81
set yBank $bankH  ;# bank origin (flipped): the bank spans y 0 to its height
set xcpBot [lindex [bbox pewlc_xcp] 1]
set yXcp  [expr {$yBank + 1.5 - $xcpBot}] ;# pair origin: its bottom edge 1.5 um above the bank
set yDet  [expr {$yXcp + 7.735 + 1.6 + 53.4}] ;# detector origin (flipped): 1.6 um above the pair
set xDac  70.47   ;# DAC origin (flipped): its left edge 3 um right of the pair
set yDac  120.0   ;#   and its TAIL bar level with the pair's tail
set xCmp  82.0    ;# comparator origin (turned, inputs facing the detector)
set yCmp  215.0
proc leaves {} {
    global yBank yXcp yDet xDac yDac xCmp yCmp
    leaf pewlc_bank xbank v   0     $yBank
    leaf pewlc_xcp  xxcp  0   0     $yXcp
    leaf pewlc_det  xdet  v   0     $yDet
    leaf pewlc_dac  xdac  v   $xDac $yDac
    leaf pewlc_cmp  xcmp  90h $xCmp $yCmp
}
# Write the leaves alone as placed too: the wiring's extraction subtracts them.
load pewlc_placed
leaves
select top cell
gds write pewlc_placed.gds
load pewlc
leaves

# ---- the tank: trunks from the pair to the bank and the detector -----------------------------
# The pair's m5 trunks cover each half of it and reach both its edges (x 1.6 to 39.46 over the
# fixed capacitance, 11.205 to 39.46 over the transistors). Each drops onto its bank plate in one
# sheet, and rises into the detector's input plate.
set yPairBot [expr {$yXcp + $xcpBot}]
set yPairTop [expr {$yXcp + 7.735}]
set yPlTop [expr {$yBank - $plTop}]
set yPlBot [expr {$yBank - $plBot}]
set xStrip [expr {$plIn - 3.0}]
RM m5 -$plOut [expr {$yPlBot - 4.86}] -$xStrip [expr {$yPairBot + 0.5}]
RM m5 -$xStrip [expr {$yPlBot + 0.14}] -1.6 [expr {$yPairBot + 0.5}]
# (and round the plate's sides and far edge, over the bank's dummy units, to feed its far units
# from every side)
RM m5 [expr {-$plOut - 5.45}] [expr {$yPlTop - 5.05}] [expr {-$plOut + 0.55}] [expr {$yPairBot + 0.5}]
RM m5 [expr {-$plOut - 5.45}] [expr {$yPlTop - 5.05}] -$xStrip [expr {$yPlTop + 0.5}]
RM m5 [expr {-$plIn - 0.5}] [expr {$yPlTop - 5.05}] -$xStrip [expr {$yPlBot - 4.0}]
set yDetBot [expr {$yDet - 53.4}]
RM m5 -22.965 [expr {$yPairTop - 0.5}] -11.205 [expr {$yDetBot + 0.6}]
# Reserve the divider's taps: mirrored m5 stubs off the trunks' outer edges near their tops.
RM m5 -49.5 [expr {$yPairTop - 3.0}] -39.0 [expr {$yPairTop - 1.2}]

# ---- DET and REP to the comparator: a matched pair on m4 -----------------------------------
set yDetTop [expr {$yDet + 10.8}]
foreach x {-13 13} {
    R m5 [expr {$x - 0.9}] [expr {$yDetTop - 1.0}] [expr {$x + 0.9}] [expr {$yDetTop + 2.2}]
    via 4 $x [expr {$yDetTop + 1.0}] 1.18 1.18
}
set yInp [expr {$yCmp + 3.0}]
set yInn [expr {$yCmp - 3.0}]
set xCin [expr {$xCmp - 25.0}]
# DET: up, right over REP's start, down to INP
set yD [expr {$yDetTop + 4.85}]
R m4 -13.25 [expr {$yDetTop + 0.5}] -12.75 [expr {$yD + 0.25}]
R m4 -13.25 [expr {$yD - 0.25}] 54.25 [expr {$yD + 0.25}]
R m4 53.75 [expr {$yInp - 0.25}] 54.25 [expr {$yD + 0.25}]
R m4 53.75 [expr {$yInp - 0.25}] [expr {$xCin + 0.6}] [expr {$yInp + 0.25}]
via 3 [expr {$xCin + 0.6}] $yInp
# REP: the same turns inside DET's, with a jog that makes up the length
set yR [expr {$yDetTop + 3.35}]
R m4 12.75 [expr {$yDetTop + 0.5}] 13.25 [expr {$yR + 0.25}]
R m4 12.75 [expr {$yR - 0.25}] 48.75 [expr {$yR + 0.25}]
R m4 49.25 [expr {$yR - 0.25}] 52.25 [expr {$yR + 0.25}]
R m4 48.25 [expr {$yR - 11.75}] 48.75 [expr {$yR + 0.25}]
R m4 48.25 [expr {$yR - 11.75}] 49.75 [expr {$yR - 11.25}]
R m4 49.25 [expr {$yR - 11.75}] 49.75 [expr {$yR + 0.25}]
R m4 51.75 [expr {$yInn - 0.25}] 52.25 [expr {$yR + 0.25}]
R m4 51.75 [expr {$yInn - 0.25}] [expr {$xCin + 0.6}] [expr {$yInn + 0.25}]
via 3 [expr {$xCin + 0.6}] $yInn
net DET m4 20 [expr {$yD - 0.25}] 21 [expr {$yD + 0.25}]
net REP m4 20 [expr {$yR - 0.25}] 21 [expr {$yR + 0.25}]

# ---- supply rings (m4): VSS inside, VDD outside ---------------------------------------------
set ringW 2.0
set yDetTop [expr {$yDet + 10.8}]
set vssBox [list [expr {-$bankHalf - 2.6}] -7.0 129.4 [expr {$yDetTop + 8.355}]]
set vddBox [list [expr {-$bankHalf - 5.2}] -9.6 132.0 [expr {$yDetTop + 10.955}]]
proc ring {x1 y1 x2 y2 w} {
    R m4 $x1 $y1 $x2 [expr {$y1 + $w}]
    R m4 $x1 [expr {$y2 - $w}] $x2 $y2
    R m4 $x1 $y1 [expr {$x1 + $w}] $y2
    R m4 [expr {$x2 - $w}] $y1 $x2 $y2
}
ring {*}$vssBox $ringW
ring {*}$vddBox $ringW
lassign $vssBox sx1 sy1 sx2 sy2
lassign $vddBox dx1 dy1 dx2 dy2
set sxL [expr {$sx1 + 1.0}]; set sxR [expr {$sx2 - 1.0}]; set syB [expr {$sy1 + 1.0}]; set syT [expr {$sy2 - 1.0}]
set dxL [expr {$dx1 + 1.0}]; set dxR [expr {$dx2 - 1.0}]; set dyB [expr {$dy1 + 1.0}]; set dyT [expr {$dy2 - 1.0}]

# ---- the bank's supplies and band code ------------------------------------------------------
# VDD: its left riser down under the VSS ring onto VDD
R m3 -13.95 $dyB -13.45 1.0
via 3 -13.7 $dyB 0.5 0.5
# VSS: both bars out to the ring's sides
R m3 $sxL [expr {$bankH - 6.89}] [expr {-$bankHalf + 0.54}] [expr {$bankH - 0.89}]
via 3 $sxL [expr {$bankH - 3.89}] 0.6 4.0
R m3 [expr {$bankHalf - 0.54}] [expr {$bankH - 6.89}] $sxR [expr {$bankH - 0.89}]
via 3 $sxR [expr {$bankH - 3.89}] 0.6 4.0
# B3..B0: down out of the bank, then along its bottom to the right edge
set k 0
foreach b {B0 B1 B2 B3} x {9.16 4.0 -2.74 -12.64} {
    incr k
    set y [expr {-1.0 * $k}]
    R m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 0.5
    R m3 [expr {$x - 0.2}] [expr {$y - 0.2}] $dx2 [expr {$y + 0.2}]
    pin $b m3 [expr {$dx2 - 0.4}] [expr {$y - 0.2}] $dx2 [expr {$y + 0.2}] [expr {13 - $k}]
}

# ---- the pair's VSS, out to both sides under the divider's slot and the DAC ----------------
R m3 $sxL [expr {$yPairBot + 2.0}] -39.0 [expr {$yPairBot + 6.0}]
via 3 $sxL [expr {$yPairBot + 4.0}] 0.6 3.0
R m3 39.0 [expr {$yPairBot + 2.0}] $sxR [expr {$yPairBot + 6.0}]
via 3 $sxR [expr {$yPairBot + 4.0}] 0.6 3.0

# ---- the detector's supplies, references and bias -------------------------------------------
# VSS from its m2 strip, VDD from its m4 riser down to m3 and up under the VSS ring
R m2 -17.5 [expr {$yDetTop - 0.5}] -16.5 $syT
stack -16.5 $syT 2 4 0.6 0.6
R m4 1.0 [expr {$yDetTop - 0.5}] 2.0 [expr {$yDetTop + 0.8}]
via 3 1.5 [expr {$yDetTop + 0.55}] 0.4 0.5
R m3 1.3 [expr {$yDetTop + 0.3}] 1.7 $dyT
via 3 1.5 $dyT 0.4 0.5
# VREFP and VREFN straight up to the top edge
pin VREFP m3 2.8 [expr {$yDetTop - 0.5}] 3.2 $dy2 6
pin VREFN m3 -3.2 [expr {$yDetTop - 0.5}] -2.8 $dy2 7
# NBIAS: the detector's pin up to an m2 run from the DAC's NBIAS riser
set yNb [expr {$yDetTop + 1.65}]
R m3 -0.2 [expr {$yDetTop - 0.5}] 0.2 [expr {$yNb + 0.2}]
via 2 0.0 $yNb 0.4 0.4
R m2 -0.2 [expr {$yNb - 0.25}] 102.77 [expr {$yNb + 0.25}]

# ---- the DAC: NBIAS and IBIAS risers on m5 over it, band-code-free supplies ----------------
set xNb 101.97
set yDacNb [expr {$yDac - 10.0}]
via 4 [expr {$xDac + 31.15}] $yDacNb 1.18 1.18
R m5 [expr {$xDac + 30.3}] [expr {$yDacNb - 0.8}] [expr {$xNb + 0.8}] [expr {$yDacNb + 0.8}]
R m5 [expr {$xNb - 0.8}] [expr {$yDacNb - 0.8}] [expr {$xNb + 0.8}] [expr {$yNb + 0.8}]
stack $xNb $yNb 2 5 1.18 1.18
net NBIAS m5 [expr {$xNb - 0.8}] 200 [expr {$xNb + 0.8}] 201
set xIb [expr {$xDac + 26.5}]
set yIb [expr {$yDac + 21.5}]
stack $xIb $yIb 2 5 1.18 1.18
R m5 [expr {$xIb - 0.8}] [expr {$yIb - 0.8}] [expr {$xIb + 0.8}] $dy2
pin IBIAS m5 [expr {$xIb - 0.8}] [expr {$dy2 - 1.0}] [expr {$xIb + 0.8}] $dy2 5
# VDD: from its m1 bar out into the gap, up past the pair's corner, then on m3 to the ring
set yDv [expr {$yDac + 49.4}]
via 1 [expr {$xDac - 26.0}] $yDv 0.3 0.3
R m2 40.6 [expr {$yDv - 0.2}] [expr {$xDac - 25.8}] [expr {$yDv + 0.2}]
R m2 40.6 [expr {$yDv - 0.2}] 41.0 182.2
R m2 40.6 181.8 48.2 182.2
via 2 48.0 182.0 0.4 0.4
R m3 47.8 181.8 48.2 $dyT
via 3 48.0 $dyT 0.4 0.5
# VSS: from its left riser into the gap and down onto the pair's VSS
R m3 39.8 [expr {$yDac + 20.0}] [expr {$xDac - 26.7}] [expr {$yDac + 21.0}]
R m3 39.8 [expr {$yXcp - 62.0}] 40.6 [expr {$yDac + 21.0}]
R m3 39.0 [expr {$yXcp - 62.0}] 40.6 [expr {$yXcp - 60.0}]
# T3..T0 and EN: up out of the DAC, then right to the right edge
set k 0
foreach b {EN T0 T1 T2 T3} x {18.6 10.69 0.05 -10.59 -25.23} idx {8 16 15 14 13} {
    set xp [expr {$xDac + $x}]
    set y [expr {$yDac + 53.5 + 1.5 * $k}]
    incr k
    R m3 [expr {$xp - 0.2}] [expr {$yDac + 51.5}] [expr {$xp + 0.2}] [expr {$y + 0.2}]
    R m3 [expr {$xp - 0.2}] [expr {$y - 0.2}] $dx2 [expr {$y + 0.2}]
    pin $b m3 [expr {$dx2 - 0.4}] [expr {$y - 0.2}] $dx2 [expr {$y + 0.2}] $idx
}

# ---- the comparator: STROBE in, its output out, its supplies --------------------------------
set xSt [expr {$xCmp - 16.725}]
R m3 [expr {$xSt - 0.2}] 190.0 [expr {$xSt + 0.2}] [expr {$yCmp - 14.5}]
R m3 [expr {$xSt - 0.2}] 189.8 $dx2 190.2
pin STROBE m3 [expr {$dx2 - 0.4}] 189.8 $dx2 190.2 17
set xQ [expr {$xCmp - 2.25}]
R m3 [expr {$xQ - 0.17}] [expr {$yCmp + 12.5}] [expr {$xQ + 0.17}] 232.2
R m3 [expr {$xQ - 0.17}] 231.8 $dx2 232.2
pin CMPQ m3 [expr {$dx2 - 0.4}] 231.8 $dx2 232.2 18
set xCv [expr {$xCmp - 9.15}]
R m1 [expr {$xCv - 0.3}] [expr {$yCmp + 12.0}] [expr {$xCv + 0.3}] [expr {$yCmp + 14.0}]
stack $xCv [expr {$yCmp + 13.6}] 1 3 0.3 0.3
R m3 [expr {$xCv - 0.2}] [expr {$yCmp + 13.4}] [expr {$xCv + 0.2}] 234.2
R m3 [expr {$xCv - 0.2}] 233.8 $dxR 234.2
via 3 $dxR 234.0 0.5 0.4
set xCs [expr {$xCmp + 2.0}]
R m1 [expr {$xCs - 0.3}] [expr {$yCmp + 12.0}] [expr {$xCs + 0.3}] [expr {$yCmp + 14.4}]
via 1 $xCs [expr {$yCmp + 14.0}] 0.3 0.3
R m2 [expr {$xCs - 0.2}] [expr {$yCmp + 13.8}] $sxR [expr {$yCmp + 14.2}]
stack $sxR [expr {$yCmp + 14.0}] 2 4 0.5 0.4

# ---- the pair's TAIL, NBIAS and VDD at its edges -------------------------------------------
set yXt [expr {$yXcp - 13.79}]
set yXn [expr {$yXcp - 26.925}]
set yXv [expr {$yXcp + 2.28}]
# TAIL: the DAC's m2 bar out into the gap, up on m3 into the pair's pin (4.4 mA at most)
R m2 41.0 [expr {$yDac + 35.5}] [expr {$xDac - 24.0}] [expr {$yDac + 38.5}]
via 2 42.0 [expr {$yDac + 37.0}] 1.4 2.6
R m3 41.2 [expr {$yDac + 35.5}] 42.8 [expr {$yXt + 1.1}]
R m3 39.0 [expr {$yXt - 1.1}] 42.8 [expr {$yXt + 1.1}]
net TAIL m3 41.2 [expr {$yDac + 36.0}] 42.8 [expr {$yDac + 37.0}]
# NBIAS: down from the DAC's riser to m4, across the DAC, and down into the pair's pin
via 4 $xNb $yXn 1.18 1.18
R m4 41.0 [expr {$yXn - 0.3}] [expr {$xNb + 0.6}] [expr {$yXn + 0.3}]
stack 41.6 $yXn 2 4 0.4 0.4
R m3 41.2 [expr {$yXn - 0.35}] 42.0 [expr {$yXn + 0.35}]
R m2 39.0 [expr {$yXn - 0.3}] 41.8 [expr {$yXn + 0.3}]
# Mirror what enters the pair's right edge at its left edge, so that both trunks see the same
# metal beside them: TAIL's and NBIAS's left ends, and a VSS riser like the DAC's.
R m3 -42.8 [expr {$yDac + 35.5}] -41.2 [expr {$yXt + 1.1}]
R m3 -42.8 [expr {$yXt - 1.1}] -39.0 [expr {$yXt + 1.1}]
R m2 -41.8 [expr {$yXn - 0.3}] -39.0 [expr {$yXn + 0.3}]
R m3 -40.6 [expr {$yXcp - 62.0}] -39.8 [expr {$yDac + 21.0}]
R m3 -40.6 [expr {$yXcp - 62.0}] -39.0 [expr {$yXcp - 60.0}]
R m2 -46.47 [expr {$yDac + 35.5}] -41.0 [expr {$yDac + 38.5}]
via 2 -42.0 [expr {$yDac + 37.0}] 1.4 2.6
stack -41.6 $yXn 2 4 0.4 0.4
R m3 -42.0 [expr {$yXn - 0.35}] -41.2 [expr {$yXn + 0.35}]
R m4 -45.0 [expr {$yXn - 0.3}] -41.0 [expr {$yXn + 0.3}]
R m2 -41.0 [expr {$yDv - 0.2}] -40.6 182.2
R m2 -48.2 181.8 -40.6 182.2
# (and a VSS strip where the DAC's edge faces OUTN's trunk, until the divider fills the flank)
R m3 -47.0 [expr {$yDac - 20.11}] -43.2 [expr {$yDac + 52.0}]
R m3 -43.6 [expr {$yDac + 19.0}] -40.4 [expr {$yDac + 21.0}]
# VDD: the right pin onto the DAC's VDD route, the left pin out to the ring under VSS
R m2 39.0 [expr {$yXv - 1.0}] 41.0 [expr {$yXv + 1.0}]
R m2 -41.0 [expr {$yXv - 1.0}] -39.0 [expr {$yXv + 1.0}]
via 2 -40.6 $yXv 0.4 1.4
R m3 $dxL [expr {$yXv - 0.8}] -40.2 [expr {$yXv + 0.8}]
via 3 $dxL $yXv 0.5 1.4

# ---- ports ----------------------------------------------------------------------------------
set yPort [expr {$yXcp - 59.0}]
pin OUTP m5 -39.46 [expr {$yPort - 0.5}] -1.6 [expr {$yPort + 0.5}] 3
pin OUTN m5 1.6 [expr {$yPort - 0.5}] 39.46 [expr {$yPort + 0.5}] 4
pin VDD m4 [expr {$dx1 + 10.0}] [expr {$dy2 - 2.0}] [expr {$dx1 + 14.0}] $dy2 1
pin VSS m4 [expr {$sx1 + 10.0}] [expr {$sy2 - 2.0}] [expr {$sx1 + 14.0}] $sy2 2

# ---- where the trunks' resistance is measured (runs/rc/trunk_geometry.py, OUTP side) -------
# The bank plate's two far units and its port at the plate's centre, the detector's input
# plate's far end, and where the PMOS pair's OUTP bus leaves the pair's trunk.
set fh [open pewlc_trunk_targets.txt w]
puts $fh "bank_far_outer=-$plOut,$yPlTop,[expr {-$plOut + 5.0}],[expr {$yPlTop + 5.0}]:m5"
puts $fh "bank_far_inner=[expr {-$plIn - 5.0}],$yPlTop,-$plIn,[expr {$yPlTop + 5.0}]:m5"
puts $fh "bank_port=[expr {-$plPortX - 1.0}],[expr {$yBank - $plPort - 1.0}],[expr {-$plPortX + 1.0}],[expr {$yBank - $plPort + 1.0}]:m5"
puts $fh "det_far=-22.965,[expr {$yDet - 35.845}],-3.355,[expr {$yDet - 33.395}]:m5"
puts $fh "pair_pmos_bus=-12.005,[expr {$yXcp + 1.5}],-11.205,[expr {$yXcp + 6.5}]"
close $fh

select top cell
gds write pewlc.gds
lef write pewlc.lef
save pewlc
quit -noprompt
