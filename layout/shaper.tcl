# ------------------------------------------------------------------------------
# shaper.tcl  CR-RC shaper with its peaking setting, one column
# ------------------------------------------------------------------------------
# Units are um, with (0,0) at the cell's lower-left corner: the lower end abuts
# the core, the upper end the comparator. Generator devices sit in rows with
# metal2 tracks between them; every terminal reaches its track on a metal3
# drop, so that metal2 runs across and metal3 along the column.
set here [file dirname [file normalize [info script]]]
set out  [file normalize [file join $here .. build layout]]
source [file join $here helpers.tcl]

namespace eval shaper {
    variable height  266.0
    variable drops   {}
    variable rpitch  0.83
}

# ---- Generator devices ---------------------------------------------------------

# geometry of a generated cell, read back from the cell in its own um
proc shp_geo {cell} {
    if {[info exists ::shaper::geo($cell)]} { return $::shaper::geo($cell) }
    load $cell
    select top cell
    set geometry [dict create bbox [lmap v [box values] {lay_u $v}]]
    foreach {part layers} {diff {ndiff pdiff} contact {ndiffc pdiffc} pad polycont ring locali} {
        set found {}
        foreach layer $layers {
            select clear
            select top cell
            select area $layer
            set b [lmap v [select bbox] {lay_u $v}]
            if {[lindex $b 2] - [lindex $b 0] > 0.01} { set found $b }
        }
        dict set geometry $part $found
    }
    select clear
    set ::shaper::geo($cell) $geometry
    return $geometry
}

# MOS at lower-left (x, y) of its well; pad t or b puts the gate contacts on
# the top or the bottom, and the ring's metal1 goes on the other side
proc shp_mos {name dev W L nf x y pad {side ""}} {
    set top [expr {$pad eq "t"}]
    if {$side eq ""} { set side [expr {$top ? "viagb" : "viagt"}] }
    set parent [cellname list self]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name w $W l $L nf $nf m 1 \
        topc $top botc [expr {!$top}] $side 100
    set cell [instance list celldef $name]
    set g [shp_geo $cell]
    load $parent
    select cell $name
    lassign [lmap v [box values] {lay_u $v}] ix iy
    select clear
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    lay_move $name [expr {$x - $ix}] [expr {$y - $iy}]
    # offset from the cell's own coordinates to the parent's
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    lassign [dict get $g diff] fx1 fy1 fx2 fy2
    lassign [dict get $g contact] ccx1 cy1 ccx2 cy2
    lassign [dict get $g pad] - py1 - py2
    lassign [dict get $g ring] rx1 ry1 rx2 ry2
    set p [expr {($ccx2 - $ccx1 - 0.17) / $nf}]
    set d [dict create name $name nf $nf W $W L $L p $p pad $pad \
        x0 [expr {$ccx1 + $dx + 0.085}] \
        dy1 [expr {$fy1 + $dy}] dy2 [expr {$fy2 + $dy}] \
        sy1 [expr {$cy1 + $dy}] sy2 [expr {$cy2 + $dy}] \
        py1 [expr {$py1 + $dy - 0.03}] py2 [expr {$py2 + $dy + 0.03}] \
        rx1 [expr {$rx1 + $dx}] ry1 [expr {$ry1 + $dy}] \
        rx2 [expr {$rx2 + $dx}] ry2 [expr {$ry2 + $dy}] \
        bx1 $x by1 $y bx2 [expr {$bx2 + $dx}] by2 [expr {$by2 + $dy}]]
    return $d
}

# x of source/drain strip i, and of the gate of finger i
proc shp_sx {d i} { return [expr {[dict get $d x0] + $i * [dict get $d p]}] }
proc shp_gx {d i} { return [expr {[dict get $d x0] + ($i + 0.5) * [dict get $d p]}] }
proc shp_gy {d} { return [expr {([dict get $d py1] + [dict get $d py2]) / 2.0}] }

# gate bar: metal1 over every finger's pad
proc shp_gate {d} {
    set half [expr {max([dict get $d L], 0.29) / 2.0}]
    set a [expr {[shp_gx $d 0] - $half}]
    set b [expr {[shp_gx $d [expr {[dict get $d nf] - 1}]] + $half}]
    lay_rect metal1 $a [dict get $d py1] $b [dict get $d py2]
}

# gate contact to metal3 at finger i: the pad widened away from the channel
proc shp_gvia {d i {x ""}} {
    if {$x eq ""} { set x [shp_gx $d $i] }
    if {[dict get $d pad] eq "t"} {
        set y [expr {[dict get $d py1] + 0.19}]
    } else {
        set y [expr {[dict get $d py2] - 0.19}]
    }
    lay_v1 $x $y
    lay_v2 $x $y
    return [list $x $y]
}

# strips of one parity (0 even, 1 odd, 2 all) to the ring's metal1 side
proc shp_s2ring {d parity} {
    for {set i 0} {$i <= [dict get $d nf]} {incr i} {
        if {$parity != 2 && $i % 2 != $parity} continue
        set x [shp_sx $d $i]
        if {[dict get $d pad] eq "t"} {
            lay_rect metal1 [expr {$x - 0.115}] [expr {[dict get $d ry1] + 0.05}] [expr {$x + 0.115}] [dict get $d sy1]
        } else {
            lay_rect metal1 [expr {$x - 0.115}] [dict get $d sy2] [expr {$x + 0.115}] [expr {[dict get $d ry2] - 0.05}]
        }
    }
}

