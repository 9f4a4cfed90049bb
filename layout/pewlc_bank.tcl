# pewlc_bank: the 4-bit binary band bank, drawn by hand from the kit's generated devices.
# make build/layout/pewlc_bank.gds runs it in build/layout; it writes pewlc_bank.gds and
# pewlc_bank.mag there and nothing else.
#
# Floor plan, mirrored about x = 0:
#   left   OUTP half: a 6 x 6 grid of MIM units (CA), dummies round the 4 x 4 active slots
#   centre the switch column, one row per bit (bit 3 in two rows), each switch with its pull-downs
#          beside it and its weak pull-ups at the row ends; inverters and drivers above the rows
#   right  OUTN half (CB), the left half mirrored
# Layers: m3 = MIM bottom plates (switch nodes Ak/Kk) and the column's vertical tracks (VDD, VSS,
# ONk, Bk); m2 = the row bars from the switches to the plates; m4 = MIM top plates;
# m5 = the OUTP and OUTN plates over the active units.

set unit 7.66   ;# MIM unit side (um); equal to W and L of CA*/CB* in xschem/pewlc_bank.sch

drc off
snap internal
file delete -force pewlc_bank.mag
load pewlc_bank

# ---------------------------------------------------------------- helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[g $v]um" }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# via1 at (x, y); the 0.03 um extra metal1 runs along d (y along a source/drain strip, x on a bar)
proc V1 {x y {d y}} {
    set x [g $x]; set y [g $y]
    if {$d eq "y"} { R m1 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}]
                     R m2 [expr {$x-.16}] [expr {$y-.13}] [expr {$x+.16}] [expr {$y+.13}]
    } else {         R m1 [expr {$x-.16}] [expr {$y-.13}] [expr {$x+.16}] [expr {$y+.13}]
                     R m2 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}] }
    R via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
}
proc V2 {x y} {
    set x [g $x]; set y [g $y]
    R m2 [expr {$x-.185}] [expr {$y-.14}] [expr {$x+.185}] [expr {$y+.14}]
    R m3 [expr {$x-.165}] [expr {$y-.165}] [expr {$x+.165}] [expr {$y+.165}]
    R via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]
}
proc label_port {name layer x y idx} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $idx
}
# One kit device centred at (x, y): the generator draws each size once, copies are placed by origin.
array set defs {}
proc dev {name gen x y {orient ""} args} {
    global defs
    set key "$gen $args"
    if {![info exists defs($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$gen gc_tmp {*}$args
        set defs($key) [instance list celldef gc_tmp]
        select cell gc_tmp
        delete
    }
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $defs($key) child 0 0 parent [um $x] [um $y]
    } else {
        getcell $defs($key) $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}
# Single-finger MOS geometry from the generator (l 0.15 or 1): strip offset, ring half-size, pad y.
proc sdx {l} { return [expr {$l / 2.0 + 0.145}] }
proc rgx {l} { return [expr {$l / 2.0 + 0.715}] }
proc rgy {k w} { return [expr {($w + ($k eq "p" ? 1.66 : 1.57)) / 2.0}] }
proc pad {k w} { return [expr {$w / 2.0 + ($k eq "p" ? 0.32 : 0.2775)}] }
# Source strip on side s (-1 left, +1 right) tied in local interconnect to the guard ring (the body).
proc stie {x y l s} {
    R locali [expr {$x + $s*[sdx $l]}] [expr {$y-.085}] [expr {$x + $s*([rgx $l]+.085)}] [expr {$y+.085}]
}
# Gate pad on the side of yv taken in metal1 to a via1 at (x+dx, yv).
proc gate {k x y w yv {dx 0}} {
    set s [expr {$yv > $y ? 1 : -1}]
    set p [expr {$y + $s*([pad $k $w] - 0.1)}]
    R m1 [expr {$x-.16}] $p [expr {$x+.16}] [expr {$yv + $s*.13}]
    if {$dx != 0} { R m1 [expr {min($x,$x+$dx)-.16}] [expr {$yv-.13}] [expr {max($x,$x+$dx)+.16}] [expr {$yv+.13}] }
    V1 [expr {$x+$dx}] $yv x
}

# An unused gate pad (0.29 x 0.23 um) grown away from the device to metal1's minimum area.
proc padfill {x yo s} {
    R m1 [expr {$x-.145}] [expr {$yo - $s*.23}] [expr {$x+.145}] [expr {$yo + $s*.07}]
}

# ---------------------------------------------------------------- MIM unit
# Unit cell of the generator (origin at its centre): m3 plate E = unit + 0.4 square, plus a
# 1.46 um bottom-plate contact strip (via3 up to m4) on its east side; top plate m4 over the capm.
set E  [expr {$unit + 0.4}]
set Wm [expr {$E + 1.46}]
# 1.2 um between plates, the generator's own array spacing: capm stays 1.4 um from unrelated m3 (capm.11).
set px [expr {$Wm + 1.2}]
set py [expr {$E + 1.2}]

# ---------------------------------------------------------------- column width
# The column's inverter block: twelve single-finger slots at the ring pitch (1.58 um); rings of
# unequal height stand 1 um apart (abutted, their tap contacts would fall out of step).
# slot: p device, w, n device, w, gap before it
set slots {
    {MIP3 1.3 MIN3 0.65 0} {MOP3a 4 MON3a 4 1} {MOP3b 4 MON3b 4 0} {MOP3c 4 {} 0 0} {MOP3d 4 {} 0 0}
    {MIP2 1.3 MIN2 0.65 1} {MOP2a 4 MON2 4 1} {MOP2b 4 {} 0 0}
    {MIP1 1.3 MIN1 0.65 1} {MOP1 4 MON1 2 1}
    {MIP0 1.3 MIN0 0.65 1} {MOP0 2 MON0 1 1}
}
set x 0
set j 0
foreach sl $slots {
    if {$j > 0} { set x [expr {$x + 1.58 + [lindex $sl 4]}] }
    set xsl($j) $x
    incr j
}
for {set k 0} {$k < $j} {incr k} { set xsl($k) [expr {$xsl($k) - $x / 2.0}] }
set XB [expr {$x / 2.0 + 0.79}]     ;# half-width of the block's rings
# Column edges: VDD tracks beside the block's n-well, VSS tracks outside them, then the dummies.
set XVDD [expr {$XB + 0.72}]
set XVSS [expr {$XVDD + 1.4}]
set Hc [expr {$XVSS + 0.7}]

# ---------------------------------------------------------------- the MIM grid
# Left-half unit (column c from the outside in, row r from the bottom): lower-left corner.
proc XL {c} { global Hc Wm px; return [expr {-$Hc - $Wm - (5 - $c) * $px}] }
proc YU {r} { global py; return [expr {$r * $py}] }
# Local unit coordinates (lower-left origin, strip to the east) mirrored for the OUTN half (s = +1).
proc UR {layer s c r x1 y1 x2 y2} {
    set X [XL $c]; set Y [YU $r]
    R $layer [expr {-$s*($X+$x1)}] [expr {$Y+$y1}] [expr {-$s*($X+$x2)}] [expr {$Y+$y2}]
}
# Slots: ring of dummies (rows 0 and 5, columns 0 and 5) and one in the active 4 x 4 at (row 1,
# column 1), so that every active unit has a unit on each side at the same spacing.
# Bits are grouped: bit 3 rows 3-4, bit 2 row 2, bit 1 row 1 columns 2-3, bit 0 row 1 column 4,
# each group beside its own switch row so its bar runs straight in; the spare active slot
# (row 1, column 1) is the outermost, where bit 1's bar would otherwise pass under it.
proc role {r c} {
    if {$r == 0 || $r == 5 || $c == 0 || $c == 5 || ($r == 1 && $c == 1)} { return d }
    if {$r >= 3} { return 3 }
    if {$r == 2} { return 2 }
    if {$c == 4} { return 0 }
    return 1
}
foreach s {-1 1} {
    set cap [expr {$s < 0 ? "CA" : "CB"}]
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set x [expr {-$s * ([XL $c] + $Wm / 2.0)}]
            set y [expr {[YU $r] + $E / 2.0}]
            # the OUTN half is flipped so that every contact strip faces the switch column
            dev ${cap}_${r}_$c cap_mim_m3_1 $x $y [expr {$s > 0 ? "h" : ""}] w $unit l $unit
            if {[role $r $c] eq "d"} {
                # dummy: top plate (m4) tied to its own bottom-plate strip; LVS drops it as shorted
                UR m4 $s $c $r [expr {$unit-0.6}] 1.0 [expr {$E+1.3}] [expr {$E-1.0}]
            } else {
                # active: top plate up to the OUTP/OUTN plate in m5
                UR via4 $s $c $r 1.0 1.0 [expr {$unit-0.6}] [expr {$unit-0.6}]
            }
        }
    }
    # bottom plates of a bit's units joined in m3 across the gaps; all dummies joined into one VSS ring
    UR m3 $s 1 3 0 0 [expr {3*$px + $Wm}] [expr {$py + $E}]
    UR m3 $s 1 2 0 0 [expr {3*$px + $Wm}] $E
    UR m3 $s 2 1 0 0 [expr {$px + $Wm}] $E
    UR m3 $s 0 0 0 0 [expr {5*$px + $Wm}] $E
    UR m3 $s 0 5 0 0 [expr {5*$px + $Wm}] $E
    UR m3 $s 0 0 0 0 $Wm [expr {5*$py + $E}]
    UR m3 $s 5 0 0 0 $Wm [expr {5*$py + $E}]
    UR m3 $s 0 1 0 0 [expr {$px + $Wm}] $E
    # the output plate: m5 over the 15 active units only (not over the dummy at row 1, column 1)
    set net [expr {$s < 0 ? "OUTP" : "OUTN"}]
    UR m5 $s 1 2 0 0 [expr {3*$px + $E}] [expr {2*$py + $E}]
    UR m5 $s 2 1 0 0 [expr {2*$px + $E}] $py
    set lx [expr {-$s * ([XL 3] + $E / 2.0)}]
    label_port $net metal5 $lx [expr {[YU 3] + $E / 2.0}] [expr {$s < 0 ? 1 : 2}]
}

