# pewlc_cmp layout

snap internal
drc off
cellname create pewlc_cmp
load pewlc_cmp
box values 0 0 0 0

# --- helpers -----------------------------------------------------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[g $v]um" }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# vias centred at (x, y); V1 d = y runs its extra metal1 along a source/drain column
proc V1 {x y {d x}} {
    if {$d eq "y"} {
        R m1 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}]
        R m2 [expr {$x-.16}] [expr {$y-.13}] [expr {$x+.16}] [expr {$y+.13}]
    } else {
        R m1 [expr {$x-.16}] [expr {$y-.13}] [expr {$x+.16}] [expr {$y+.13}]
        R m2 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}]
    }
    R via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}]
}
proc V2 {x y} {
    R m2 [expr {$x-.185}] [expr {$y-.14}] [expr {$x+.185}] [expr {$y+.14}]
    R m3 [expr {$x-.165}] [expr {$y-.165}] [expr {$x+.165}] [expr {$y+.165}]
    R via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}]
}
# (a via on a track leaves the metal3 to the track; elsewhere its pad meets the minimum area)
proc V3 {x y {pad 1}} {
    set h [expr {$pad ? 0.32 : 0.16}]
    R m3 [expr {$x-.19}] [expr {$y-$h}] [expr {$x+.19}] [expr {$y+$h}]
    R m4 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
    R via3 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
}
# metal1 to metal4 at one point (the metal3 pad sized for its minimum area)
proc V14 {x y {d y}} { V1 $x $y $d; V2 $x $y; V3 $x $y }
proc V24 {x y} { V2 $x $y; V3 $x $y }

# one generated device cell a size; place puts its origin at (x, y)
array set defs {}
proc dev {args} {
    global defs
    if {![info exists defs($args)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__[lindex $args 0] devtmp {*}[lrange $args 1 end]
        set defs($args) [instance list celldef devtmp]
        select cell devtmp
        delete
        select clear
    }
    return $defs($args)
}
proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    select clear
}
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $name c $layer
    port make
}

# --- floor plan (um) -----------------------------------------------------------------------------
# Logic rows: NMOS diffusion tops on yNt, PMOS diffusion bottoms on yPb, a channel of seven metal3
# tracks between them. Above the PMOS row and the VDD rail: the tail switch, the input pair and its
# kickback dummies in one n-well. Left of x = 0 the OA side, right of it the OB side (mirrored);
# the strobe buffer in a pair of rows of its own right of the dummies. Tracks from the bottom: CKBD,
# CKB, then RA, RB and Q with a VSS shield between RA and RB, then Q1, OA, OB, Q2. OA and OB run
# side by side between Q1 and Q2 so that they see the same neighbours, and the shield keeps CKB's
# edge off Q1: with CKB beside OA alone, its edge pushed OA down at the strobe and the latch always
# chose OB at 1 mV. For the same reason the clocks reach their tracks symmetrically.
set xL -12.8
set xR 15.0
set yNt 0.0
set yPb 5.8
set yVSS -2.0
set yVDD 9.15
for {set k 0} {$k < 7} {incr k} { set TY($k) [expr {0.95 + 0.65 * $k}] }
# the buffer's rows
set yBVSS 10.75
set yBNt 12.85
set yBPb 18.0
set yBVDD 21.35