# via1 on a source or drain strip whose neighbour is closer than 0.6 um:
# pads no wider than the via
proc shp_sv {x y} {
    lay_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    lay_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    lay_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 bar at height y over the strips of one parity, via1 on each
proc shp_bar {d parity y} {
    set xs {}
    for {set i 0} {$i <= [dict get $d nf]} {incr i} {
        if {$i % 2 != $parity} continue
        set x [shp_sx $d $i]
        lappend xs $x
        lay_v1 $x $y
    }
    lay_rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.19}]
    return $xs
}

# ---- Wiring --------------------------------------------------------------------

# metal3 drop from y1 to y2 at x, recorded so that two nets too close show
proc shp_drop {net x y1 y2} {
    foreach v $::shaper::drops {
        lassign $v n vx a b
        if {$n ne $net && abs($vx - $x) < 0.7 && !(min($y1, $y2) > $b + 0.7 || max($y1, $y2) < $a - 0.7)} {
            puts stderr "shaper: metal3 $net at $x meets $n at $vx"
        }
    }
    lappend ::shaper::drops [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    lay_rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# metal2 track of a net at height y from x1 to x2
proc shp_track {y x1 x2} {
    lay_rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# a point on metal2 at (x, ya) joined to a track at y by a metal3 drop
proc shp_to_track {net x ya y} {
    lay_v2 $x $ya
    lay_v2 $x $y
    shp_drop $net $x $ya $y
}

# ---- Resistor arrays -----------------------------------------------------------

# res_high_po 0p35 array without ring, strip 0's centre at x, heads from y
# upwards; returns the strips' x, the heads' outer ends and the body's ends
proc shp_res {name l nx x y {w 0.35}} {
    set parent [cellname list self]
    box values 0 0 0 0
    if {$w == 0.35} {
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx m 1 guard 0
    } else {
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $l wmax $w nx $nx m 1 guard 0
    }
    load $parent
    select cell $name
    lassign [lmap v [box values] {lay_u $v}] ix iy ix2 iy2
    select clear
    set half [expr {($w + ($nx - 1) * $::shaper::rpitch) / 2.0}]
    set body [expr {($l - 0.16) / 2.0}]
    # the cell's box is its metal1 heads (the widest layer of a 0p35 strip)
    set cx [expr {($ix + $ix2) / 2.0}]
    set cy [expr {($iy + $iy2) / 2.0}]
    set tx [expr {$x - ($cx - $half + $w / 2.0)}]
    set ty [expr {$y - $iy}]
    lay_move $name $tx $ty
    set ccy [expr {$cy + $ty}]
    set xs {}
    for {set k 0} {$k < $nx} {incr k} { lappend xs [expr {$x + $k * $::shaper::rpitch}] }
    return [dict create xs $xs w $w y1 $y y2 [expr {$iy2 + $ty}] b1 [expr {$ccy - $body}] b2 [expr {$ccy + $body}]]
}

proc shp_rx {r k} { return [lindex [dict get $r xs] $k] }

# metal1 jumper across the heads of strips k1 and k2 at end t or b
proc shp_join {r k1 k2 end} {
    set hw [expr {[dict get $r w] / 2.0 - 0.05}]
    set xa [expr {[shp_rx $r $k1] - $hw}]
    set xb [expr {[shp_rx $r $k2] + $hw}]
    if {$end eq "t"} {
        lay_rect metal1 $xa [expr {[dict get $r y2] - 0.4}] $xb [dict get $r y2]
    } else {
        lay_rect metal1 $xa [dict get $r y1] $xb [expr {[dict get $r y1] + 0.4}]
    }
}

# via1 on the head of strip k at end t or b, at depth into the head; returns
# the via's centre
proc shp_head {r k end {depth 0.6}} {
    set x [shp_rx $r $k]
    if {$end eq "t"} { set y [expr {[dict get $r y2] - $depth}] } else { set y [expr {[dict get $r y1] + $depth}] }
    lay_v1 $x $y
    return [list $x $y]
}

# MIM at lower-left (x, y); returns its bottom plate (metal3) and top plate
# (metal4) boxes
proc shp_mim {name w x y} {
    set parent [cellname list self]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    load $parent
    select cell $name
    lassign [lmap v [box values] {lay_u $v}] ix iy ix2 iy2
    select clear
    lay_move $name [expr {$x - $ix}] [expr {$y - $iy}]
    set x2 [expr {$x + $ix2 - $ix}]
    set y2 [expr {$y + $iy2 - $iy}]
    # the top plate lies 0.4 um inside the bottom plate's left, top and
    # bottom edges; the bottom plate's contact column is at the right
    return [dict create x1 $x y1 $y x2 $x2 y2 $y2 \
        tx1 [expr {$x + 0.4}] ty1 [expr {$y + 0.4}] tx2 [expr {$x + $w}] ty2 [expr {$y2 - 0.4}]]
}

# ---- The cell ------------------------------------------------------------------

proc draw_shaper {} {
    set H $::shaper::height
    set rp $::shaper::rpitch
    load shaper
    snap internal
    box values [lay_i -10] [lay_i -10] [lay_i 120] [lay_i 300]
    select area
    delete
    select clear
    set n    nfet_01v8
    set nlvt nfet_01v8_lvt
    set p    pfet_01v8
    set plvt pfet_01v8_lvt

    # ---- Rails and the lower end's supply lines
    col_rails 0 $H
    set xr [lindex $::column::inner 1]
    # VSS along the lower end, 1.5 um clear of it where the core's FB ends
    lay_rect metal1 5.6 1.55 72.6 2.35
    set yF 3.4
    lay_rect metal2 9.5 [expr {$yF - 0.15}] 70.0 [expr {$yF + 0.15}]

    # ---- VDDF filter: four l=250 strips and a dummy at each end, VDD and
    # VDDF both at the lower end
    set F [shp_res XFR 250 6 7.2 2.5]
    shp_join $F 1 2 t
    shp_join $F 3 4 t
    shp_join $F 2 3 b
    lassign [shp_head $F 1 b 0.9] x y
    lay_v2 $x $y
    lay_rect metal3 0.8 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    lay_v2 1.0 $y
    shp_head $F 4 b 0.9
    lay_rect metal2 [shp_rx $F 4] [expr {$yF - 0.15}] 9.6 [expr {$yF + 0.15}]
    foreach k {0 5} {
        set x [shp_rx $F $k]
        lay_rect metal1 [expr {$x - 0.125}] 1.5 [expr {$x + 0.125}] 3.0
    }
    set yt [expr {[dict get $F y2] - 0.9}]
    lay_rect metal1 5.6 [expr {$yt - 0.3}] [shp_rx $F 0] [expr {$yt + 0.3}]
    shp_head $F 5 t 0.9
    lay_rect metal2 5.6 [expr {$yt - 0.15}] [shp_rx $F 5] [expr {$yt + 0.15}]

    # ---- Rf: 30 strips and two dummies on one pitch, flat top; the bit-3
    # strips (l=192) hang lower, so the lower ends of Q2 and Q3 step
    set ytop 213.0
    set x0 38.8
    set RA [shp_res XRFA 175.5 8  $x0 [expr {$ytop - 179.66}]]
    set RB [shp_res XRFB 192   8  [expr {$x0 + 8 * $rp}] [expr {$ytop - 196.16}]]
    set RC [shp_res XRFC 175.5 16 [expr {$x0 + 16 * $rp}] [expr {$ytop - 179.66}]]
    set rf [dict create xs {} w 0.35 y2 $ytop]
    for {set k 0} {$k < 32} {incr k} {
        dict lappend rf xs [expr {$x0 + $k * $rp}]
    }
    dict set rf y1 [dict get $RA y1]
    set ysh [dict get $RA y1]
    set ylo [dict get $RB y1]
    foreach k {2 4 6 8 10 12 14 16 18 20 22 24 26 28} { shp_join $rf $k [expr {$k + 1}] t }
    foreach k {1 3 5 17 19 21 23 25 27 29} { shp_join $rf $k [expr {$k + 1}] b }
    foreach k {9 11 13} {
        shp_join [dict replace $rf y1 $ylo] $k [expr {$k + 1}] b
    }
    # Q2 and Q3: the short strip's head down to the long one's level
    foreach {ks kl} {7 8 16 15} {
        set xs [shp_rx $rf $ks]
        lay_rect metal1 [expr {$xs - 0.125}] $ylo [expr {$xs + 0.125}] [expr {$ysh + 0.4}]
        lay_rect metal1 [expr {min($xs, [shp_rx $rf $kl]) - 0.125}] $ylo [expr {max($xs, [shp_rx $rf $kl]) + 0.125}] [expr {$ylo + 0.4}]
    }

    # ---- R1: 36 strips and two dummies on one pitch; DIFF and SUM at the
    # lower end, P3 to P0 at the upper
    set R1 [shp_res XR1 16.77 38 12.8 217.0]
    for {set k 1} {$k <= 35} {incr k 2} { shp_join $R1 $k [expr {$k + 1}] t }
    for {set k 2} {$k <= 34} {incr k 2} { shp_join $R1 $k [expr {$k + 1}] b }

    # ---- Capacitors: C1 under R1's DIFF end, Cc over Rf's upper part
    # (its bottom plate CZ follows SHOUT, as does the string there), Cf
    # beside R1's SUM end
    set C1 [shp_mim XC1 22.2 12.3 189.3]
    set Cc [shp_mim XCc 22.2 41.0 189.3]
    set Cf [shp_mim XCf 7.89 45.5 214.4]
    set Rz [shp_res XRz 5 1 62.0 215.5 1.0]

    # ---- Devices
    # XFC: the filter's gate capacitance in four pieces of two fingers
    for {set j 0} {$j < 4} {incr j} {
        set FC($j) [shp_mos XFC$j $n 10 10 2 13.0 [expr {40.0 + 12.3 * $j}] t]
    }
    # switches of R1, gates at the bottom
    set j 0
    foreach bit {3 2 1 0} {
        set S($bit) [shp_mos XS1$bit $nlvt 10.5 0.15 1 [expr {48.3 + 2.8 * $j}] 226.6 b]
        incr j
    }
    # row N: output NMOS, bias mirror, load mirror as ABBA
    set yN 238.9
    set XM5  [shp_mos XM5  $n 3 0.5 5 13.0 $yN t]
    set XMB0 [shp_mos XMB0 $n 2 1 1 [expr {[dict get $XM5 bx2] + 0.6}] $yN t]
    set XMB1 [shp_mos XMB1 $n 2 1 2 [expr {[dict get $XMB0 bx2] + 0.6}] $yN t]
    # placed so that their drops fall between those of the pair above
    foreach name {XM3a XM4a XM4b XM3b} x {29.55 35.91 43.67 50.03} {
        set M($name) [shp_mos $name $n 3 4 1 $x $yN t]
    }
    # row P: output PMOS, tail, input pair as ABBA, bias diode
    set yP 250.2
    set XM6 [shp_mos XM6 $p 8 1 10 13.0 $yP b]
    set XMT [shp_mos XMT $p 8 1 4 30.0 $yP b]
    set x [expr {[dict get $XMT bx2] + 0.4}]
    foreach name {XM1a XM2a XM2b XM1b} {
        set M($name) [shp_mos $name $plvt 5 0.5 2 $x $yP b]
        set x [expr {[dict get $M($name) bx2] + 0.3}]
    }
    set XMB2 [shp_mos XMB2 $p 8 1 1 [expr {$x + 0.5}] $yP b]
    # one well for the row, on VDD
    lay_rect nwell 13.0 $yP [dict get $XMB2 bx2] [dict get $XMB2 by2]
    # transmission gates: three at the lower left, Q2-Q3 under the long strips
    set xs {12.6 18.8 30.2 46.2}
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [lindex $xs $bit]
        set TN($bit) [shp_mos XSN$bit $nlvt 1.75 0.15 1 $x 4.5 t]
        set TP($bit) [shp_mos XSP$bit $plvt 3.5 0.35 1 [expr {$x + 2.41}] 4.5 t]
    }
    # PK inverters: per bit one nfet and one pfet of two fingers, the
    # drive (PK to PKB) on finger 0 and the inverter PKB to PKD on finger 1
    set xs {53.3 56.7 60.1 65.2}
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [lindex $xs $bit]
        set IN($bit) [shp_mos XIN$bit $n 0.42 0.5 2 $x 4.5 b viagr]
        set IP($bit) [shp_mos XIP$bit $p 0.84 0.5 2 $x [expr {[dict get $IN($bit) by2] + 0.45}] t viagl]
    }

    # ---- Wiring: tracks are collected per net and drawn at the end
    array set T {IBSH 244.4 SHOUT 245.1 X 245.8 D1 246.5 TAIL 247.2 PBIAS 247.9 SUM 248.6 VREF 249.3}
    array set tx {}

    # ---- Row N (gates up, sources to the ring below)
    lay_rect metal1 12.5 238.4 59.0 239.2
    lay_v1 12.7 238.8
    lay_rect metal2 5.6 238.65 12.7 238.95
    foreach k {0 37} {
        set x [shp_rx $R1 $k]
        lay_rect metal1 [expr {$x - 0.125}] [expr {[dict get $R1 y2] - 0.4}] [expr {$x + 0.125}] 238.6
        lay_v1 $x [expr {[dict get $R1 y1] + 0.6}]
        lay_rect metal2 [expr {$x - 0.19}] 214.5 [expr {$x + 0.19}] [expr {[dict get $R1 y1] + 0.6}]
    }
    # XM5: drains to SHOUT, gates to X
    shp_s2ring $XM5 0
    shp_bar $XM5 1 241.1
    set x [shp_sx $XM5 5]
    shp_to_track SHOUT $x 241.1 $T(SHOUT); lappend tx(SHOUT) $x
    shp_gate $XM5
    lassign [shp_gvia $XM5 0] x y
    shp_drop X $x $y $T(X); lay_v2 $x $T(X); lappend tx(X) $x
    # XMB0: diode of IBSH
    shp_s2ring $XMB0 0
    set xd [shp_sx $XMB0 1]
    lay_v1 $xd 240.64
    lassign [shp_gvia $XMB0 0] x y
    lay_rect metal2 [expr {$x - 0.19}] 240.45 [expr {$xd + 0.19}] 240.83
    lay_rect metal2 [expr {$x - 0.19}] 240.45 [expr {$x + 0.19}] $y
    shp_drop IBSH $x $y $T(IBSH); lay_v2 $x $T(IBSH); lappend tx(IBSH) $x
    # XMB1: drain to PBIAS, gates to IBSH
    shp_s2ring $XMB1 0
    set xd [shp_sx $XMB1 1]
    lay_v1 $xd 240.64
    set xj [expr {[dict get $XMB1 rx2] - 0.25}]
    lay_rect metal2 [expr {$xd - 0.19}] 240.45 $xj 240.83
    shp_to_track PBIAS $xj 240.64 $T(PBIAS); lappend tx(PBIAS) $xj
    shp_gate $XMB1
    lassign [shp_gvia $XMB1 0] x y
    shp_drop IBSH $x $y $T(IBSH); lay_v2 $x $T(IBSH); lappend tx(IBSH) $x
    # load mirror, ABBA: XM3 pieces are diodes of D1, XM4 pieces give X
    foreach name {XM3a XM4a XM4b XM3b} xg {33.0 37.0 47.73 53.5} xo {- - 51.6 -} {
        set d $M($name)
        shp_s2ring $d 0
        set xd [shp_sx $d 1]
        lay_v1 $xd 241.1
        shp_gate $d
        lassign [shp_gvia $d 0 $xg] x y
        shp_drop D1 $x $y $T(D1); lay_v2 $x $T(D1); lappend tx(D1) $x
        if {[string match XM3* $name]} {
            lay_rect metal2 [expr {min($x, $xd) - 0.19}] 240.91 [expr {max($x, $xd) + 0.19}] 241.29
            lay_rect metal2 [expr {$x - 0.19}] 240.91 [expr {$x + 0.19}] $y
        } else {
            if {$xo ne "-"} {
                lay_rect metal2 [expr {$xd - 0.19}] 240.91 [expr {$xo + 0.19}] 241.29
                set xd $xo
            }
            shp_to_track X $xd 241.1 $T(X); lappend tx(X) $xd
        }
    }

    # ---- Row P (gates down, sources to the ring above)
    lay_rect metal1 12.8 259.6 56.0 260.4
    lay_v1 13.3 260.0
    lay_v2 13.3 260.0
    lay_rect metal3 0.8 259.85 13.3 260.15
    lay_v2 1.0 260.0
    # XM6: drains to SHOUT, gates to PBIAS
    shp_s2ring $XM6 0
    shp_bar $XM6 1 255.3
    set x [shp_sx $XM6 9]
    shp_to_track SHOUT $x 255.3 $T(SHOUT); lappend tx(SHOUT) $x
    shp_gate $XM6
    lassign [shp_gvia $XM6 0] x y
    shp_drop PBIAS $x $y $T(PBIAS); lay_v2 $x $T(PBIAS); lappend tx(PBIAS) $x
    # XMT: drains to TAIL, gates to PBIAS
    shp_s2ring $XMT 0
    shp_bar $XMT 1 255.3
    set x [shp_sx $XMT 3]
    shp_to_track TAIL $x 255.3 $T(TAIL); lappend tx(TAIL) $x
    shp_gate $XMT
    lassign [shp_gvia $XMT 0] x y
    shp_drop PBIAS $x $y $T(PBIAS); lay_v2 $x $T(PBIAS); lappend tx(PBIAS) $x
    # input pair, ABBA, every piece wired alike: outer strips TAIL, middle
    # strip the drain, the gate line out past strip 2
    foreach {name gate drain} {XM1a SUM D1 XM2a VREF X XM2b VREF X XM1b SUM D1} {
        set d $M($name)
        shp_bar $d 0 252.5
        set xs [shp_sx $d 0]
        shp_to_track TAIL $xs 252.5 $T(TAIL); lappend tx(TAIL) $xs
        set xd [shp_sx $d 1]
        lay_v1 $xd 254.5
        shp_to_track $drain $xd 254.5 $T($drain); lappend tx($drain) $xd
        shp_gate $d
        set xg [shp_sx $d 2]
        lay_rect metal1 [shp_gx $d 1] [dict get $d py1] [expr {$xg + 0.19}] [dict get $d py2]
        set yg [expr {[dict get $d py2] - 0.19}]
        lay_v1 $xg $yg
        lay_v2 $xg $yg
        shp_drop $gate $xg $yg $T($gate); lay_v2 $xg $T($gate); lappend tx($gate) $xg
        lay_rect metal1 [expr {([dict get $d rx1] + [dict get $d rx2]) / 2.0 - 0.5}] [dict get $d ry2] \
            [expr {([dict get $d rx1] + [dict get $d rx2]) / 2.0 + 0.5}] 259.7
    }
    # XMB2: diode of PBIAS
    shp_s2ring $XMB2 0
    set xd [shp_sx $XMB2 1]
    lay_v1 $xd 255.3
    shp_gate $XMB2
    lassign [shp_gvia $XMB2 0] x y
    lay_rect metal2 [expr {$xd - 0.19}] $y [expr {$xd + 0.19}] 255.3
    lay_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$xd + 0.19}] [expr {$y + 0.19}]
    shp_drop PBIAS $x $y $T(PBIAS); lay_v2 $x $T(PBIAS); lappend tx(PBIAS) $x

    # ---- SUM: Rf's first strip, R1's last, Cf's top plate, the pair, the
    # last R1 switch, and down the column to the first transmission gate
    set ysum 213.45
    lay_rect metal1 36.8 [expr {$ysum - 0.15}] 44.5 [expr {$ysum + 0.15}]
    set x [shp_rx $rf 1]
    lay_rect metal1 [expr {$x - 0.125}] [expr {$ytop - 0.4}] [expr {$x + 0.125}] [expr {$ysum + 0.15}]
    set x [shp_rx $R1 36]
    lay_rect metal1 [expr {$x - 0.125}] [expr {$ysum - 0.15}] [expr {$x + 0.125}] [expr {[dict get $R1 y1] + 0.4}]
    # metal3 keeps 1.34 um from every MIM but its own bottom plate's
    set xsum 43.9
    foreach x [list 37.0 $xsum] { lay_v1 $x $ysum; lay_v2 $x $ysum }
    shp_drop SUM $xsum $ysum $T(SUM); lay_v2 $xsum $T(SUM); lappend tx(SUM) $xsum
    set y [expr {([dict get $Cf y1] + [dict get $Cf y2]) / 2.0}]
    lay_rect metal4 [expr {$xsum - 0.35}] [expr {$y - 0.4}] [expr {[dict get $Cf tx1] + 0.8}] [expr {$y + 0.4}]
    lay_v3 $xsum $y

    # ---- VSS strap over Rf's upper end, for the dummies
    lay_rect metal2 5.6 214.2 64.8 214.8
    foreach k {0 31} {
        set x [shp_rx $rf $k]
        lay_v1 $x 212.4
        lay_rect metal2 [expr {$x - 0.19}] 212.4 [expr {$x + 0.19}] 214.5
    }

    # ---- R1 switches: P nodes off R1's heads on metal2, down a metal3 jog
    # column each, across to the strips
    set nets {P3 P2 P1 P0}
    set heads {22 30 34 36}
    set yh {236.0 236.6 237.2 237.8}
    set xj {45.1 45.9 46.7 47.5}
    set ys {229.0 230.4 231.8 233.2}
    foreach net $nets k $heads y $yh x $xj y2 $ys {
        set xh [shp_rx $R1 $k]
        lay_v1 $xh $y
        lay_rect metal2 [expr {$xh - 0.19}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        lay_v2 $x $y
        lay_v2 $x $y2
        shp_drop $net $x $y2 $y
        set YS($net) $y2
        set XJ($net) $x
    }
    set YS(SUM) 234.6
    set XJ(SUM) $xsum
    lay_v2 $xsum 234.6
    foreach bit {3 2 1 0} left {P3 P2 P1 P0} right {P2 P1 P0 SUM} {
        set d $S($bit)
        foreach i {0 1} net [list $left $right] {
            set x [shp_sx $d $i]
            shp_sv $x $YS($net)
            lappend sx($net) $x
        }
    }
    foreach net {P3 P2 P1 P0 SUM} {
        set xmax [tcl::mathfunc::max {*}$sx($net)]
        lay_rect metal2 [expr {$XJ($net) - 0.2}] [expr {$YS($net) - 0.15}] [expr {$xmax + 0.19}] [expr {$YS($net) + 0.15}]
    }
    # gates from PKB lines that come in from the column's side
    set xv {71.6 70.8 70.0 69.2}
    foreach bit {0 1 2 3} y {226.2 225.6 225.0 224.4} {
        set d $S($bit)
        set x [shp_gx $d 0]
        set yg [expr {[dict get $d py2] - 0.19}]
        lay_v1 $x $yg
        lay_v2 $x $yg
        lay_v2 $x $y
        shp_drop PKB$bit $x $y $yg
        set xpkb [lindex $xv $bit]
        shp_track $y $x $xpkb
        lay_v2 $xpkb $y
        set PKBTOP($bit) $y
    }

    # ---- C1, Cc, Cf, Rz
    # CSAOUT up the column onto C1's top plate; DIFF from R1's first strip
    # down onto the bottom plate
    lay_rect metal2 28.7 0 29.3 2.6
    lay_v2 29.0 2.3
    shp_drop CSAOUT 29.0 2.3 187.8
    lay_v3 29.0 187.8
    lay_rect metal4 28.7 187.5 29.3 [expr {[dict get $C1 ty1] + 0.6}]
    set x [shp_rx $R1 1]
    lay_v1 $x 217.6
    lay_v2 $x 217.6
    shp_drop DIFF $x 211.8 217.6
    # X: Cc's top plate up on metal4 to its track
    lay_rect metal4 59.7 [expr {[dict get $Cc ty2] - 1.0}] 60.3 [expr {$T(X) + 0.3}]
    lay_v3 60.0 $T(X)
    lay_v2 60.0 $T(X)
    shp_drop X 60.0 $T(X) $T(X)
    lappend tx(X) 60.0
    # CZ: the bottom plate to Rz, Rz's other end to SHOUT
    lay_rect metal3 61.7 [expr {[dict get $Cc y2] - 0.4}] 62.3 217.1
    lay_v1 62.0 216.9
    lay_v2 62.0 216.9
    lay_v1 62.0 223.2
    lay_v2 62.0 223.2
    shp_drop SHOUT 62.0 223.2 $T(SHOUT); lay_v2 62.0 $T(SHOUT); lappend tx(SHOUT) 62.0

    # ---- SHFB: Rf's last strip and Cf's bottom plate to a metal3 line at
    # the column's side, then across the upper end to its port
    set xs [shp_rx $rf 30]
    lay_v1 $xs 211.4
    lay_rect metal2 [expr {$xs - 0.19}] 211.25 72.6 211.55
    lay_v2 72.4 211.4
    set x [dict get $Cf x2]
    set y [expr {[dict get $Cf y1] + 1.1}]
    lay_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.8}] [expr {$y + 0.3}]
    lay_v2 [expr {$x + 0.5}] $y
    lay_rect metal2 [expr {$x + 0.3}] [expr {$y - 0.15}] 72.6 [expr {$y + 0.15}]
    lay_v2 72.4 $y
    shp_drop SHFB 72.4 211.4 263.6
    lay_rect metal3 25.85 263.45 72.55 263.75
    lay_v2 26.0 263.6
    lay_label SHFB metal2 25.7 263.4 26.3 $H 3
    # SHOUT: up from its track to the port
    lay_v2 29.0 $T(SHOUT)
    shp_drop SHOUT 29.0 $T(SHOUT) 262.6
    lappend tx(SHOUT) 29.0
    lay_v2 29.0 262.6
    lay_label SHOUT metal2 28.7 262.4 29.3 $H 2

    # ---- IBSH: up the column's side from the lower end
    lay_rect metal2 59.7 0 60.3 2.6
    lay_v2 60.0 2.3
    lay_rect metal3 59.85 2.15 72.55 2.45
    shp_drop IBSH 72.4 2.3 205.0
    lay_v2 72.4 205.0
    lay_rect metal2 68.2 204.85 72.6 205.15
    lay_v2 68.4 205.0
    shp_drop IBSH 68.4 205.0 $T(IBSH); lay_v2 68.4 $T(IBSH); lappend tx(IBSH) 68.4

    # ---- Tracks of the amplifier; VREF runs on to its port
    lappend tx(VREF) 72.7
    foreach net [array names T] {
        shp_track $T($net) [tcl::mathfunc::min {*}$tx($net)] [tcl::mathfunc::max {*}$tx($net)]
    }
    lay_label VREF metal2 72.4 [expr {$T(VREF) - 0.3}] $xr [expr {$T(VREF) + 0.3}] 4

    # ---- Lower end: Rf's Q nodes, the transmission gates and the PK inverters
    # Rf dummies' lower ends straight down to the VSS line
    foreach k {0 31} {
        set x [shp_rx $rf $k]
        lay_rect metal1 [expr {$x - 0.125}] 1.5 [expr {$x + 0.125}] [expr {$ysh + 0.4}]
    }
    # Q0 to Q2 and SUM on metal2 lines towards the gates at the left
    array set YQ {Q0 32.4 Q1 31.8 Q2 31.2 SUM 30.6}
    foreach net {Q0 Q1} k {2 4} {
        set x [shp_rx $rf $k]
        lay_v1 $x [expr {$ysh + 1.0}]
        lay_rect metal2 [expr {$x - 0.19}] [expr {$YQ($net) - 0.15}] [expr {$x + 0.19}] [expr {$ysh + 1.0}]
        set XQ($net) $x
    }
    set XQ(Q2) [shp_rx $rf 7]
    lay_v1 $XQ(Q2) $YQ(Q2)
    set XQ(SUM) 37.0
    lay_v2 37.0 $YQ(SUM)
    shp_drop SUM 37.0 $YQ(SUM) $ysum
    # Q2 and Q3 to the gate under the long strips on metal1
    set yq3 15.75
    set x7 [shp_rx $rf 7]
    set x16 [shp_rx $rf 16]
    lay_rect metal1 [expr {$x7 - 0.125}] [expr {$yq3 - 0.15}] [expr {$x7 + 0.125}] $ylo
    lay_rect metal1 [expr {$x16 - 0.125}] [expr {$yq3 - 0.15}] [expr {$x16 + 0.125}] $ylo
    # gates: A is the left node, B the right
    set gates {{SUM Q0} {Q0 Q1} {Q1 Q2} {Q2 Q3}}
    array set PKY {PKD3 23.0 PKD2 23.6 PKD1 24.2 PKD0 24.8 PKB3 25.4 PKB2 26.0 PKB1 26.6 PKB0 27.2}
    set ya 5.55
    set yb 6.6
    for {set bit 0} {$bit < 4} {incr bit} {
        set dn $TN($bit)
        set dp $TP($bit)
        lassign [lindex $gates $bit] na nb
        set xa [expr {[dict get $dn bx1] - 0.3}]
        set xb [expr {[dict get $dp bx2] + 0.3}]
        shp_sv [shp_sx $dn 0] $ya
        shp_sv [shp_sx $dp 0] $ya
        shp_sv [shp_sx $dn 1] $yb
        shp_sv [shp_sx $dp 1] $yb
        lay_rect metal2 [expr {$xa - 0.2}] [expr {$ya - 0.15}] [expr {[shp_sx $dp 0] + 0.19}] [expr {$ya + 0.15}]
        lay_rect metal2 [expr {[shp_sx $dn 1] - 0.19}] [expr {$yb - 0.15}] [expr {$xb + 0.2}] [expr {$yb + 0.15}]
        lay_v2 $xa $ya
        lay_v2 $xb $yb
        if {$bit < 3} {
            foreach net [list $na $nb] x [list $xa $xb] y [list $ya $yb] {
                lay_v2 $x $YQ($net)
                shp_drop $net $x $y $YQ($net)
                lappend qx($net) $x
            }
        } else {
            foreach net [list $na $nb] x [list $xa $xb] y [list $ya $yb] {
                lay_v1 $x $yq3
                lay_v2 $x $yq3
                shp_drop $net $x $y $yq3
            }
            lay_rect metal1 [expr {$x7 - 0.125}] [expr {$yq3 - 0.15}] [expr {$xa + 0.19}] [expr {$yq3 + 0.15}]
            lay_rect metal1 [expr {$xb - 0.19}] [expr {$yq3 - 0.15}] [expr {$x16 + 0.125}] [expr {$yq3 + 0.15}]
        }
        # rings: the NMOS's to VSS below, the PMOS's to VDDF
        set x [expr {[dict get $dn rx1] + 0.4}]
        lay_rect metal1 [expr {$x - 0.2}] 1.5 [expr {$x + 0.2}] [expr {[dict get $dn ry1] + 0.15}]
        set x [expr {[dict get $dp rx1] + 0.5}]
        lay_v1 $x [expr {[dict get $dp ry1] + 0.1}]
        lay_rect metal2 [expr {$x - 0.19}] $yF [expr {$x + 0.19}] [expr {[dict get $dp ry1] + 0.1}]
        # gates
        foreach d [list $dn $dp] net [list PKB$bit PKD$bit] {
            lassign [shp_gvia $d 0] x y
            lay_v2 $x $PKY($net)
            shp_drop $net $x $y $PKY($net)
            lappend pkx($net) $x
        }
    }
    foreach net {Q0 Q1 Q2 SUM} {
        set xs [concat $qx($net) $XQ($net)]
        lay_rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$YQ($net) - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$YQ($net) + 0.15}]
    }
    # PK inverters: finger 0 drives PKB from PK, finger 1 PKD from PKB
    set ypk {11.0 12.6 14.2 15.8}
    for {set bit 0} {$bit < 4} {incr bit} {
        set dn $IN($bit)
        set dp $IP($bit)
        foreach i {0 2} {
            set x [shp_sx $dn $i]
            lay_rect metal1 [expr {$x - 0.115}] [dict get $dn sy2] [expr {$x + 0.115}] [dict get $dp sy1]
        }
        # sources: NMOS to its ring's right side, PMOS to its ring's left
        set x [shp_sx $dn 1]
        lay_v1 $x [expr {([dict get $dn sy1] + [dict get $dn sy2]) / 2.0}]
        set xr2 [expr {[dict get $dn rx2] - 0.085}]
        lay_v1 $xr2 [expr {([dict get $dn sy1] + [dict get $dn sy2]) / 2.0}]
        lay_rect metal2 $x [expr {([dict get $dn sy1] + [dict get $dn sy2]) / 2.0 - 0.19}] $xr2 \
            [expr {([dict get $dn sy1] + [dict get $dn sy2]) / 2.0 + 0.19}]
        lay_rect metal1 [expr {$xr2 - 0.1}] 1.5 [expr {$xr2 + 0.1}] [expr {[dict get $dn ry1] + 0.3}]
        set x [shp_sx $dp 1]
        set y [expr {([dict get $dp sy1] + [dict get $dp sy2]) / 2.0}]
        lay_v1 $x $y
        set xl [expr {[dict get $dp rx1] + 0.085}]
        lay_v1 $xl $y
        lay_rect metal2 $xl [expr {$y - 0.19}] $x [expr {$y + 0.19}]
        lay_rect metal2 [expr {$xl - 0.19}] $yF [expr {$xl + 0.19}] $y
        # gates: PK on finger 0, PKB on finger 1
        foreach i {0 1} {
            lassign [shp_gvia $dn $i] x ylow
            lassign [shp_gvia $dp $i] x yhigh
            set G($i) [list $x $ylow $yhigh]
        }
        lassign $G(0) x ylow yhigh
        set y [lindex $ypk $bit]
        shp_drop PK$bit $x $ylow $y
        lay_v2 $x $y
        lay_label PK$bit metal2 [expr {$x - 0.2}] [expr {$y - 0.3}] $xr [expr {$y + 0.3}] [expr {9 - $bit}]
        lassign $G(1) x ylow yhigh
        shp_drop PKB$bit $x $ylow $PKY(PKB$bit)
        lay_v2 $x $PKY(PKB$bit)
        lappend pkx(PKB$bit) $x
        # PKB (strip 0) to finger 1's drop, PKD (strip 2) out to its own
        set yl 6.5
        set x0 [shp_sx $dn 0]
        lay_v1 $x0 $yl
        lay_rect metal2 [expr {$x0 - 0.19}] [expr {$yl - 0.15}] [expr {$x + 0.19}] [expr {$yl + 0.15}]
        lay_v2 $x $yl
        set yl 7.5
        set x2 [shp_sx $dn 2]
        set xd [expr {$x2 + 0.6}]
        lay_v1 $x2 $yl
        lay_rect metal2 [expr {$x2 - 0.19}] [expr {$yl - 0.15}] [expr {$xd + 0.2}] [expr {$yl + 0.15}]
        lay_v2 $xd $yl
        lay_v2 $xd $PKY(PKD$bit)
        shp_drop PKD$bit $xd $yl $PKY(PKD$bit)
        lappend pkx(PKD$bit) $xd
        # PKB up the column's side to the R1 switch
        set xpkb [lindex $xv $bit]
        lappend pkx(PKB$bit) $xpkb
        lay_v2 $xpkb $PKY(PKB$bit)
        shp_drop PKB$bit $xpkb $PKY(PKB$bit) $PKBTOP($bit)
    }
    # the PMOS wells of bits 0 to 2 as one well
    lay_rect nwell [dict get $IP(0) bx1] [dict get $IP(0) by1] [dict get $IP(2) bx2] [dict get $IP(0) by2]
    foreach net [array names pkx] {
        set xs $pkx($net)
        shp_track $PKY($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # ---- XFC: strips to the ring, ring to the VSS rail, gates to VDDF
    lay_rect metal2 11.45 $yF 11.75 [expr {[dict get $FC(3) py2] + 0.2}]
    for {set j 0} {$j < 4} {incr j} {
        set d $FC($j)
        shp_s2ring $d 2
        shp_gate $d
        lay_rect metal1 5.6 [expr {[dict get $d ry1] - 0.03}] [expr {[dict get $d rx1] + 0.5}] [expr {[dict get $d ry1] + 0.2}]
        set x [expr {[shp_gx $d 0] - 3.0}]
        set y [shp_gy $d]
        lay_rect metal1 $x [dict get $d py1] [shp_gx $d 0] [dict get $d py2]
        lay_rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        lay_v1 $x $y
        lay_rect metal2 11.45 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    }

    # ---- Fill kept off the matched groups: the pair and mirror, R1, Rf
    lay_rect fillblock 29.5 $yN 55.6 [dict get $M(XM1b) by2]
    lay_rect fillblock 12.5 [dict get $R1 y1] 43.8 [dict get $R1 y2]
    lay_rect fillblock [expr {[shp_rx $rf 0] - 0.3}] $ylo [expr {[shp_rx $rf 31] + 0.3}] $ytop

    # ---- Ports on the rails
    lay_label VDD metal2 0.0 [expr {$H / 2.0 - 1.0}] 2.0 [expr {$H / 2.0 + 1.0}] 10
    lay_label VSS metal2 2.6 [expr {$H / 2.0 - 1.0}] 5.6 [expr {$H / 2.0 + 1.0}] 11
    lay_label VDD metal2 98.0 [expr {$H / 2.0 - 1.0}] 100.0 [expr {$H / 2.0 + 1.0}] 10
    lay_label VSS metal2 94.4 [expr {$H / 2.0 - 1.0}] 97.4 [expr {$H / 2.0 + 1.0}] 11
    lay_label CSAOUT metal2 28.7 0 29.3 0.6 1
    lay_label IBSH metal2 59.7 0 60.3 0.6 5

    select clear
}

snap internal
draw_shaper
file mkdir $out
cd $out
lay_save_tree shaper
quit -noprompt
