# pewlc_dac: the 4-bit binary-weighted NMOS tail current DAC, drawn by hand in Magic.
# Run by `make build/layout/pewlc_dac.gds` in build/layout; writes pewlc_dac.gds and pewlc_dac.mag there.
# Devices are the kit's generated cells (sky130A.tcl); the wiring is painted rectangle by rectangle.
# Sizes in um. Floorplan, top to bottom: the unit array in its guard ring, the bit collectors, the
# four series switches on one TAIL line, the on-cell logic; RNB and CNB to the right of the array.

snap internal
# a fresh cell in memory: never read a pewlc_dac.mag left in the folder by an earlier run
cellname create pewlc_dac
load pewlc_dac
box values 0 0 0 0

# --- helpers -----------------------------------------------------------------------------------
proc um {v} { return [format %.3f $v]um }
proc R {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# a generated device cell (the kit's gencell, with its parameter check); returns the cell's name
proc dev {type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type devtmp {*}$args
    set cell [instance list celldef devtmp]
    select cell devtmp
    delete
    select clear
    return $cell
}
# place CELL with its origin (the device's centre) at x y
proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    select clear
}
# via rectangles centred at x y, w x h (Magic fills them with cuts), with their metal enclosures
proc V1 {x y {w 0.26} {h 0.26}} {
    R m1 [expr {$x-$w/2}] [expr {$y-$h/2-0.03}] [expr {$x+$w/2}] [expr {$y+$h/2+0.03}]
    R m2 [expr {$x-$w/2-0.03}] [expr {$y-$h/2}] [expr {$x+$w/2+0.03}] [expr {$y+$h/2}]
    R via1 [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]
}
proc V2 {x y {w 0.28} {h 0.28}} {
    R m2 [expr {$x-$w/2-0.045}] [expr {$y-$h/2}] [expr {$x+$w/2+0.045}] [expr {$y+$h/2}]
    R m3 [expr {$x-$w/2-0.03}] [expr {$y-$h/2-0.03}] [expr {$x+$w/2+0.03}] [expr {$y+$h/2+0.03}]
    R via2 [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]
}
proc V3 {x y {w 0.32} {h 0.32}} {
    R m3 [expr {$x-$w/2-0.03}] [expr {$y-$h/2}] [expr {$x+$w/2+0.03}] [expr {$y+$h/2}]
    R m4 [expr {$x-$w/2-0.01}] [expr {$y-$h/2-0.01}] [expr {$x+$w/2+0.01}] [expr {$y+$h/2+0.01}]
    R via3 [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]
}
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

# --- devices -------------------------------------------------------------------------------------
# One unit = one 16-finger nfet, W 4.015 a finger, L 0.5 (the schematic's MS0): each bit is whole
# units, so the mirror ratio is a count of identical cells. No ring in the cell: the array shares
# one, and neighbouring units share their outer (source) stripes, so poly pitch runs unbroken.
set UNIT [dev sky130_fd_pr__nfet_01v8 w 4.015 l 0.5 nf 16 guard 0]
set REF  [dev sky130_fd_pr__nfet_01v8 w 3.65 l 0.5 nf 3 guard 0]   ;# narrower than a unit's finger: full scale 10 % up
set DEND [dev sky130_fd_pr__nfet_01v8 w 4.015 l 0.5 nf 2 guard 0]
set DROW [dev sky130_fd_pr__nfet_01v8 w 4.015 l 0.5 nf 68 guard 0]
# switches: W 8 a finger, L 0.15 (their gate contacts alternate top and bottom when nf > 1)
foreach k {0 1 2 3} n {1 2 4 8} {
    set SW($k) [dev sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf $n guard 0]
    set SWN($k) $n
}
# logic: each device in its own tap ring; nfets contact their gate below and tie the ring on top
# (VSS), pfets contact their gate on top and tie the ring below (VDD), so the gates face a channel
set NA [dev sky130_fd_pr__nfet_01v8 w 0.65 l 0.15 nf 1 topc 0 botc 1 viagt 100]
set NB [dev sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 topc 0 botc 1 viagt 100]
set PA [dev sky130_fd_pr__pfet_01v8 w 1.3 l 0.15 nf 1 topc 1 botc 0 viagb 100]
set PB [dev sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 topc 1 botc 0 viagb 100]
set RES [dev sky130_fd_pr__res_high_po_0p35 l 17.5 viagb 100]
set CAP [dev sky130_fd_pr__cap_mim_m3_1 w 22 l 22]