# --- one logic column: a PMOS over an NMOS on one gate line --------------------------------------
# dside: the side (-1 left, +1 right) of the drain; sources face the other way and run to the rails.
# The gate takes its net from track gk through a jog to the source side; the joined drains go to
# track dk. Options: psrc/nsrc 0 keep a source off its rail, dline 0 leaves the drains apart.
array set TX {}
proc tk {net k x} { global TX; lappend TX($net,$k) $x }
proc col {name x dside pW pL nW nL gnet gk dnet dk args} {
    global yNt yPb yVDD yVSS TY
    array set o {psrc 1 nsrc 1 dline 1 dx 0}
    array set o $args
    set off [expr {$pL > 0.3 || $nL > 0.3 ? 0.395 : 0.22}]
    set xd [expr {$x + $dside * $off}]
    set xs [expr {$x - $dside * $off}]
    set yg {}
    if {$pW > 0} {
        place [dev pfet_01v8 w $pW l $pL nf 1 guard 0 topc 0 botc 1] ${name}P $x [expr {$yPb + $pW / 2.0 - 0.18}]
        if {$o(psrc)} { R m1 [expr {$xs-.115}] [expr {$yPb + $pW - 0.1}] [expr {$xs+.115}] [expr {$yVDD - 0.2}] }
        lappend yg [expr {$yPb - 0.32}]
    }
    if {$nW > 0} {
        place [dev nfet_01v8 w $nW l $nL nf 1 guard 0 topc 1 botc 0] ${name}N $x [expr {$yNt - $nW / 2.0 + 0.155}]
        if {$o(nsrc)} { R m1 [expr {$xs-.115}] [expr {$yVSS + 0.2}] [expr {$xs+.115}] [expr {$yNt - $nW + 0.1}] }
        lappend yg [expr {$yNt + 0.275}]
    }
    # gate line and its jog onto the track
    if {$gk ne ""} { lappend yg $TY($gk) }
    set y1 [tcl::mathfunc::min {*}$yg]
    set y2 [tcl::mathfunc::max {*}$yg]
    R m1 [expr {$x-.13}] $y1 [expr {$x+.13}] $y2
    if {$gk ne ""} {
        set xj [expr {$x - $dside * ($off + 0.28)}]
        R m1 $x [expr {$TY($gk)-.13}] $xj [expr {$TY($gk)+.13}]
        V1 $xj $TY($gk)
        V2 $xj $TY($gk)
        tk $gnet $gk $xj
    }
    # drain line (dx moves it off the gate line: overlapping, the two add Miller capacitance)
    set yd {}
    if {!$o(dline)} { return }
    set xl [expr {$xd + $dside * $o(dx)}]
    foreach w [list $pW $nW] y [list [expr {$yPb + 0.18}] [expr {$yNt - 0.18}]] {
        if {$w > 0} {
            V1 $xd $y y
            R m2 $xd [expr {$y-.13}] $xl [expr {$y+.13}]
            lappend yd $y
        }
    }
    if {$dk ne ""} { lappend yd $TY($dk) }
    if {[llength $yd] > 1} {
        R m2 [expr {$xl-.13}] [tcl::mathfunc::min {*}$yd] [expr {$xl+.13}] [tcl::mathfunc::max {*}$yd]
    }
    if {$dk ne ""} { V2 $xl $TY($dk); tk $dnet $dk $xl }
}

# --- latch, reset switches, SR latch: OA side and its mirror ----------------------------------------
# (the left side holds OA, X1, RA and Q1; the right side mirrors it with OB, X2, RB and Q2)
foreach s {-1 1} side {A B} other {B A} {
    set q  [expr {$s < 0 ? "Q1" : "Q2"}]
    set qo [expr {$s < 0 ? "Q2" : "Q1"}]
    set kO [expr {$s < 0 ? 4 : 5}]
    set kX [expr {$s < 0 ? 5 : 4}]
    set kq [expr {$s < 0 ? 3 : 6}]
    set kqo [expr {$s < 0 ? 6 : 3}]
    set d  [expr {-$s}]
    # M3/M5 (M4/M6): latch pair, source of the PMOS on X1 (X2)
    col L$side [expr {$s*2.08}] $d 2 0.15 1 0.15 O$other $kX O$side $kO psrc 0 dx 0.31
    # MR1 (MR2): X reset on the delayed clock; drain to X by the stack below
    col RX$side [expr {$s*3.68}] $d 0 0 0.65 0.15 CKBD 0 {} {}
    # MR3 (MR4): output reset; its drain line runs on to the top track, as OB's must
    col RO$side [expr {$s*5.28}] $d 0 0 0.65 0.15 CKB 1 O$side $kO dx 0.31
    R m2 [expr {$s*4.75-.13}] $TY($kO) [expr {$s*4.75+.13}] $TY(6)
    # IA (IB): equal inverters on OA and OB
    col I$side [expr {$s*6.88}] $s 1.3 0.15 0.65 0.15 O$side $kO R$side 2 dx 0.31
    # NAND: first input R, second the other NAND's output
    col N1$side [expr {$s*8.48}] $d 1 0.15 1 0.15 R$side 2 $q $kq nsrc 0 dx 0.31
    col N2$side [expr {$s*10.08}] $d 1 0.15 1 0.15 $qo $kqo {} {} dline 0
    # output inverter IQ on Q1, its dummy ID on Q2
    if {$s < 0} {
        col OQ [expr {$s*11.68}] $s 2 0.15 1 0.15 $q $kq Q 2 dx 0.31
    } else {
        col OD [expr {$s*11.68}] $s 2 0.15 1 0.15 $q $kq {} {} dx 0.31
    }
    # NAND: series node between the NMOS (metal1) and the second PMOS drain onto the output
    R m1 [expr {$s*8.7-.115}] -0.6 [expr {$s*9.86+.115}] -0.4
    set yq [expr {$yPb + 0.8}]
    V1 [expr {$s*9.86}] $yq y
    V1 [expr {$s*8.26}] $yq y
    R m2 [expr {$s*9.86}] [expr {$yq-.13}] [expr {$s*8.26}] [expr {$yq+.13}]
    R m2 [expr {$s*8.26-.13}] [expr {$yPb + 0.18}] [expr {$s*8.26+.13}] $yq
    # CKBD: riser (metal4) from the buffer on the right, its mirror image on the left
    R m4 [expr {$s*5.0-.2}] $TY(0) [expr {$s*5.0+.2}] [expr {$yBNt + 0.95}]
    V3 [expr {$s*5.0}] $TY(0) 0
    tk CKBD 0 [expr {$s*5.0}]
    # X: latch PMOS source and reset drain on a metal4 riser from the pair
    V14 [expr {$s*2.3}] [expr {$yPb + 1.5}]
    V14 [expr {$s*3.46}] [expr {$yNt - 0.18}]
    R m4 [expr {$s*3.46}] [expr {$yNt - 0.38}] [expr {$s*2.3}] [expr {$yNt + 0.02}]
}

