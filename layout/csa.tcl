#-------------------------------------------------------------------------------
# csa.tcl  Layout of the charge amplifier csa (cells/csa.spice)
#-------------------------------------------------------------------------------
# Units are um, with (0,0) at the cell's lower-left corner. draw_csa leaves
# csa and its subcells in memory; the caller saves them.

# ---- Drawing helpers ----------------------------------------------------------

proc csa_r {v} { return [expr {round($v * 200.0) / 200.0}] }

proc csa_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [csa_r $x1]um [csa_r $y1]um [csa_r $x2]um [csa_r $y2]um
    paint $layer
}

# square via with its two metals, centred at (x, y)
proc csa_via {cut lo hi half mhalf x y} {
    csa_rect $lo [expr {$x - $mhalf}] [expr {$y - $mhalf}] [expr {$x + $mhalf}] [expr {$y + $mhalf}]
    csa_rect $hi [expr {$x - $mhalf}] [expr {$y - $mhalf}] [expr {$x + $mhalf}] [expr {$y + $mhalf}]
    csa_rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc csa_v1 {x y} { csa_via via1 metal1 metal2 0.13 0.19 $x $y }
proc csa_v2 {x y} { csa_via via2 metal2 metal3 0.14 0.22 $x $y }
proc csa_v3 {x y} { csa_via via3 metal3 metal4 0.16 0.25 $x $y }
proc csa_v12 {x y} { csa_v1 $x $y; csa_v2 $x $y }

# vertical metal3 from y1 to y2 at x, recorded so that crossings show
proc csa_m3v {net x y1 y2} {
    global csa_m3
    foreach v $csa_m3 {
        lassign $v n vx a b
        if {$n ne $net && abs($vx - $x) < 0.8 && !($y2 < $a - 0.6 || $y1 > $b + 0.6)} {
            puts stderr "csa: metal3 $net at $x meets $n at $vx"
        }
    }
    lappend csa_m3 [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    csa_rect metal3 [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2
}

# ---- Devices ------------------------------------------------------------------

# MOS with its ring's centre line lower-left at (x, y); pad t or b puts the
# gate contacts on the top or the bottom only, the other side stays free for
# strips to the ring. Returns the geometry the wiring needs.
proc csa_mos {name dev W L nf x y pad args} {
    box [csa_r $x]um [csa_r $y]um [csa_r $x]um [csa_r $y]um
    if {$pad eq "t"} { set tc 1; set bc 0 } else { set tc 0; set bc 1 }
    magic::gencell sky130::$dev $name w $W l $L nf $nf m 1 topc $tc botc $bc {*}$args
    select cell $name
    lassign [box values] a b c d
    select clear
    set rx1 [expr {$a / 200.0 + 0.265}]; set ry1 [expr {$b / 200.0 + 0.265}]
    set rx2 [expr {$c / 200.0 - 0.265}]; set ry2 [expr {$d / 200.0 - 0.265}]
    if {[string match *pfet* $dev]} { set g1 0.205; set g2 0.435 } else { set g1 0.16; set g2 0.39 }
    if {$pad eq "t"} {
        set cy [expr {$ry1 + 0.475 + $W / 2.0}]
        set py1 [expr {$cy + $W / 2.0 + $g1}]; set py2 [expr {$cy + $W / 2.0 + $g2}]
    } else {
        set cy [expr {$ry2 - 0.475 - $W / 2.0}]
        set py1 [expr {$cy - $W / 2.0 - $g2}]; set py2 [expr {$cy - $W / 2.0 - $g1}]
    }
    return [dict create W $W L $L nf $nf p [expr {$L + 0.29}] \
        cx [expr {($rx1 + $rx2) / 2.0}] cy $cy rx1 $rx1 ry1 $ry1 rx2 $rx2 ry2 $ry2 \
        pad $pad py1 $py1 py2 $py2]
}

proc csa_sx {d i} {
    return [expr {[dict get $d cx] + ($i - [dict get $d nf] / 2.0) * [dict get $d p]}]
}

# gate line: metal1 over the pads of every finger, stretched to x1..x2
proc csa_gate {d {x1 ""} {x2 ""}} {
    set half [expr {[dict get $d L] / 2.0 - 0.04}]
    set nf [dict get $d nf]; set p [dict get $d p]
    set a [expr {[csa_sx $d 0] + $p / 2.0 - $half}]
    set b [expr {[csa_sx $d $nf] - $p / 2.0 + $half}]
    if {$x1 ne "" && $x1 < $a} { set a $x1 }
    if {$x2 ne "" && $x2 > $b} { set b $x2 }
    csa_rect metal1 $a [dict get $d py1] $b [dict get $d py2]
}
proc csa_gy {d} { return [expr {([dict get $d py1] + [dict get $d py2]) / 2.0}] }

# strips of one parity (0 even, 1 odd, 2 all) to the ring side without pads
proc csa_s2ring {d parity} {
    set W [dict get $d W]; set cy [dict get $d cy]
    for {set i 0} {$i <= [dict get $d nf]} {incr i} {
        if {$parity != 2 && $i % 2 != $parity} continue
        set x [csa_sx $d $i]
        if {[dict get $d pad] eq "t"} {
            csa_rect metal1 [expr {$x - 0.115}] [dict get $d ry1] [expr {$x + 0.115}] [expr {$cy - $W / 2.0 + 0.1}]
        } else {
            csa_rect metal1 [expr {$x - 0.115}] [expr {$cy + $W / 2.0 - 0.1}] [expr {$x + 0.115}] [dict get $d ry2]
        }
    }
}

# metal2 bar at height y over the strips of one parity, via1 on each
proc csa_bar {d parity y {x1 ""} {x2 ""}} {
    set xs {}
    for {set i 0} {$i <= [dict get $d nf]} {incr i} {
        if {$i % 2 != $parity} continue
        set x [csa_sx $d $i]; lappend xs $x
        csa_v1 $x $y
    }
    set a [expr {[lindex $xs 0] - 0.19}]; set b [expr {[lindex $xs end] + 0.19}]
    if {$x1 ne "" && $x1 < $a} { set a $x1 }
    if {$x2 ne "" && $x2 > $b} { set b $x2 }
    csa_rect metal2 $a [expr {$y - 0.3}] $b [expr {$y + 0.3}]
}

# ring side (bottom or top) tied down to a metal2 track centred at ty
proc csa_tie {d side ty xs} {
    set ry [dict get $d [expr {$side eq "b" ? "ry1" : "ry2"}]]
    foreach x $xs {
        csa_rect metal1 [expr {$x - 0.19}] $ry [expr {$x + 0.19}] $ty
        csa_v1 $x $ty
    }
}

# res_high_po 0p69 strips without ring, lower-left at (x, y): the substrate
# terminal is VSS through the rings of the fets around
proc csa_res {name nx x y} {
    box [csa_r $x]um [csa_r $y]um [csa_r $x]um [csa_r $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name w 0.69 l 32.1 nx $nx m 1 guard 0
    select cell $name
    lassign [box values] a b c d
    select clear
    return [dict create nx $nx cx [expr {($a + $c) / 400.0}] cy [expr {($b + $d) / 400.0}] \
        x1 [expr {$a / 200.0}] y1 [expr {$b / 200.0}] x2 [expr {$c / 200.0}] y2 [expr {$d / 200.0}]]
}
proc csa_rx {r k} {
    return [expr {[dict get $r cx] + ($k - ([dict get $r nx] - 1) / 2.0) * 1.17}]
}
# metal1 across the end contacts of every strip (end t or b), from xa to xb
proc csa_rend {r end {xa ""} {xb ""}} {
    set a [expr {[csa_rx $r 0] - 0.295}]
    set b [expr {[csa_rx $r [expr {[dict get $r nx] - 1}]] + 0.295}]
    if {$xa ne "" && $xa < $a} { set a $xa }
    if {$xb ne "" && $xb > $b} { set b $xb }
    set cy [dict get $r cy]
    if {$end eq "t"} {
        csa_rect metal1 $a [expr {$cy + 16.6}] $b [expr {$cy + 18.2}]
        return [expr {$cy + 17.4}]
    }
    csa_rect metal1 $a [expr {$cy - 18.2}] $b [expr {$cy - 16.6}]
    return [expr {$cy - 17.4}]
}

proc csa_port {name idx layer x1 y1 x2 y2} {
    global csa_ports
    box [csa_r $x1]um [csa_r $y1]um [csa_r $x2]um [csa_r $y2]um
    label $name c $layer
    port make $idx
    lappend csa_ports [list $name $layer [csa_r $x1] [csa_r [expr {($y1 + $y2) / 2.0}]]]
}

# ---- The cell -----------------------------------------------------------------

proc draw_csa {} {
    global csa_m3 csa_ports
    set csa_m3 {}; set csa_ports {}
    load csa
    set snap0 [snap]
    snap internal
    # start empty, also where a csa.mag was found on the path
    box -10um -10um 400um 400um
    select area
    delete
    select clear
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set n    sky130_fd_pr__nfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set p    sky130_fd_pr__pfet_01v8
    set x0 3.5

    # ---- Row A: W=20 nfets, sources and rings straight onto the VSS rail
    set yA 5.0
    # input: one device of 30 fingers at the left edge, so that IN is short
    set XIN [csa_mos XIN $nlvt 20 0.5 30 $x0 $yA t viagb 100]
    # its cascode right beside it: DIN is one bar across both
    set XIC [csa_mos XIC $n 20 0.5 5 [expr {[dict get $XIN rx2] + 1.6}] $yA t viagb 100]
    # decoupling caps 10 um and more away from the signal devices
    set XCNF [csa_mos XCNF $n 20 20 2 [expr {[dict get $XIC rx2] + 10}] $yA t viagb 100]
    set XCB [csa_mos XCB $nlvt 20 20 2 [expr {[dict get $XCNF rx2] + 1.6}] $yA t viagb 100]
    set XCNC [csa_mos XCNC $n 20 6 2 [expr {[dict get $XCB rx2] + 1.6}] $yA t viagb 100]

    # ---- Row B: mirror row on a VSS track
    set yB 29.0
    set tVSSB [expr {$yB - 0.75}]
    # IBCSA's diode at the left edge, its port beside it
    set XNB [csa_mos XNB $n 4 2 10 $x0 $yB t viagb 100]
    set XNC [csa_mos XNC $n 1 2 1 [expr {[dict get $XNB rx2] + 1.6}] $yB t viagb 100]
    # load cascode between NCASC's diode and the load
    set XNK [csa_mos XNK $n 8 1 1 [expr {[dict get $XNC rx2] + 1.6}] $yB t viagb 100]
    # the load and the bias branches: same 4/2 unit, same orientation
    set XNL [csa_mos XNL $n 4 2 30 [expr {[dict get $XNK rx2] + 1.6}] $yB t viagb 100]
    set XBP [csa_mos XBP $n 4 2 10 [expr {[dict get $XNL rx2] + 1.6}] $yB t viagb 100]
    set XBC [csa_mos XBC $n 4 2 10 [expr {[dict get $XBP rx2] + 1.6}] $yB t viagb 100]

    # ---- Bias tracks between rows B and C
    set t0 [expr {[dict get $XNK ry2] + 1.75}]
    set i 0
    foreach net {VSS NBF NCF NCASC IBCSA PBIAS PCASC PBF VDD} {
        set T($net) [expr {$t0 + $i}]; incr i
    }

    # ---- Row C: W=16 pfets on the VDD track, gates at the bottom
    set yC [expr {$T(VDD) + 0.95}]
    set XPK [csa_mos XPK $plvt 16 0.5 3 $x0 $yC b viagb 100]
    # fold source: one device of 33 fingers under its 33 strips
    set XPF [csa_mos XPF $plvt 16 1 33 [expr {[dict get $XPK rx2] + 2.0}] $yC b viagb 100]
    set XNCS [csa_mos XNCS $plvt 16 1 1 [expr {[dict get $XPF rx2] + 2.0}] $yC b viagb 100]
    set XPB [csa_mos XPB $plvt 16 1 1 [expr {[dict get $XNCS rx2] + 2.0}] $yC b viagb 100]
    set XPC [csa_mos XPC $plvt 1 1 1 [expr {[dict get $XPB rx2] + 2.0}] $yC t viagb 100]

    # ---- Row D: resistor strips right above their pfets' sources
    set yD [expr {[dict get $XPF ry2] + 2.6}]
    # fold source degeneration: 33 strips in one regular array over XPF
    set XRPF [csa_res XRPF 33 [expr {[dict get $XPF cx] - 0.345 - 16 * 1.17}] $yD]
    set XRNC [csa_res XRNC 1 [expr {[csa_sx $XNCS 0] - 0.345}] $yD]
    set XRPD [csa_res XRPD 1 [expr {[csa_sx $XPB 0] - 0.345}] $yD]
    set H [expr {[dict get $XRPF y2] + 4.5}]

    # ---- Right of rows C and D: filter pfets, then the pfet caps
    set xK [expr {max([dict get $XPC rx2], [dict get $XRPD x2]) + 3.0}]
    # filter pfets: IBCSA's and NCASC's each in a well of its own, on its line
    set XRB [csa_mos XRB $plvt 0.42 20 2 $xK $yC b viagl 100]
    set XRC [csa_mos XRC $plvt 0.42 20 3 [expr {[dict get $XRB rx2] + 2.5}] $yC b viagr 100]
    set yT2 [expr {[dict get $XRC ry2] + 2.5}]
    set XRP [csa_mos XRP $plvt 0.42 20 3 [expr {$xK + 3.0}] $yT2 b viagt 100]
    # pfet caps, two levels under the VDD rail
    set hc [expr {20 + 0.475 + 0.835 + 0.53}]
    set yL1 [expr {$H - 3.0 - 1.0 - $hc}]
    set yL2 [expr {$yL1 - 2.0 - $hc}]
    set XCPa [csa_mos XCPa $plvt 20 20 3 $xK $yL1 b viagt 100 viagb 100]
    set XCPb [csa_mos XCPb $plvt 20 20 3 [expr {[dict get $XCPa rx2] + 2.0}] $yL1 b viagt 100 viagb 100]
    set XCPc [csa_mos XCPc $plvt 20 20 3 $xK $yL2 b viagt 100 viagb 100]
    set XCC [csa_mos XCC $p 20 10 2 [expr {[dict get $XCPc rx2] + 2.0}] $yL2 b viagt 100 viagb 100]
    set Wc [expr {[dict get $XCPb rx2] + 3.0}]

    # ---- Rails and edge straps
    csa_rect metal1 0 0 $Wc 3.0
    csa_rect metal2 0 0 $Wc 3.0
    csa_rect metal1 0 [expr {$H - 3.0}] $Wc $H
    csa_rect metal2 0 [expr {$H - 3.0}] $Wc $H
    # the rails' two metals joined along their length
    for {set x 2.0} {$x < $Wc - 1.5} {set x [expr {$x + 2.0}]} {
        foreach y [list 0.75 2.25 [expr {$H - 2.25}] [expr {$H - 0.75}]] { csa_v1 $x $y }
    }
    # VSS track under row B, VDD and bias tracks over it
    csa_rect metal2 0.6 [expr {$tVSSB - 0.3}] [expr {$Wc - 0.6}] [expr {$tVSSB + 0.3}]
    foreach net {VSS NBF NCF NCASC IBCSA PBIAS PCASC PBF} {
        csa_rect metal2 2.0 [expr {$T($net) - 0.25}] [expr {$Wc - 2.0}] [expr {$T($net) + 0.25}]
    }
    csa_rect metal2 0.6 [expr {$T(VDD) - 0.25}] [expr {$Wc - 0.6}] [expr {$T(VDD) + 0.25}]
    foreach x [list 1.1 [expr {$Wc - 1.1}]] {
        csa_rect metal1 [expr {$x - 0.5}] 3.0 [expr {$x + 0.5}] [expr {$tVSSB + 0.19}]
        csa_v1 $x $tVSSB
        csa_rect metal1 [expr {$x - 0.5}] [expr {$T(VDD) - 0.19}] [expr {$x + 0.5}] [expr {$H - 3.0}]
        csa_v1 $x $T(VDD)
    }
    # VSS bias track to the VSS track under row B, at both ends
    foreach x [list 2.4 [expr {$Wc - 2.4}]] {
        csa_rect metal3 [expr {$x - 0.22}] $tVSSB [expr {$x + 0.22}] $T(VSS)
        csa_v2 $x $tVSSB; csa_v2 $x $T(VSS)
    }

    # ---- Row A wiring
    foreach d [list $XIN $XCNF $XCB $XCNC $XIC] {
        csa_rect metal1 [dict get $d rx1] 3.0 [dict get $d rx2] [dict get $d ry1]
    }
    csa_s2ring $XIN 0
    foreach d [list $XCNF $XCB $XCNC] { csa_s2ring $d 2 }
    # DIN: one bar over XIN's drains and XIC's sources
    set yDIN [expr {[dict get $XIN cy] + 2.0}]
    csa_bar $XIN 1 $yDIN "" [csa_sx $XIC 0]
    csa_bar $XIC 0 $yDIN
    # IN: gate line out over the ring's left side to a metal2 stub at the edge
    set xin [expr {[dict get $XIN rx1] - 1.0}]
    csa_gate $XIN $xin
    csa_v1 $xin [csa_gy $XIN]
    csa_rect metal2 0 [expr {[csa_gy $XIN] - 0.25}] $xin [expr {[csa_gy $XIN] + 0.25}]
    csa_port IN 1 metal2 0 [expr {[csa_gy $XIN] - 0.25}] 0.5 [expr {[csa_gy $XIN] + 0.25}]
    # FOLD: XIC's drains, up in metal3 to row C's fold bar
    set yFA [expr {[dict get $XIC cy] - 4.0}]
    csa_bar $XIC 1 $yFA
    set xF [csa_sx $XIC 1]
    csa_v2 $xF $yFA
    # NCF: XIC's and XCNF's gates on one metal1 line, up from the gap
    csa_gate $XIC "" [dict get $XCNF rx1]
    csa_gate $XCNF [dict get $XIC rx2]
    set xNCF [expr {[dict get $XIC rx2] + 3.0}]
    csa_v12 $xNCF [csa_gy $XIC]
    csa_m3v NCF $xNCF [csa_gy $XIC] $T(NCF); csa_v2 $xNCF $T(NCF)
    # XCB (NBF) and XCNC (NCASC): gates out to the right, up in metal3
    set x [expr {[dict get $XCB rx2] + 0.8}]
    csa_gate $XCB "" $x; csa_v12 $x [csa_gy $XCB]
    csa_m3v NBF $x [csa_gy $XCB] $T(NBF); csa_v2 $x $T(NBF)
    set x [expr {[dict get $XCNC rx2] + 0.8}]
    csa_gate $XCNC "" $x; csa_v12 $x [csa_gy $XCNC]
    csa_m3v NCASC $x [csa_gy $XCNC] $T(NCASC); csa_v2 $x $T(NCASC)

    # ---- Row B wiring: rings and sources onto the VSS track
    foreach d [list $XNB $XNC $XNK $XNL $XBP $XBC] {
        set xs {}
        for {set x [expr {[dict get $d rx1] + 0.6}]} {$x < [dict get $d rx2] - 0.3} {set x [expr {$x + 4.58}]} { lappend xs $x }
        csa_tie $d b $tVSSB $xs
    }
    foreach d [list $XNB $XNL $XBP $XBC] { csa_s2ring $d 0 }
    csa_s2ring $XNC 0
    # XNB: diode of IBCSA; drains and gate meet left of it, stub to the edge
    set xib [expr {[dict get $XNB rx1] - 1.0}]
    set yib [expr {[dict get $XNB cy]}]
    csa_bar $XNB 1 $yib $xib
    csa_gate $XNB $xib
    csa_v1 $xib [csa_gy $XNB]
    csa_rect metal2 [expr {$xib - 0.19}] $yib [expr {$xib + 0.19}] [csa_gy $XNB]
    csa_rect metal2 0 [expr {[csa_gy $XNB] - 0.25}] $xib [expr {[csa_gy $XNB] + 0.25}]
    csa_port IBCSA 3 metal2 0 [expr {[csa_gy $XNB] - 0.25}] 0.5 [expr {[csa_gy $XNB] + 0.25}]
    set x [csa_sx $XNB 5]
    csa_v2 $x $yib; csa_m3v IBCSA $x $yib $T(IBCSA); csa_v2 $x $T(IBCSA)
    # XNC (diode) and XNK's gate: NCASC joined in the gap between them
    set xg [expr {[dict get $XNC rx2] + 0.8}]
    csa_gate $XNC "" $xg; csa_v1 $xg [csa_gy $XNC]
    csa_gate $XNK $xg; csa_v1 $xg [csa_gy $XNK]
    csa_rect metal2 [expr {$xg - 0.19}] [csa_gy $XNC] [expr {$xg + 0.19}] [csa_gy $XNK]
    set yd [dict get $XNC cy]
    csa_v1 [csa_sx $XNC 1] $yd
    csa_rect metal2 [csa_sx $XNC 1] [expr {$yd - 0.19}] $xg [expr {$yd + 0.19}]
    csa_rect metal2 [expr {$xg - 0.19}] $yd [expr {$xg + 0.19}] [csa_gy $XNC]
    csa_v2 $xg [csa_gy $XNK]
    csa_m3v NCASC $xg [csa_gy $XNK] $T(NCASC); csa_v2 $xg $T(NCASC)
    # NSRC: XNK's source and XNL's drains on one bar
    set yN [expr {$yB + 1.6}]
    csa_v1 [csa_sx $XNK 0] $yN
    csa_bar $XNL 1 $yN [csa_sx $XNK 0]
    # CSAOUT: XNK's drain, up in metal3 to the metal4 line of the output
    set yO [expr {[dict get $XNK cy] + 2.5}]
    set xO [csa_sx $XNK 1]
    csa_v1 $xO $yO; csa_v2 $xO $yO
    # NBF: one gate line over XNL, XBP and XBC
    csa_gate $XNL "" [dict get $XBC rx1]
    csa_gate $XBC [dict get $XNL rx2]
    set x [expr {[dict get $XNL rx2] + 0.8}]
    csa_v12 $x [csa_gy $XNL]
    csa_m3v NBF $x [csa_gy $XNL] $T(NBF); csa_v2 $x $T(NBF)
    # XBP's drains to PBIAS, XBC's to PCASC
    set yb [expr {$yB + 2.9}]
    csa_bar $XBP 1 $yb
    set x [csa_sx $XBP 5]
    csa_v2 $x $yb; csa_m3v PBIAS $x $yb $T(PBIAS); csa_v2 $x $T(PBIAS)
    csa_bar $XBC 1 $yb
    set x [csa_sx $XBC 5]
    csa_v2 $x $yb; csa_m3v PCASC $x $yb $T(PCASC); csa_v2 $x $T(PCASC)

    # ---- Row C wiring: rings onto the VDD track
    foreach d [list $XPK $XPF $XNCS $XPB $XPC] {
        set xs {}
        for {set x [expr {[dict get $d rx1] + 0.6}]} {$x < [dict get $d rx2] - 0.3} {set x [expr {$x + 4.58}]} { lappend xs $x }
        csa_tie $d b $T(VDD) $xs
    }
    # FOLD: XPK's sources and XPF's drains on one bar; XIC comes up to it
    set yF [expr {[dict get $XPF cy] - 4.0}]
    csa_bar $XPK 0 $yF "" [csa_sx $XPF 1]
    csa_bar $XPF 1 $yF
    csa_m3v FOLD $xF $yFA $yF; csa_v2 $xF $yF
    # CSAOUT: XPK's drains out to the left edge; the output comes up to
    # them left of XPF, on a metal4 line over row B, clear of FOLD
    set yOC [expr {[dict get $XPK cy] + 4.0}]
    csa_bar $XPK 1 $yOC 0
    csa_port CSAOUT 2 metal2 0 [expr {$yOC - 0.3}] 0.5 [expr {$yOC + 0.3}]
    set ym [expr {[dict get $XNK cy] + 4.0}]
    set xO2 [csa_sx $XPK 1]
    csa_m3v CSAOUT $xO $yO $ym; csa_v3 $xO $ym
    csa_m3v CSAOUT $xO2 $ym $yOC; csa_v3 $xO2 $ym; csa_v2 $xO2 $yOC
    # XPK's gate: PCASC, left of it
    set x [expr {[dict get $XPK rx1] - 1.0}]
    csa_gate $XPK $x; csa_v12 $x [csa_gy $XPK]
    csa_m3v PCASC $x [csa_gy $XPK] $T(PCASC); csa_v2 $x $T(PCASC)
    # PBF: XPF's and XNCS's gates on one line, down from the gap
    csa_gate $XPF "" [dict get $XNCS rx1]
    csa_gate $XNCS [dict get $XPF rx2]
    set x [expr {[dict get $XPF rx2] + 1.0}]
    csa_v12 $x [csa_gy $XPF]
    csa_m3v PBF $x [csa_gy $XPF] $T(PBF); csa_v2 $x $T(PBF)
    # XNCS's drain: NCASC
    set x [csa_sx $XNCS 1]; set y [dict get $XNCS cy]
    csa_v12 $x $y; csa_m3v NCASC $x $y $T(NCASC); csa_v2 $x $T(NCASC)
    # XPB: diode of PBIAS
    set x [csa_sx $XPB 1]; set y [dict get $XPB cy]
    csa_v12 $x $y; csa_m3v PBIAS $x $y $T(PBIAS); csa_v2 $x $T(PBIAS)
    set x [expr {[dict get $XPB rx2] + 1.0}]
    csa_gate $XPB "" $x; csa_v12 $x [csa_gy $XPB]
    csa_m3v PBIAS $x [csa_gy $XPB] $T(PBIAS); csa_v2 $x $T(PBIAS)
    # XPC: diode of PCASC, source to its ring
    csa_s2ring $XPC 0
    set x [csa_sx $XPC 1]; set y [dict get $XPC cy]
    csa_v12 $x $y; csa_m3v PCASC $x $y $T(PCASC); csa_v2 $x $T(PCASC)
    set x [expr {[dict get $XPC rx2] + 1.0}]
    csa_gate $XPC "" $x; csa_v12 $x [csa_gy $XPC]
    csa_m3v PCASC $x [csa_gy $XPC] $T(PCASC); csa_v2 $x $T(PCASC)

    # ---- Row D wiring: sources up to the strips, strips up to the VDD rail
    set yb [csa_rend $XRPF b [expr {[csa_sx $XPF 0] - 0.115}] [expr {[csa_sx $XPF 33] + 0.115}]]
    for {set i 0} {$i <= 33} {incr i 2} {
        set x [csa_sx $XPF $i]
        csa_rect metal1 [expr {$x - 0.115}] [expr {[dict get $XPF cy] + 7.9}] [expr {$x + 0.115}] $yb
    }
    foreach {r d} [list $XRNC $XNCS $XRPD $XPB] {
        set yb [csa_rend $r b]
        set x [csa_sx $d 0]
        csa_rect metal1 [expr {$x - 0.115}] [expr {[dict get $d cy] + 7.9}] [expr {$x + 0.115}] $yb
    }
    foreach r [list $XRPF $XRNC $XRPD] {
        set yt [csa_rend $r t]
        csa_rect metal1 [expr {[csa_rx $r 0] - 0.295}] $yt \
            [expr {[csa_rx $r [expr {[dict get $r nx] - 1}]] + 0.295}] [expr {$H - 3.0}]
    }

    # ---- Filter pfets: ends down to the tracks, gates to VSS
    # XRB: IBCSA - rb1 - NBF, well tied to its left (IBCSA) end
    # XRC: NCF - rc2 - rc1 - NCASC, well tied to its right (NCASC) end; the
    # gate line comes in over the ring's left side, which has no metal1
    csa_rect metal1 [dict get $XRB rx1] [expr {[dict get $XRB cy] - 0.1}] [csa_sx $XRB 0] [expr {[dict get $XRB cy] + 0.1}]
    csa_rect metal1 [csa_sx $XRC 3] [expr {[dict get $XRC cy] - 0.1}] [dict get $XRC rx2] [expr {[dict get $XRC cy] + 0.1}]
    foreach {d na nb} [list $XRB IBCSA NBF $XRC NCF NCASC] {
        set y [dict get $d cy]
        set nf [dict get $d nf]
        foreach i [list 0 $nf] net [list $na $nb] {
            set x [expr {[csa_sx $d $i] + ($i == 0 ? 0.2 : -0.2)}]
            csa_rect metal1 [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]
            csa_v12 $x $y; csa_m3v $net $x $y $T($net); csa_v2 $x $T($net)
        }
    }
    set xg [expr {[dict get $XRB rx2] + 1.25}]
    csa_gate $XRB "" $xg; csa_gate $XRC $xg
    csa_v12 $xg [csa_gy $XRB]
    csa_m3v VSS $xg [csa_gy $XRB] $T(VSS); csa_v2 $xg $T(VSS)
    # XRP: PBIAS - rp1 - rp2 - PBF, well on VDD
    set y [dict get $XRP cy]
    foreach i {0 3} net {PBIAS PBF} {
        set x [expr {[csa_sx $XRP $i] + ($i == 0 ? 0.2 : -0.2)}]
        csa_rect metal1 [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]
        csa_v12 $x $y; csa_m3v $net $x $y $T($net); csa_v2 $x $T($net)
    }
    set xg [expr {[dict get $XRP rx2] + 1.0}]
    csa_gate $XRP "" $xg; csa_v12 $xg [csa_gy $XRP]
    csa_m3v VSS $xg [csa_gy $XRP] $T(VSS); csa_v2 $xg $T(VSS)

    # ---- Pfet caps: every strip to the ring, rings chained up to the rail
    foreach d [list $XCPa $XCPb $XCPc $XCC] { csa_s2ring $d 2 }
    foreach d [list $XCPa $XCPb] {
        csa_rect metal1 [dict get $d rx1] [dict get $d ry2] [dict get $d rx2] [expr {$H - 3.0}]
    }
    foreach {lo hi} [list $XCPc $XCPa $XCC $XCPb] {
        foreach f {0.25 0.75} {
            set x [expr {[dict get $lo rx1] + $f * ([dict get $lo rx2] - [dict get $lo rx1])}]
            csa_rect metal1 [expr {$x - 0.5}] [dict get $lo ry2] [expr {$x + 0.5}] [dict get $hi ry1]
        }
    }
    foreach f {0.3 0.7} {
        set x [expr {[dict get $XRP rx1] + $f * ([dict get $XRP rx2] - [dict get $XRP rx1])}]
        csa_rect metal1 [expr {$x - 0.5}] [dict get $XRP ry2] [expr {$x + 0.5}] [dict get $XCPc ry1]
    }
    # gates: XCPa and XCPc left, XCPb in the gap, XCC right
    set x [expr {[dict get $XCPa rx1] - 1.0}]
    csa_gate $XCPa $x; csa_v12 $x [csa_gy $XCPa]
    csa_gate $XCPc $x; csa_v12 $x [csa_gy $XCPc]
    csa_m3v PBF $x [csa_gy $XCPa] $T(PBF); csa_v2 $x $T(PBF)
    set x [expr {[dict get $XCPa rx2] + 1.0}]
    csa_gate $XCPb $x; csa_v12 $x [csa_gy $XCPb]
    csa_m3v PBF $x [csa_gy $XCPb] $T(PBF); csa_v2 $x $T(PBF)
    set x [expr {[dict get $XCC rx2] + 1.0}]
    csa_gate $XCC "" $x; csa_v12 $x [csa_gy $XCC]
    csa_m3v PCASC $x [csa_gy $XCC] $T(PCASC); csa_v2 $x $T(PCASC)

    # ---- Output load: 1 pF MIM over XCNF, bottom plate to the VSS rail,
    # top plate out on metal4 to the output's line
    set xm [expr {[dict get $XCNF rx1] + 2.0}]
    box [csa_r $xm]um 4um [csa_r $xm]um 4um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCL w 22.2 l 22.2
    set mcx [expr {$xm + 12.03}]; set mcy [expr {4.0 + 11.3}]
    csa_rect metal3 [expr {$mcx - 12.03}] 0.5 [expr {$mcx + 12.03}] [expr {$mcy - 11.3}]
    for {set x [expr {$mcx - 11.0}]} {$x < $mcx + 11.5} {set x [expr {$x + 2.0}]} { csa_v2 $x 1.5 }
    csa_rect metal4 [expr {$mcx - 8.0}] [expr {$mcy + 10.0}] [expr {$mcx - 6.0}] [expr {$ym + 0.25}]
    csa_rect metal4 [expr {$xO2 - 0.25}] [expr {$ym - 0.25}] [expr {$mcx - 6.0}] [expr {$ym + 0.25}]

    # ---- Ports: the rails, labelled on metal2 (IN, CSAOUT, IBCSA above)
    csa_port VDD 4 metal2 0 [expr {$H - 3.0}] $Wc $H
    csa_port VSS 5 metal2 0 0 $Wc 3.0
    select clear
    snap $snap0
    return [list $Wc $H]
}