# ---------------------------------------------------------------- switch rows
# Row r sits at the height of grid row r, so its bars run straight to the plates; bit 0 uses grid
# row 0 (beside the dummy row) and climbs under the dummy column into row 1.
# row: bit, switch fingers (4.875 um each, the sizer's unit), pull-down and pull-up width
# (0.42 um a unit, so each bit's nodes settle as bit 0's do; bit 3 split over its two rows)
set rows {0 {0 6 0.42} 1 {1 12 0.84} 2 {2 24 1.68} 3 {3 24 1.68} 4 {3 24 1.68}}
set LU 0.5                        ;# pull-up length, as in the schematic
set XU [expr {$XVDD - [rgx $LU]}] ;# weak pull-ups: outer ring side under the VDD track
set XD [expr {$XU - 2.755}]       ;# pull-downs: 0.4 um or more of clearance to the pull-ups' n-well
set WSW 4.875
set hw [expr {$WSW / 2.0}]
set ygate [expr {$hw + 0.2875}]  ;# gate bar and ON bar centre above a row centre
# The drivers' ON tracks come down from the drain of each bit's first MOP.
proc xslot {j} { global xsl; return $xsl($j) }
array set xon [list 3 [expr {[xslot 1]+.22}] 2 [expr {[xslot 6]+.22}] 1 [expr {[xslot 9]+.22}] 0 [expr {[xslot 11]+.22}]]