# --- channel tracks (metal3) ------------------------------------------------------------------------
proc tracks {} {
    global TX TY xL xR
    foreach key [array names TX] {
        lassign [split $key ,] net k
        set xs $TX($key)
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        if {$a == $b} { continue }
        set a [expr {$a == $xL ? $xL : $a - 0.2}]
        set b [expr {$b == $xR ? $xR : $b + 0.2}]
        R m3 $a [expr {$TY($k)-.17}] $b [expr {$TY($k)+.17}]
    }
    array unset TX
}
tk Q 2 $xL
tk CKB 1 0.0
tracks
# VSS shield between CKB and Q1 where RA and RB leave the track free
R m3 -6.9 [expr {$TY(2)-.17}] 6.9 [expr {$TY(2)+.17}]
V2 0 $TY(2)
R m2 -0.13 $yVSS 0.13 $TY(2)
V1 0 $yVSS

# --- rails and taps ----------------------------------------------------------------------------------
R m1 $xL [expr {$yVSS-.3}] $xR [expr {$yVSS+.3}]
R psd [expr {$xL+.2}] [expr {$yVSS-.2}] [expr {$xR-.2}] [expr {$yVSS+.2}]
R psc [expr {$xL+.3}] [expr {$yVSS-.085}] [expr {$xR-.3}] [expr {$yVSS+.085}]
R li [expr {$xL+.2}] [expr {$yVSS-.17}] [expr {$xR-.2}] [expr {$yVSS+.17}]
R mcon [expr {$xL+.4}] [expr {$yVSS-.085}] [expr {$xR-.4}] [expr {$yVSS+.085}]
proc ntap {x1 x2 y} {
    R m1 $x1 [expr {$y-.3}] $x2 [expr {$y+.3}]
    R nsd [expr {$x1+.2}] [expr {$y-.2}] [expr {$x2-.2}] [expr {$y+.2}]
    R nsc [expr {$x1+.35}] [expr {$y-.085}] [expr {$x2-.35}] [expr {$y+.085}]
    R li [expr {$x1+.2}] [expr {$y-.17}] [expr {$x2-.2}] [expr {$y+.17}]
    R mcon [expr {$x1+.4}] [expr {$y-.085}] [expr {$x2-.4}] [expr {$y+.085}]
}
ntap $xL $xR $yVDD
R nwell $xL [expr {$yPb - 0.6}] $xR [expr {$yVDD + 0.7}]