# --- the unit array ---------------------------------------------------------------------------------
# Seven rows, 5.5 apart: dummy row, units r0 r1, the reference row at the centre, units r2 r3,
# dummy row. Four unit columns, 12.64 apart (16 fingers of 0.79), centred on x = 0.
# Bit map (units, top row first; D a dummy unit):   3 2 1 3 / 2 0 3 3 / 3 3 D 2 / 3 1 2 3
# Bits 3 and 2 are point-symmetric about the centre (common centroid: a linear gradient cancels in
# each), bit 1 is a point-symmetric pair, bit 0 sits next to the reference (its own centroid is one
# unit off the centre) and the dummy unit opposite it keeps the array full.
set P 5.5
set PITCH 12.64
set YROW(DT) [expr {3*$P}]
set YROW(0)  [expr {2*$P}]
set YROW(1)  $P
set YROW(M)  0
set YROW(2)  [expr {-$P}]
set YROW(3)  [expr {-2*$P}]
set YROW(DB) [expr {-3*$P}]
set MAP(0) {3 2 1 3}
set MAP(1) {2 0 3 3}
set MAP(2) {3 3 D 2}
set MAP(3) {3 1 2 3}
for {set c 0} {$c < 4} {incr c} { set XC($c) [expr {($c-1.5)*$PITCH}] }
set XEND [expr {2*$PITCH+0.79}]   ;# centre of the two-finger end dummies, which share the row's
                                  ;# outer unit stripes: the edge fingers see the same poly

# Column buses on metal 3, 1.2 wide, 2 apart, one set per column: VSS D3 D2 IBIAS D1 D0 from the
# array's edge inwards; the right half mirrors the left, so each bit's wiring is symmetric too.
set BUSOFF {VSS -5 D3 -3 D2 -1 IB 1 D1 3 D0 5}
for {set c 0} {$c < 4} {incr c} {
    foreach {net off} $BUSOFF {
        if {$c >= 2} { set off [expr {-$off}] }
        set XB($c,$net) [expr {$XC($c)+$off}]
    }
}

# rows of units: each unit's odd stripes (8) are its drain, its even stripes (9, the outer two
# shared) are VSS. Per row: VSS rail on metal 2 over the upper half of the diffusion, one drain
# strap per unit over the lower half, gate straps on metal 1 over both rows of poly contacts.
proc stripes {xc nf} {
    set l {}
    for {set k 0} {$k <= $nf} {incr k} { lappend l [expr {$xc+($k-$nf/2.0)*0.79}] }
    return $l
}
proc dummy_gate {xc nf y} {
    # a dummy's top poly contacts strapped on metal 1 and taken to the row's VSS rail on metal 2
    set x1 [expr {$xc-$nf*0.395+0.165}]
    set x2 [expr {$xc+$nf*0.395-0.165}]
    R m1 $x1 [expr {$y+2.17}] $x2 [expr {$y+2.55}]
    R m2 $x1 [expr {$y+1.8}] $x2 [expr {$y+2.55}]
    for {set k 0} {$k < $nf} {incr k} {
        V1 [expr {$xc+($k+0.5-$nf/2.0)*0.79}] [expr {$y+2.36}]
    }
}
proc vss_stripes {xs y} {
    foreach x $xs { R via1 [expr {$x-0.13}] [expr {$y+0.3}] [expr {$x+0.13}] [expr {$y+1.7}] }
}