foreach {r spec} $rows {
    lassign $spec bit nf wd
    set yc [expr {[YU $r] + $E / 2.0}]
    # switch at the row centre: odd strips A (vias in the upper half, bar to the left), even strips
    # K (lower half, to the right)
    dev MSW$r nfet_01v8 0 $yc "" w $WSW l 0.15 nf $nf viagb 100 viasrc 0 viadrn 0
    # Draw each strip's mcon and metal1 on its own half only, from the centre to the strip's end
    # (seven mcon; the generator's half-strip column fits six). The off switch puts the A-K
    # coupling into C(0): full-length metal1 on every strip added 31 fF.
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {($i - $nf / 2.0) * 0.48}]
        if {$i % 2} { lassign {0.03 2.4 0.2 2.2} c1 c2 y1 y2 } else { lassign {-2.4 -0.03 -2.2 -0.2} c1 c2 y1 y2 }
        R mcon [expr {$xs-.085}] [expr {$yc+$c1}] [expr {$xs+.085}] [expr {$yc+$c2}]
        R m1 [expr {$xs-.13}] [expr {$yc+$c1-.04}] [expr {$xs+.13}] [expr {$yc+$c2+.04}]
        R via1 [expr {$xs-.13}] [expr {$yc+$y1}] [expr {$xs+.13}] [expr {$yc+$y2}]
    }
    set xe [expr {$nf / 2.0 * 0.48}]
    # gates: contacts alternate top and bottom; a poly bar joins every finger at the top, where the
    # top pads carry a metal1 bar and via1s to the ON bar
    R poly [expr {-$xe+.24-.075}] [expr {$yc+$hw+.1125}] [expr {$xe-.24+.075}] [expr {$yc+$hw+.4425}]
    R m1 [expr {-$xe+.72-.145}] [expr {$yc+$hw+.1475}] [expr {$xe-.24+.145}] [expr {$yc+$hw+.4275}]
    R m1 [expr {-$xe+.24-.145}] [expr {$yc-$hw-.4275}] [expr {$xe-.72+.145}] [expr {$yc-$hw-.1475}]
    for {set j 1} {$j < $nf} {incr j 2} {
        set xg [expr {($j + 0.5 - $nf / 2.0) * 0.48}]
        if {abs($xg - $xon($bit)) > 0.6} { V1 $xg [expr {$yc+$ygate}] x }
    }
    R m2 [expr {-$XU-.65}] [expr {$yc+$hw+.1275}] [expr {$XU+.65}] [expr {$yc+$hw+.4475}]
    V2 $xon($bit) [expr {$yc+$ygate}]
    # pull-downs beside the switch, A side up and K side down, so each drain lies under its own bar;
    # their gates reach the ON bar above the row
    foreach s {-1 1} {
        set x [expr {$s*$XD}]; set y [expr {$yc - $s*1.0}]
        set sd [expr {$s < 0 ? "L" : "R"}]
        dev MD${r}$sd nfet_01v8 $x $y "" w $wd l 0.15 nf 1 [expr {$s < 0 ? "viagl" : "viagr"}] 100
        stie $x $y 0.15 $s
        V1 [expr {$x - $s*[sdx 0.15]}] $y
        gate n $x $y $wd [expr {$yc+$ygate}]
        padfill $x [expr {$y - [pad n $wd] - .115}] -1
        # ring side down to the row's VSS rail
        set xr [expr {$x + $s*[rgx 0.15]}]
        R m1 [expr {$xr-.115}] [expr {$yc-$hw-.935}] [expr {$xr+.115}] [expr {$y-[rgy n $wd]+.2}]
        set x [expr {$s*$XU}]
        dev MU${r}$sd pfet_01v8 $x $y "" w $wd l $LU nf 1 [expr {$s < 0 ? "viagl" : "viagr"}] 100
        stie $x $y $LU $s
        V1 [expr {$x - $s*[sdx $LU]}] $y
        gate p $x $y $wd [expr {$yc+$ygate}] [expr {$s*0.45}]
        # weak pull-up at the row end, under the VDD track; gate via pushed outward, clear of the
        # ON track; n-well ring to the VDD track below (A side) or above (K side) its node bar
        set xr [expr {$s*$XVDD}]; set yv [expr {$yc + 0.6*$s}]
        R m1 [expr {$xr-.115}] [expr {$yv+$s*.16}] [expr {$xr+.115}] [expr {$y+$s*([rgy p $wd]-.2)}]
        V1 $xr $yv
        V2 $xr $yv
    }
    # VSS rail along the row under the rings, to both VSS tracks
    set yr [expr {$yc - 3.2225}]
    R m1 [expr {-$XVSS-.16}] [expr {$yr-.15}] [expr {$XVSS+.16}] [expr {$yr+.15}]
    foreach s {-1 1} { V1 [expr {$s*$XVSS}] $yr x; V2 [expr {$s*$XVSS}] $yr }
    # switch-node bars in m2 out to the bit's plates (via2 in the unit's contact strip region, two
    # columns between the capm and the strip's via3, 0.1 um from the capm: capm.8)
    set dest [dict get {0 {4 1} 1 {3 1} 2 {4 2} 3 {4 3} 4 {4 4}} $r]
    lassign $dest dc dr
    foreach s {-1 1} {
        set X [XL $dc]
        set xv1 [expr {-$s*($X+$E-0.095)}]; set xv2 [expr {-$s*($X+$E+0.985)}]
        set b1 [expr {-$s*0.15}]; set b2 [expr {-$s*2.3}]
        # the bar covers all its strips: odd ones end at xe - 0.48, even ones at xe
        set xin [expr {$s < 0 ? $xe-.28 : -$xe-.2}]
        if {$r > 0} {
            R m2 [expr {-$s*($X+$E+0.2)}] [expr {$yc+$b1}] $xin [expr {$yc+$b2}]
            # bar's end: m2 over the whole contact strip, 54 via2 in place of 5; kept within the
            # strip, since m2 reaching further adds its fringe to C(0)
            UR m2 $s $dc $dr [expr {$E-0.2}] 0.1 $Wm [expr {$E-0.1}]
            UR via2 $s $dc $dr [expr {$E-0.095}] 0.2 [expr {$E+0.985}] [expr {$E-0.2}]
        } else {
            # bit 0: out under the dummy column, up into the bottom of row 1's plate
            set xj [expr {-$s*([XL 5] + $Wm / 2.0)}]
            set y1 [expr {[YU 1] + 0.105}]; set y2 [expr {[YU 1] + $E / 2.0 - 2.5}]
            R m2 [expr {$xj - $s*0.6}] [expr {$yc+$b1}] $xin [expr {$yc+$b2}]
            R m2 [expr {$xj - .6}] [expr {min($yc+$b1,$yc+$b2)}] [expr {$xj + .6}] $y2
            R m2 [expr {-$s*($X+$E-0.2)}] $y1 [expr {$xj + $s*0.6}] $y2
            R via2 $xv1 [expr {$y1+.1}] $xv2 [expr {$y2-.1}]
        }
    }
}