# --- input pair, 2 x 2 common centroid: top row M1 M2 M2 M1, bottom row M2 M1 M1 M2 -------------------
# Finger pitch 0.79; columns c0..c4 at -1.58 .. 1.58. Top row: c0 c4 X1, c2 X2; bottom row: c0 c4
# X2, c2 X1; c1 c3 TS in both. Straps (metal2) per row: upper, middle TS, lower. Gates: M1's
# fingers on their top pads and M2's on their bottom pads in both rows, so INP and INN each have
# one outer bar and one bar in the channel between the rows.
set yT 20.8
set yB 15.4
set yC [expr {($yT + $yB) / 2}]
set PAIR [dev pfet_01v8 w 4 l 0.5 nf 4 guard 0]
place $PAIR XPT 0 $yT
place $PAIR XPB 0 $yB
foreach yr [list $yT $yB] {
    set yu [expr {$yr + 1.2}]
    set yl [expr {$yr - 1.2}]
    # straps: X1 runs out left, X2 right, TS in the middle
    R m2 -2.5 [expr {$yu-.25}] [expr {$yr == $yT ? 1.75 : 0.15}] [expr {$yu+.25}]
    R m2 [expr {$yr == $yT ? -0.15 : -1.75}] [expr {$yl-.25}] 2.5 [expr {$yl+.25}]
    R m2 -0.95 [expr {$yr-.25}] 0.95 [expr {$yr+.25}]
    foreach x {-0.79 0.79} { V1 $x $yr y }
    if {$yr == $yT} {
        foreach x {-1.58 1.58} { V1 $x $yu y }
        V1 0 $yl y
    } else {
        V1 0 $yu y
        foreach x {-1.58 1.58} { V1 $x $yl y }
    }
    V24 -2.3 $yu
    V24 2.3 $yl
    V2 -0.75 $yr
    V2 0.75 $yr
}
# gate bars and the INP and INN risers
set ytt [expr {$yT + 2.32}]
set ytb [expr {$yT - 2.32}]
set ybt [expr {$yB + 2.32}]
set ybb [expr {$yB - 2.32}]
foreach x {-1.185 1.185} { V1 $x $ytt; V1 $x $ybb }
foreach x {-0.395 0.395} { V1 $x $ytb; V1 $x $ybt }
R m2 -3.15 [expr {$ytt-.15}] 1.4 [expr {$ytt+.15}]
R m2 -3.15 [expr {$ybt-.15}] 0.6 [expr {$ybt+.15}]
R m2 -0.6 [expr {$ytb-.15}] 3.15 [expr {$ytb+.15}]
R m2 -1.4 [expr {$ybb-.15}] 3.15 [expr {$ybb+.15}]
set ytop 25.0
foreach {x ya yb} [list -3.0 $ytt $ybt 3.0 $ytb $ybb] { V2 $x $ya; V2 $x $yb }
# (INP's riser runs as far down as INN's, an equal load beside X1 and X2)
R m3 -3.15 $ybb -2.85 $ytop
R m3 2.85 $ybb 3.15 $ytop

# X1 and X2 risers (metal4) down to the latch
R m4 -2.5 [expr {$yNt - 0.38}] -2.1 [expr {$yT + 1.4}]
R m4 2.1 [expr {$yNt - 0.38}] 2.5 [expr {$yT + 1.4}]

# --- kickback dummies MD1 (INP) and MD2 (INN), beside the pair; all three columns on CKB ------------
set MD [dev pfet_01v8 w 7 l 0.5 nf 2 guard 0]
set ymp [expr {$yC + 3.82}]
foreach s {-1 1} name {XMD1 XMD2} {
    set xm [expr {$s * 4.3}]
    place $MD $name $xm $yC
    foreach dx {-0.395 0.395} { V1 [expr {$xm + $dx}] $ymp }
    R m2 [expr {$xm + $s * 0.55}] [expr {$ymp-.15}] [expr {$s * 2.85}] [expr {$ymp+.15}]
    V2 [expr {$s * 3.0}] $ymp
    foreach dx {-0.79 0 0.79} { V1 [expr {$xm + $dx}] $yC y }
    R m2 [expr {$xm - 0.95}] [expr {$yC-.15}] [expr {$xm + 0.95}] [expr {$yC+.15}]
    V2 $xm $yC
    R m3 [expr {$xm-.15}] [expr {$yVDD}] [expr {$xm+.15}] $yC
}

# --- tail switch MT, two fingers mirrored about x = 0: drains (TS) inside, sources on the rail ------
set MTD [dev pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0]
set yMT 11.0
foreach s {-1 1} name {XMTa XMTb} {
    place $MTD $name [expr {$s * 0.7}] [expr {$yMT + 0.18}]
    R m1 [expr {$s*0.92-.115}] [expr {$yVDD}] [expr {$s*0.92+.115}] [expr {$yMT - 0.9}]
    V1 [expr {$s * 0.48}] $yMT y
    R m2 [expr {$s * 0.48}] [expr {$yMT-.13}] [expr {$s * 0.75}] [expr {$yMT+.13}]
    V2 [expr {$s * 0.75}] $yMT
    R m3 [expr {$s*0.75-.15}] $yMT [expr {$s*0.75+.15}] [expr {$yT + 1.8}]
}
# CKB: gate bar, riser (metal4) from its track, and the metal3 line to the dummies
set ymtg [expr {$yMT + 1.32}]
R m1 -0.85 [expr {$ymtg-.13}] 0.85 [expr {$ymtg+.13}]
V14 0 $ymtg x
R m4 -0.2 $TY(1) 0.2 $ymtg
V3 0 $TY(1) 0
V3 0 $yVDD 0
R m3 -4.45 [expr {$yVDD-.15}] 4.45 [expr {$yVDD+.15}]