foreach r {0 1 2 3} {
    set y $YROW($r)
    # VSS rail across the row, onto the ring's sides
    R m2 -28.0 [expr {$y+0.2}] 28.0 [expr {$y+1.8}]
    # end dummies (gate, drain, source on VSS)
    foreach s {-1 1} {
        place $DEND DE${r}_[expr {$s>0}] [expr {$s*$XEND}] $y
        vss_stripes [stripes [expr {$s*$XEND}] 2] $y
        dummy_gate [expr {$s*$XEND}] 2 $y
    }
    for {set c 0} {$c < 4} {incr c} {
        set b [lindex $MAP($r) $c]
        set xc $XC($c)
        place $UNIT U${r}${c} $xc $y
        set xs [stripes $xc 16]
        if {$b eq "D"} {
            # the dummy unit, opposite bit 0 about the centre
            vss_stripes $xs $y
            dummy_gate $xc 16 $y
            continue
        }
        # even stripes to VSS, odd stripes to this unit's drain strap
        for {set k 0} {$k <= 16} {incr k} {
            set x [lindex $xs $k]
            if {$k % 2 == 0} {
                R via1 [expr {$x-0.13}] [expr {$y+0.3}] [expr {$x+0.13}] [expr {$y+1.7}]
            } else {
                R via1 [expr {$x-0.13}] [expr {$y-1.7}] [expr {$x+0.13}] [expr {$y-0.3}]
            }
        }
        R m2 [expr {$xc-6.0}] [expr {$y-1.8}] [expr {$xc+6.0}] [expr {$y-0.2}]
        # the drain strap meets its own bit's bus only
        V2 $XB($c,D$b) [expr {$y-1.0}] 1.0 1.2
        # gate straps (top and bottom poly contacts) and their stacks up to the IBIAS bus
        foreach s {1 -1} {
            R m1 [expr {$xc-6.155}] [expr {$y+$s*2.17}] [expr {$xc+6.155}] [expr {$y+$s*2.55}]
            V1 $XB($c,IB) [expr {$y+$s*2.36}] 0.9 0.26
            V2 $XB($c,IB) [expr {$y+$s*2.36}] 0.9 0.28
        }
        # straps of neighbouring units on the same gate net are joined across the shared stripe
        if {$c > 0 && [lindex $MAP($r) [expr {$c-1}]] ne "D"} {
            foreach s {1 -1} {
                R m1 [expr {$xc-$PITCH/2-0.3}] [expr {$y+$s*2.17}] [expr {$xc-$PITCH/2+0.3}] [expr {$y+$s*2.55}]
            }
        }
    }
}

# the reference row at the centre: MREF (3 fingers) on the array's centre with a two-finger dummy
# each side, then substrate taps out to the ring (the array is too wide for taps on its edge alone:
# every n-diffusion within 15 um of a tap, LU.2). MREF's odd stripes are its drain: a strap on
# metal 2 to both centre IBIAS buses; its bottom poly contacts join that strap (the diode), the top
# ones follow through the poly.
R m2 -28.0 0.2 28.0 1.8
place $REF XMREF 0 0
set xs [stripes 0 3]
foreach k {0 2} { set x [lindex $xs $k]; R via1 [expr {$x-0.13}] 0.3 [expr {$x+0.13}] 1.7 }
foreach k {1 3} { set x [lindex $xs $k]; R via1 [expr {$x-0.13}] -1.7 [expr {$x+0.13}] -0.3 }
R m2 [expr {$XB(1,IB)-0.6}] -1.8 [expr {$XB(2,IB)+0.6}] -0.2
V2 $XB(1,IB) -1.0 1.0 1.2
V2 $XB(2,IB) -1.0 1.0 1.2
R m1 -1.02 -2.3675 1.02 -1.9875
V1 0 -2.1775 1.6 0.26
R m2 -0.9 -2.3625 0.9 -1.8
foreach s {-1 1} {
    set xd [expr {$s*2.765}]
    place $DEND DM_[expr {$s>0}] $xd 0
    vss_stripes [stripes $xd 2] 0
    dummy_gate $xd 2 0
    # tap strip: contacts on p+ diffusion, local interconnect and metal 1 out to the ring's side
    set t1 [expr {$s*4.3}]
    set t2 [expr {$s*27.0}]
    R psd [expr {min($t1,$t2)}] -0.2 [expr {max($t1,$t2)}] 0.2
    R psc [expr {min($t1,$t2)+0.1}] -0.085 [expr {max($t1,$t2)-0.1}] 0.085
    R li [expr {min($t1,$t2)}] -0.17 [expr {max($t1,$t2)}] 0.17
    R mcon [expr {min($t1,$t2)+0.2}] -0.085 [expr {max($t1,$t2)-0.2}] 0.085
    R m1 [expr {min($t1,$s*27.8)}] -0.17 [expr {max($t1,$s*27.8)}] 0.2
}