# ---------------------------------------------------------------- inverters and switch drivers
# Twelve slots at the ring pitch of a single-finger device (1.58 um), p row above, n row below,
# bit 3 on the left. Large widths are parallel 4 um fingers (LVS merges them): MOP3 4 x 4,
# MOP2 2 x 4, MON3 2 x 4. All sources tie to their own rings; the n row's rings sit on the
# VSS rail, the p row's hang from the VDD rail.
set y4 [expr {[YU 4] + $E / 2.0}]
set Yb [g [expr {$y4 + 3.2225 + 1.2}]]     ;# n-ring bottoms, 1.2 um above row 4's switch ring (psdm.1)
set Yt [expr {$Yb + 13.43}]                 ;# p-ring tops: 5.66 + 2.2 + 5.57 between
set Ygn [expr {$Yb + 6.12}]                 ;# gate vias of the n row
set Ygp [expr {$Yt - 6.21}]                 ;# gate vias of the p row
set Ymid [expr {($Ygn + $Ygp) / 2.0}]       ;# the BB bar between them
set j 0
foreach sl $slots {
    lassign $sl pn pw nn nw
    set x [xslot $j]
    set yp($j) [expr {$Yt - [rgy p $pw]}]
    dev $pn pfet_01v8 $x $yp($j) "" w $pw l 0.15 nf 1 viagt 100
    stie $x $yp($j) 0.15 -1
    V1 [expr {$x+.22}] $yp($j)
    gate p $x $yp($j) $pw $Ygp -0.45
    padfill $x [expr {$yp($j) + [pad p $pw] + .115}] 1
    if {$nn ne ""} {
        set yn($j) [expr {$Yb + [rgy n $nw]}]
        dev $nn nfet_01v8 $x $yn($j) "" w $nw l 0.15 nf 1 viagb 100
        stie $x $yn($j) 0.15 -1
        V1 [expr {$x+.22}] $yn($j)
        gate n $x $yn($j) $nw $Ygn -0.45
        padfill $x [expr {$yn($j) - [pad n $nw] - .115}] -1
    }
    incr j
}
# one n-well over the p row
R nwell [expr {-$XB-.265}] [expr {$Yt-5.925}] [expr {$XB+.265}] [expr {$Yt+.265}]
# rails to the column's supply tracks
R m1 [expr {-$XVDD-.16}] [expr {$Yt-.15}] [expr {$XVDD+.16}] [expr {$Yt+.15}]
R m1 [expr {-$XVSS-.16}] [expr {$Yb-.15}] [expr {$XVSS+.16}] [expr {$Yb+.15}]
foreach s {-1 1} {
    V1 [expr {$s*$XVDD}] $Yt x; V2 [expr {$s*$XVDD}] $Yt
    V1 [expr {$s*$XVSS}] $Yb x; V2 [expr {$s*$XVSS}] $Yb
}
# per bit: slot of MIP/MIN, MOP slots, MON slots, lowest switch row
set bits {3 {0 {1 2 3 4} {1 2} 3} 2 {5 {6 7} {6} 2} 1 {8 {9} {9} 1} 0 {10 {11} {11} 0}}
foreach {bit spec} $bits {
    lassign $spec s0 ps ns rlow
    set x0 [xslot $s0]
    # Bk: the inverter gates, and an m3 track up to the port at the top edge
    set xb [expr {$x0 - 0.45}]
    R m2 [expr {$xb-.13}] $Ygn [expr {$xb+.13}] $Ygp
    V2 $xb $Ymid
    R m3 [expr {$xb-.2}] $Ymid [expr {$xb+.2}] [expr {$Yt+1.0}]
    label_port B$bit metal3 $xb [expr {$Yt+0.8}] [expr {6 - $bit}]
    # BBk: inverter drains to the driver gates
    R m2 [expr {$x0+.09}] $yn($s0) [expr {$x0+.35}] $yp($s0)
    set xl [expr {[xslot [lindex $ps end]] - 0.45}]
    R m2 [expr {$x0+.09}] [expr {$Ymid-.13}] [expr {$xl+.13}] [expr {$Ymid+.13}]
    foreach k $ps { set xg [expr {[xslot $k]-.45}]; R m2 [expr {$xg-.13}] $Ymid [expr {$xg+.13}] $Ygp }
    foreach k $ns { set xg [expr {[xslot $k]-.45}]; R m2 [expr {$xg-.13}] $Ygn [expr {$xg+.13}] $Ymid }
    # ONk: driver drains joined, and an m3 track down to the bit's switch rows
    set k1 [lindex $ps 0]
    set xo $xon($bit)
    R m2 [expr {$xo-.13}] [expr {$yp($k1)-.13}] [expr {[xslot [lindex $ps end]]+.35}] [expr {$yp($k1)+.13}]
    R m2 [expr {$xo-.13}] [expr {$yn($k1)-.13}] [expr {[xslot [lindex $ns end]]+.35}] [expr {$yn($k1)+.13}]
    R m2 [expr {$xo-.13}] $yp($k1) [expr {$xo+.13}] [expr {$yp($k1)+.45}]
    R m2 [expr {$xo-.13}] $yn($k1) [expr {$xo+.13}] [expr {$yn($k1)+.45}]
    V2 $xo [expr {$yp($k1)+.45}]
    V2 $xo [expr {$yn($k1)+.45}]
    R m3 [expr {$xo-.2}] [expr {$rlow*$py + $E/2.0 + $ygate}] [expr {$xo+.2}] [expr {$yp($k1)+.45}]
}

# ---------------------------------------------------------------- supply tracks and ports
set ytop [expr {[YU 5] + $E}]
foreach s {-1 1} {
    # VSS: overlaps the dummy column's m3 (ring), so the dummies, rows and rails are one net
    R m3 [expr {$s*($XVSS-.5)}] 0 [expr {$s*($Hc+.2)}] [expr {max($ytop, $Yb+.3)}]
    R m3 [expr {$s*($XVDD-.25)}] [expr {[YU 0]+$E/2.0-1.0}] [expr {$s*($XVDD+.25)}] [expr {$Yt+.3}]
}
label_port VDD metal3 [expr {-$XVDD}] $Yt 7
label_port VSS metal3 [expr {-$XVSS}] [expr {$E/2.0}] 8

select top cell
gds write pewlc_bank.gds
save pewlc_bank
quit -noprompt