# --- the upper block's n-well and its top tap, tied to VDD on metal4 at both sides -----------------------
set ytap 24.2
ntap -5.6 5.6 $ytap
R nwell -5.8 [expr {$yVDD}] 5.8 [expr {$ytap + 0.7}]
foreach s {-1 1} {
    V14 [expr {$s * 5.7}] $ytap x
    V14 [expr {$s * 5.7}] $yVDD x
    R m4 [expr {$s*5.7-.2}] $yVDD [expr {$s*5.7+.2}] $ytap
}

# --- strobe buffer: I1, I2, I3 (two halves), then the delay pair D1, D2 ----------------------------
# Its own rows right of MD2, the NMOS row below: CKB leaves on its track into MD2's CKB riser, CKBD
# into the riser down to the latch.
set yQ $TY(2)
set yVSS0 $yVSS
set yVDD0 $yVDD
set yVSS $yBVSS
set yNt $yBNt
set yPb $yBPb
set yVDD $yBVDD
for {set k 0} {$k < 6} {incr k} { set TY($k) [expr {$yNt + 0.95 + 0.65 * $k}] }
col D2 6.95 -1 0.84 0.15 0.42 0.15 CKBN 2 CKBD 0
col D1 8.4 -1 0.84 0.5 0.42 0.5 CKB 1 CKBN 2
col I3a 9.85 -1 2.6 0.15 1.3 0.15 CK 3 CKB 1
col I3b 11.2 -1 2.6 0.15 1.3 0.15 CK 3 CKB 1
col I2 12.55 -1 2.6 0.15 1.3 0.15 SB1 4 CK 3
col I1 13.9 -1 1.3 0.15 0.65 0.15 STROBE 5 SB1 4
tk CKB 1 4.3
tk CKBD 0 5.0
V3 5.0 $TY(0) 0
tk STROBE 5 $xR
tracks
# rails: VSS down to the cell's rail at the right edge, VDD onto the upper block's tie
R m1 6.1 [expr {$yVSS-.3}] $xR [expr {$yVSS+.3}]
R psd 6.3 [expr {$yVSS-.2}] [expr {$xR-.2}] [expr {$yVSS+.2}]
R psc 6.4 [expr {$yVSS-.085}] [expr {$xR-.3}] [expr {$yVSS+.085}]
R li 6.3 [expr {$yVSS-.17}] [expr {$xR-.2}] [expr {$yVSS+.17}]
R mcon 6.5 [expr {$yVSS-.085}] [expr {$xR-.4}] [expr {$yVSS+.085}]
V1 14.6 $yVSS
V1 14.6 $yVSS0
R m2 14.47 $yVSS0 14.73 $yVSS
ntap 5.5 $xR $yVDD
V14 5.7 $yVDD x
R nwell 5.3 [expr {$yPb - 0.6}] $xR [expr {$yVDD + 0.7}]

# --- ports ---------------------------------------------------------------------------------------------
pin INP m3 -3.15 [expr {$ytop - 0.4}] -2.85 $ytop
pin INN m3 2.85 [expr {$ytop - 0.4}] 3.15 $ytop
pin STROBE m3 [expr {$xR - 0.4}] [expr {$TY(5)-.15}] $xR [expr {$TY(5)+.15}]
pin Q m3 $xL [expr {$yQ-.15}] [expr {$xL + 0.4}] [expr {$yQ+.15}]
pin VDD m1 $xL [expr {$yVDD0-.3}] [expr {$xL + 0.4}] [expr {$yVDD0+.3}]
pin VSS m1 $xL [expr {$yVSS0-.3}] [expr {$xL + 0.4}] [expr {$yVSS0+.3}]

# --- out -----------------------------------------------------------------------------------------------
select top cell
puts "pewlc_cmp bbox [box values]"
gds write pewlc_cmp.gds
save pewlc_cmp
quit -noprompt