# dummy rows above and below: one 68-finger dummy across the row's full width
foreach r {DT DB} {
    set y $YROW($r)
    R m2 -28.0 [expr {$y+0.2}] 28.0 [expr {$y+1.8}]
    place $DROW DR_$r 0 $y
    vss_stripes [stripes 0 68] $y
    dummy_gate 0 68 $y
}

# VSS bus of every column meets every row's VSS rail
for {set c 0} {$c < 4} {incr c} {
    foreach r {DT 0 1 M 2 3 DB} {
        V2 $XB($c,VSS) [expr {$YROW($r)+1.0}] 1.0 1.2
    }
}

# guard ring (substrate taps, VSS) round the array, metal 1 on all four sides
box values 0 0 0 0
set gp [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
    sub_type psub guard_sub_type psub viagb 90 viagt 90 viagl 90 viagr 90 full_metal 1]]
sky130::guard_ring 55.6 39.8 $gp
# the rows' VSS rails land on the ring's sides
foreach r {DT 0 1 M 2 3 DB} {
    foreach s {-1 1} {
        R m1 [expr {$s*27.8-0.2}] [expr {$YROW($r)+0.2}] [expr {$s*27.8+0.2}] [expr {$YROW($r)+1.8}]
        R via1 [expr {$s*27.8-0.13}] [expr {$YROW($r)+0.3}] [expr {$s*27.8+0.13}] [expr {$YROW($r)+1.7}]
    }
}

# --- collectors below the ring (metal 2), one per net; each column bus ends on its own ----------------
# Every column carries all six buses (a bit absent from a column leaves a stub on its collector), so
# each column sees the same metal over its units.
set YCOL(VSS) -19.9
set YCOL(IB) -21.5
set YCOL(D3) -23.2
set YCOL(D2) -24.9
set YCOL(D1) -26.6
set YCOL(D0) -28.3
# VSS collector over the ring's bottom side, tied to it along its length
R m1 -27.9 -20.3 27.9 -19.5
R m2 -27.9 -20.3 27.9 -19.5
R via1 -27.5 -20.03 27.5 -19.77
foreach net {IB D3 D2 D1 D0} {
    R m2 -25.0 [expr {$YCOL($net)-0.6}] 25.0 [expr {$YCOL($net)+0.6}]
}
for {set c 0} {$c < 4} {incr c} {
    foreach net {VSS IB D3 D2 D1 D0} {
        set x $XB($c,$net)
        R m3 [expr {$x-0.6}] [expr {$YCOL($net)-0.4}] [expr {$x+0.6}] 18.9
        V2 $x $YCOL($net) 1.0 [expr {$net eq "VSS" ? 0.6 : 1.0}]
    }
}

# --- switches: under the array, each under the column bus of its bit that runs on down to it ------
set YS -35.0
set XSW(3) $XB(0,D3)
set XSW(2) $XB(1,D2)
set XSW(1) $XB(2,D1)
set XSW(0) $XB(3,D0)
foreach k {3 2 1 0} {
    set n $SWN($k)
    set x0 $XSW($k)
    place $SW($k) MW$k $x0 $YS
    # stripes: the even ones the bit's drain node (Dk, top half strap), the odd (inner, shared) ones
    # TAIL, which so gets the fewest junctions. No ring of their own: the logic's nfet rings below
    # are the switches' taps (within 10 um).
    if {$n == 1} { set sx [list [expr {$x0-0.22}] [expr {$x0+0.22}]] } else {
        set sx {}
        for {set i 0} {$i <= $n} {incr i} { lappend sx [expr {$x0+($i-$n/2.0)*0.48}] }
    }
    for {set i 0} {$i <= $n} {incr i} {
        set x [lindex $sx $i]
        if {$i % 2 == 0} {
            R via1 [expr {$x-0.13}] [expr {$YS+0.5}] [expr {$x+0.13}] [expr {$YS+3.5}]
        } else {
            R via1 [expr {$x-0.13}] [expr {$YS-3.5}] [expr {$x+0.13}] [expr {$YS-0.5}]
        }
    }
    set xl [expr {min([lindex $sx 0]-0.3, $x0-0.8)}]
    set xr [expr {max([lindex $sx end]+0.3, $x0+0.8)}]
    R m2 $xl [expr {$YS+0.4}] $xr [expr {$YS+3.6}]
    # the bus of this bit carries on down from its collector to the strap
    R m3 [expr {$x0-0.6}] [expr {$YS+0.5}] [expr {$x0+0.6}] [expr {$YCOL(D$k)}]
    V2 $x0 [expr {$YS+2.0}] 1.0 2.6
    # gate: straps over the top and bottom contacts, joined by a bar on the right
    set xg [expr {[lindex $sx end]+0.315}]
    set xgl [expr {$n == 1 ? $x0-0.145 : $x0+(0.5-$n/2.0)*0.48-0.145}]
    R m1 $xgl [expr {$YS-4.7}] [expr {$xg+0.3}] [expr {$YS-4.16}]
    R m1 [expr {$n == 1 ? $x0-0.145 : $x0+(1.5-$n/2.0)*0.48-0.145}] [expr {$YS+4.16}] [expr {$xg+0.3}] [expr {$YS+4.7}]
    R m1 $xg [expr {$YS-4.7}] [expr {$xg+0.3}] [expr {$YS+4.7}]
    V1 $x0 [expr {$YS-4.43}] 0.26 0.26
    V2 $x0 [expr {$YS-4.43}] 0.28 0.28
}
# TAIL: one metal 2 line through the lower halves of all four switches
set XT1 [expr {$XSW(3)-2.3}]
set XT2 [expr {$XSW(0)+0.9}]
R m2 $XT1 [expr {$YS-3.5}] $XT2 [expr {$YS-0.5}]

# --- logic: one slice per bit under its switch, and the EN inverter ------------------------------------
# Slice columns 2.5 apart: (1) MIN over MIP, gate Tk; (2) MND over MNB, gate TBk; (3) MNC over MNA,
# gate ENB. nfets on top (their VSS rail meets the switches' side), pfets below in one n-well.
# Channel between the rows, above the pfets' gate contacts: Tk in (metal 3 from below), ENB
# (metal 3 across all slices), TBk (metal 2), ONk (metal 2, then metal 3 up to the switch gate).
set YN -42.5
set YP [expr {$YN-3.2}]
set TK [expr {$YP+0.6}]
set TE [expr {$YP+1.35}]
set TT [expr {$YP+1.95}]
set TO [expr {$YP+2.55}]
set YBOT [expr {$YP-6.3}]
proc gate_line {x} {
    global YN YP
    R m1 [expr {$x-0.13}] [expr {$YP-0.115}] [expr {$x+0.13}] [expr {$YN+0.115}]
}
# a drain jog: left stripe of the nfet (down) and of the pfet (up) on a line left of the gate line
proc jog_n {x} {
    global YN
    R m1 [expr {$x-0.61}] [expr {$YN+0.275}] [expr {$x-0.105}] [expr {$YN+0.575}]
}
proc jog_p {x} {
    global YP
    R m1 [expr {$x-0.61}] [expr {$YP-0.62}] [expr {$x-0.105}] [expr {$YP-0.32}]
}
proc jog_line {x ylo} {
    global YN
    R m1 [expr {$x-0.61}] $ylo [expr {$x-0.35}] [expr {$YN+0.575}]
}
# right stripe to the ring (VSS above the nfets, VDD below the pfets)
proc src_n {x cell} {
    global YN NA
    if {$cell eq $NA} {
        R m1 [expr {$x+0.105}] [expr {$YN+0.9}] [expr {$x+0.335}] [expr {$YN+1.3}]
        R m1 [expr {$x-0.765}] [expr {$YN+1.285}] [expr {$x+0.765}] [expr {$YN+1.7}]
    } else {
        R m1 [expr {$x+0.105}] [expr {$YN+1.25}] [expr {$x+0.335}] [expr {$YN+1.65}]
    }
}
proc src_p {x cell} {
    global YP PA
    if {$cell eq $PA} {
        R m1 [expr {$x+0.105}] [expr {$YP-2.0}] [expr {$x+0.335}] [expr {$YP-1.6}]
        R m1 [expr {$x-0.765}] [expr {$YP-4.75}] [expr {$x+0.765}] [expr {$YP-1.98}]
    } else {
        R m1 [expr {$x+0.105}] [expr {$YP-4.7}] [expr {$x+0.335}] [expr {$YP-4.3}]
    }
}
proc inverter {name x ncell pcell} {
    global YN YP NA NB PA PB
    place $ncell ${name}N $x [expr {$YN + ($ncell eq $NA ? 0.445 : 0.62)}]
    place $pcell ${name}P $x [expr {$YP - ($pcell eq $PA ? 0.79 : 2.14)}]
    gate_line $x
    src_n $x $ncell
}
# input stack: metal 3 from the bottom edge up to the gate line
proc input {name x} {
    global TK YBOT
    V1 $x $TK
    V2 $x $TK
    R m3 [expr {$x-0.3}] $YBOT [expr {$x+0.3}] [expr {$TK+0.19}]
    pin $name m3 [expr {$x-0.3}] $YBOT [expr {$x+0.3}] [expr {$YBOT+0.6}]
}

set XS(3) [expr {$XSW(3)-3.27}]
set XS(2) [expr {$XSW(2)-3.27}]
set XS(1) [expr {$XSW(1)-3.27}]
set XS(0) [expr {$XSW(0)-3.27}]
set XEN [expr {$XS(0)+7.91}]
foreach k {3 2 1 0} {
    set x1 $XS($k)
    set x2 [expr {$x1+2.5}]
    set x3 [expr {$x1+5.0}]
    # (1) input inverter MIN/MIP: TBk on the jog left of the gate line
    inverter MI$k $x1 $NA $PA
    src_p $x1 $PA
    jog_n $x1; jog_p $x1; jog_line $x1 [expr {$YP-0.62}]
    input T$k $x1
    # (2) MND over MNB, gate TBk; their left stripes are ONk
    inverter MD$k $x2 $NB $PB
    jog_n $x2; jog_p $x2; jog_line $x2 [expr {$YP-0.62}]
    # (3) MNC over MNA, gate ENB; MNC's left stripe is ONk, MNA's right stripe VDD
    inverter MC$k $x3 $NB $PB
    src_p $x3 $PB
    jog_n $x3; jog_line $x3 [expr {$TO-0.2}]
    # X: MNB's right stripe to MNA's left stripe
    R m1 [expr {$x2+0.105}] [expr {$YP-2.5}] [expr {$x3-0.105}] [expr {$YP-2.2}]
    # TBk: jog of (1) to the gate line of (2)
    V1 [expr {$x1-0.48}] $TT
    V1 $x2 $TT
    R m2 [expr {$x1-0.64}] [expr {$TT-0.15}] [expr {$x2+0.16}] [expr {$TT+0.15}]
    # ONk: jog of (2) to jog of (3), and up to the switch gate
    V1 [expr {$x2-0.48}] $TO
    V1 [expr {$x3-0.48}] $TO
    R m2 [expr {$x2-0.64}] [expr {$TO-0.15}] [expr {$x3-0.32}] [expr {$TO+0.15}]
    V2 $XSW($k) $TO
    R m3 [expr {$XSW($k)-0.3}] [expr {$TO-0.165}] [expr {$XSW($k)+0.3}] [expr {$YS-4.43}]
    # ENB onto the gate line of (3)
    V1 $x3 $TE
    V2 $x3 $TE
}
# EN inverter: its output (the jog) is ENB, carried on metal 3 across all slices
inverter MEN $XEN $NA $PA
src_p $XEN $PA
jog_n $XEN; jog_p $XEN; jog_line $XEN [expr {$YP-0.62}]
input EN $XEN
V1 [expr {$XEN-0.48}] $TE
V2 [expr {$XEN-0.48}] $TE
R m3 [expr {$XS(3)+5.0-0.2}] [expr {$TE-0.2}] [expr {$XEN-0.48+0.2}] [expr {$TE+0.2}]

# rails and well: VSS over the nfet rings, VDD under the pfet rings, one n-well for all pfets
set XL [expr {$XS(3)-1.2}]
set XR [expr {$XEN+1.2}]
R m1 [expr {-27.4}] [expr {$YN+1.635}] $XR [expr {$YN+2.4}]
R m1 $XL [expr {$YP-5.5}] $XR [expr {$YP-4.68}]
R nwell [expr {$XS(3)-1.055}] [expr {$YP-5.06}] [expr {$XEN+1.055}] [expr {$YP+0.78}]
# the logic's VSS rail joins the collector on a metal 3 strap left of the switches
R m3 -27.3 -40.5 -26.7 -19.9
V2 -27.0 -19.9 0.28 0.28
V1 -27.0 [expr {$YN+2.02}]
V2 -27.0 [expr {$YN+2.02}]

# --- RNB and CNB, right of the array ----------------------------------------------------------------
# RNB upright beside the ring: IBIAS in at the bottom (the IBIAS collector runs out to it), NBIAS out
# at the top, stacked up to CNB's top plate on metal 4. Its ring and CNB's bottom plate tie to the
# array's ring (VSS) on one metal 1 strap along RNB's ring bottom.
set XRN 30.0
place $RES XRNB $XRN 0
R m2 -25.0 -22.1 [expr {$XRN+0.3}] -20.9
R m2 [expr {$XRN-0.3}] -22.1 [expr {$XRN+0.3}] -9.0
R m1 [expr {$XRN-0.16}] -10.5 [expr {$XRN+0.16}] -9.0
R via1 [expr {$XRN-0.13}] -10.4 [expr {$XRN+0.13}] -9.1
R m1 [expr {$XRN-0.16}] 9.0 [expr {$XRN+0.16}] 10.5
R via1 [expr {$XRN-0.13}] 9.1 [expr {$XRN+0.13}] 10.4
R m2 [expr {$XRN-0.3}] 9.0 [expr {$XRN+0.3}] 10.5
R via2 [expr {$XRN-0.14}] 9.3 [expr {$XRN+0.14}] 10.2
R m3 [expr {$XRN-0.3}] 9.0 [expr {$XRN+0.3}] 10.5
R via3 [expr {$XRN-0.16}] 9.3 [expr {$XRN+0.16}] 10.2
set XCN 44.0
place $CAP XCNB $XCN 0
R m4 [expr {$XRN-0.3}] 9.0 [expr {$XCN-10.0}] 10.5
R m1 27.7 -11.51 33.0 -11.28
R m1 32.2 -11.9 33.0 -11.28
V1 32.6 -11.7 0.26 0.26
V2 32.6 -11.7 0.28 0.28
R m3 32.2 -12.0 33.0 -10.9

# --- ports ---------------------------------------------------------------------------------------------
pin TAIL m2 $XT1 [expr {$YS-3.5}] [expr {$XT1+1.0}] [expr {$YS-0.5}]
pin IBIAS m2 26.0 -22.1 27.0 -20.9
pin NBIAS m4 31.0 9.0 32.0 10.5
pin VDD m1 $XL [expr {$YP-5.5}] [expr {$XL+1.0}] [expr {$YP-4.68}]
pin VSS m2 -27.9 -20.3 -26.9 -19.5

# --- out ------------------------------------------------------------------------------------------------
select top cell
puts "pewlc_dac bbox [box values]"
gds write pewlc_dac.gds
save pewlc_dac
quit -noprompt
