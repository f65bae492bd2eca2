# ------------------------------------------------------------------------------
# krummenacher.tcl  Krummenacher feedback network, drawn in Magic
# ------------------------------------------------------------------------------
# Lines of generator devices alternate with wiring channels. A line turns its
# contacts to one channel and its gate bars to the other; each channel holds
# one metal2 track per net, and metal3 trunks on the right join a net's
# tracks. Stacked pieces share their inner diffusion and are wired at the ends.

namespace eval krum {
    variable pitch_track 0.7
    variable pitch_trunk 1.0
    variable gap         1.7
    variable stub_clear  0.6
    variable ports       {IN FB VREFK IKRUM NBIAS VDD VSS}
}

# ---- Units and paint -----------------------------------------------------------

proc krum_i {um} { return [expr {int(round($um * 200.0))}] }
proc krum_u {internal} { return [expr {$internal / 200.0}] }

proc krum_rect {layer x1 y1 x2 y2} {
    set xa [krum_i [expr {min($x1, $x2)}]]
    set xb [krum_i [expr {max($x1, $x2)}]]
    set ya [krum_i [expr {min($y1, $y2)}]]
    set yb [krum_i [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc krum_via1 {x y} {
    krum_rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    krum_rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    krum_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc krum_via2 {x y} {
    krum_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    krum_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    krum_rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc krum_mcon {x y} {
    krum_rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    krum_rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc krum_label {name layer x1 y1 x2 y2 index} {
    krum_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---- Generator devices ---------------------------------------------------------

# One generated cell for each kind of device; its geometry is read back from
# the cell rather than assumed.
proc krum_def {type w l side} {
    set key "$type/$w/$l/$side"
    if {[info exists ::krum::def($key)]} { return $::krum::def($key) }
    set topc [expr {$side eq "top" ? 1 : 0}]
    set botc [expr {$side eq "top" ? 0 : 1}]
    set instance "probe[array size ::krum::def]"
    load krum_scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $instance w $w l $l nf 1 m 1 \
        guard 0 topc $topc botc $botc
    set cell [instance list celldef $instance]
    load $cell
    select top cell
    set bbox [box values]
    set diffusion [expr {[string match n* $type] ? "ndiff" : "pdiff"}]
    set half [krum_i [expr {$l / 2.0}]]
    set geometry [dict create bbox [lmap v $bbox {krum_u $v}]]
    foreach {part layer x1 x2} [list diff $diffusion -1000000 1000000 \
            left metal1 -1000000 [expr {-$half}] right metal1 $half 1000000 \
            gate metal1 [expr {-$half + 20}] [expr {$half - 20}]] {
        box values $x1 -1000000 $x2 1000000
        select clear
        select area $layer
        dict set geometry $part [lmap v [select bbox] {krum_u $v}]
    }
    select clear
    set ::krum::def($key) $cell
    set ::krum::geo($cell) $geometry
    return $cell
}

proc krum_geo {cell part index} {
    return [lindex [dict get $::krum::geo($cell) $part] $index]
}

# ---- Lines ---------------------------------------------------------------------

# A line holds stacks; face is the side of its contacts (up or down).
proc krum_line {name face} {
    set ::krum::line($name,face) $face
    set ::krum::line($name,stacks) {}
    lappend ::krum::lines $name
}

# Pieces in series, left to right, sharing their inner diffusion; nets lists
# the stack's nodes from left to right. Returns the right edge of the diffusion.
proc krum_stack {line names type w l nets gate xleft {gatepiece -1}} {
    set side [expr {$::krum::line($line,face) eq "up" ? "bottom" : "top"}]
    set cell [krum_def $type $w $l $side]
    lappend ::krum::line($line,stacks) [list $names $cell $nets $gate $xleft $gatepiece]
    set xright [expr {$xleft + [krum_span $cell [llength $names]]}]
    set ::krum::xmax [expr {max($::krum::xmax, $xright)}]
    return $xright
}

proc krum_span {cell count} {
    set pitch [expr {[krum_geo $cell right 0] - [krum_geo $cell left 0]}]
    set diffusion [expr {[krum_geo $cell diff 2] - [krum_geo $cell diff 0]}]
    return [expr {($count - 1) * $pitch + $diffusion}]
}

# Vertical extent of a line below and above its contact edge.
proc krum_line_extent {line} {
    set below 0.0
    set above 0.0
    foreach stack $::krum::line($line,stacks) {
        set cell [lindex $stack 1]
        if {$::krum::line($line,face) eq "up"} {
            set edge [krum_geo $cell diff 3]
        } else {
            set edge [krum_geo $cell diff 1]
        }
        set below [expr {max($below, $edge - [krum_geo $cell bbox 1])}]
        set above [expr {max($above, [krum_geo $cell bbox 3] - $edge)}]
    }
    return [list $below $above]
}

# Place a line's pieces with their contact edge at y, and ask for stubs.
proc krum_place_line {line y sdchannel gatechannel {dry 0}} {
    set face $::krum::line($line,face)
    set sign [expr {$face eq "up" ? 1 : -1}]
    foreach stack $::krum::line($line,stacks) {
        lassign $stack names cell nets gate xleft gatepiece
        set pitch [expr {[krum_geo $cell right 0] - [krum_geo $cell left 0]}]
        set edge [krum_geo $cell diff [expr {$face eq "up" ? 3 : 1}]]
        set y0 [expr {$y - $edge}]
        set x0 [expr {$xleft - [krum_geo $cell diff 0]}]
        set count [llength $names]
        for {set k 0} {$k < $count && !$dry} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            box values [krum_i [expr {$x + [krum_geo $cell bbox 0]}]] \
                [krum_i [expr {$y0 + [krum_geo $cell bbox 1]}]] \
                [krum_i [expr {$x + [krum_geo $cell bbox 0]}]] \
                [krum_i [expr {$y0 + [krum_geo $cell bbox 1]}]]
            getcell $cell
            identify [lindex $names $k]
            select clear
            lappend ::krum::placed [list [lindex $names $k] $cell $x $y0]
        }

        # contact stubs at the two ends
        set yend [expr {$y0 + [krum_geo $cell left [expr {$face eq "up" ? 3 : 1}]]}]
        set xl [expr {$x0 + ([krum_geo $cell left 0] + [krum_geo $cell left 2]) / 2.0}]
        set xr [expr {$x0 + ($count - 1) * $pitch + ([krum_geo $cell right 0] + [krum_geo $cell right 2]) / 2.0}]
        krum_stub $sdchannel [lindex $nets 0] $xl $xl [expr {$yend - $sign * 0.1}] $sign
        krum_stub $sdchannel [lindex $nets end] $xr $xr [expr {$yend - $sign * 0.1}] $sign

        # gate bars joined across the stack, one stub
        set gy1 [expr {$y0 + [krum_geo $cell gate 1]}]
        set gy2 [expr {$y0 + [krum_geo $cell gate 3]}]
        for {set k 0} {$k < $count - 1 && !$dry} {incr k} {
            set xa [expr {$x0 + $k * $pitch + [krum_geo $cell gate 2] - 0.05}]
            set xb [expr {$x0 + ($k + 1) * $pitch + [krum_geo $cell gate 0] + 0.05}]
            krum_rect metal1 $xa $gy1 $xb $gy2
        }
        if {$gatepiece < 0} { set gatepiece [expr {$count / 2}] }
        set xg [expr {$x0 + $gatepiece * $pitch}]
        set ystart [expr {$face eq "up" ? $gy2 - 0.05 : $gy1 + 0.05}]
        krum_stub $gatechannel $gate [expr {$xg + [krum_geo $cell gate 0] + 0.4}] \
            [expr {$xg + [krum_geo $cell gate 2] - 0.4}] $ystart [expr {-$sign}]
    }
}

# ---- Channels ------------------------------------------------------------------

# A stub runs from ystart towards the channel's tracks (dir +1 up, -1 down);
# a range xlo..xhi lets the router pick x clear of the fixed stubs.
proc krum_stub {channel net xlo xhi ystart dir} {
    lappend ::krum::chan($channel,stubs) [list $net $xlo $xhi $ystart $dir]
}

proc krum_channel {name} {
    set ::krum::chan($name,stubs) {}
    set ::krum::chan($name,taps) {}
    lappend ::krum::channels $name
}

# Tap strip in a channel's bottom or top zone: p (substrate, joined to the
# ring's local interconnect at both ends) or n (a well, with a stub to its net).
proc krum_tap {channel kind net xlo xhi zone} {
    lappend ::krum::chan($channel,taps) [list $kind $net $xlo $xhi $zone]
}

proc krum_channel_nets {channel} {
    set nets {}
    foreach stub $::krum::chan($channel,stubs) {
        set net [lindex $stub 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    foreach tap $::krum::chan($channel,taps) {
        if {[lindex $tap 0] eq "n"} {
            set net [lindex $tap 1]
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

proc krum_zone {channel zone} {
    foreach tap $::krum::chan($channel,taps) {
        if {[lindex $tap 4] eq $zone} { return 1.4 }
    }
    return 0.6
}

proc krum_channel_height {channel} {
    set tracks [llength $::krum::chan($channel,nets)]
    return [expr {[krum_zone $channel bottom] + $tracks * $::krum::pitch_track + 0.3 \
        + [krum_zone $channel top]}]
}

# Pick x for a flexible stub: nearest to the middle of its range, clear of
# every stub already fixed in the channel.
proc krum_pick_x {fixed xlo xhi} {
    set clear $::krum::stub_clear
    set middle [expr {($xlo + $xhi) / 2.0}]
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$middle + $sign * $step * 0.05}]
            if {$x < $xlo || $x > $xhi} { continue }
            set ok 1
            foreach other $fixed {
                if {abs($other - $x) < $clear} { set ok 0; break }
            }
            if {$ok} { return $x }
        }
    }
    error "krum: no room for a stub between $xlo and $xhi"
}

proc krum_route_channel {channel y0 trunks xring} {
    set nets $::krum::chan($channel,nets)
    set ybase [expr {$y0 + [krum_zone $channel bottom] + 0.15 + $::krum::pitch_track / 2.0}]
    set k 0
    foreach net $nets {
        set track($net) [expr {$ybase + $k * $::krum::pitch_track}]
        incr k
    }

    # fixed stubs first, then the flexible ones
    set fixed {}
    set stubs {}
    foreach stub $::krum::chan($channel,stubs) {
        lassign $stub net xlo xhi ystart dir
        if {$xlo == $xhi} {
            foreach other $fixed {
                if {abs($other - $xlo) < $::krum::stub_clear} {
                    error "krum: stubs closer than $::krum::stub_clear um at x = $xlo in $channel"
                }
            }
            lappend fixed $xlo
            lappend stubs [list $net $xlo $ystart]
        }
    }
    foreach stub $::krum::chan($channel,stubs) {
        lassign $stub net xlo xhi ystart dir
        if {$xlo != $xhi} {
            set x [krum_pick_x $fixed $xlo $xhi]
            lappend fixed $x
            lappend stubs [list $net $x $ystart]
        }
    }

    # well taps
    foreach tap $::krum::chan($channel,taps) {
        lassign $tap kind net xlo xhi zone
        if {$xlo eq "ring"} { set xlo [lindex $::krum::ring 0] }
        if {$xhi eq "ring"} { set xhi [lindex $::krum::ring 1] }
        if {$zone eq "bottom"} {
            set yt [expr {$y0 + 0.6}]
        } else {
            set yt [expr {$y0 + [krum_channel_height $channel] - 0.6}]
        }
        if {$kind eq "p"} {
            krum_rect psd $xlo [expr {$yt - 0.205}] $xhi [expr {$yt + 0.205}]
            krum_rect psc [expr {$xlo + 0.5}] [expr {$yt - 0.085}] [expr {$xhi - 0.5}] [expr {$yt + 0.085}]
            krum_rect locali $xlo [expr {$yt - 0.085}] $xhi [expr {$yt + 0.085}]
        } else {
            krum_rect nsd $xlo [expr {$yt - 0.205}] $xhi [expr {$yt + 0.205}]
            krum_rect nsc [expr {$xlo + 0.12}] [expr {$yt - 0.085}] [expr {$xhi - 0.12}] [expr {$yt + 0.085}]
            krum_rect locali [expr {$xlo + 0.04}] [expr {$yt - 0.085}] [expr {$xhi - 0.04}] [expr {$yt + 0.085}]
            set x [krum_pick_x $fixed [expr {$xlo + 0.5}] [expr {$xhi - 0.5}]]
            lappend fixed $x
            krum_mcon $x $yt
            lappend stubs [list $net $x $yt]
        }
    }

    # stubs, vias and tracks
    foreach stub $stubs {
        lassign $stub net x ystart
        set yt $track($net)
        krum_rect metal1 [expr {$x - 0.18}] $ystart [expr {$x + 0.18}] $yt
        krum_via1 $x $yt
        lappend span($net) $x
    }
    foreach net $nets {
        set xs $span($net)
        set yt $track($net)
        if {$net eq "VSS"} {
            lappend xs $xring
            krum_via1 $xring $yt
        } elseif {[dict exists $trunks $net]} {
            set xt [dict get $trunks $net]
            lappend xs $xt
            krum_via2 $xt $yt
            lappend ::krum::trunk_y($net) $yt
        }
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        krum_rect metal2 [expr {$xmin - 0.18}] [expr {$yt - 0.18}] [expr {$xmax + 0.18}] [expr {$yt + 0.18}]
    }
}

# ---- Floorplan -----------------------------------------------------------------

proc krum_plan {} {
    set g $::krum::gap
    foreach name {Cz D2 Ca N3 Cb N2 Cc N1 Cd P3 Ce P2 Cf P1 Cg D1 Ch} {
        if {[string match C* $name]} { krum_channel $name }
    }

    # decoupling, bottom: gate lines of VREFK, the follower bias and IKRUM
    krum_line D2 down
    set x 0.0
    foreach name {XCV1 XCV2} {
        set x [expr {[krum_stack D2 $name nfet_01v8 20 15 {VSS VSS} VREFKF $x] + $g}]
    }
    foreach name {XCN1 XCN2} {
        set x [expr {[krum_stack D2 $name nfet_01v8_lvt 20 6 {VSS VSS} NBF $x] + $g}]
    }
    foreach name {XCK1 XCK2} {
        set x [expr {[krum_stack D2 $name nfet_01v8 10 12 {VSS VSS} IKRUM $x] + $g}]
    }

    # IKRUM mirror bank: one common-centroid row of two-piece units, upper
    # pieces in N2 and lower pieces in N3, dummies at the ends. Left units
    # and right units are mirror images, so every unit carries its current
    # the same way about the centre.
    krum_line N2 down
    krum_line N3 up
    set units {DUM1 VSS KM1 PTAIL KD1 IKRUM KS INTEG KD2 IKRUM KM2 PTAIL DUM2 VSS}
    set inner {DUM1 dum1 KM1 km1_1 KD1 kd1_1 KS ks1 KD2 kd2_1 KM2 km2_1 DUM2 dum2}
    set x 0.0
    set index 0
    foreach {unit drain} $units {
        set gate [expr {[string match DUM* $unit] ? "VSS" : "IKRUM"}]
        set node [dict get $inner $unit]
        if {$index < 3} {
            set upper [list $drain $node]
            set lower [list VSS $node]
        } else {
            set upper [list $node $drain]
            set lower [list $node VSS]
        }
        if {[string match DUM* $unit]} { set node VSS; set upper {VSS VSS}; set lower {VSS VSS} }
        krum_stack N2 X${unit}a nfet_01v8_lvt 0.42 20 $upper $gate $x
        set x [expr {[krum_stack N3 X${unit}b nfet_01v8_lvt 0.42 20 $lower $gate [expr {$x + 1.0}]] - 1.0 + $g}]
        incr index
    }
    set ::krum::width [expr {$x - $g + 1.0}]

    # followers (each split in two w = 1 halves, ABBA), their sinks and the
    # leakage sink M4, whose IN end sits next to the trunks
    krum_line N1 up
    set x 0.0
    foreach {name nets gate} {XF1x {SHIFTREF VDD} VREFKF XF2x {SHIFTFB VDD} FB \
                              XF2y {VDD SHIFTFB} FB XF1y {VDD SHIFTREF} VREFKF} {
        set x [expr {[krum_stack N1 $name nfet_01v8_lvt 1 2 $nets $gate $x] + $g}]
    }
    set x [expr {[krum_stack N1 XS1 nfet_01v8 4 2 {SHIFTREF VSS} NBF $x] + $g}]
    set x [expr {[krum_stack N1 XS2 nfet_01v8 4 2 {VSS SHIFTFB} NBF $x] + $g}]
    set span [krum_span [krum_def nfet_01v8_lvt 0.42 20 bottom] 6]
    krum_stack N1 {XM4f XM4e XM4d XM4c XM4b XM4a} nfet_01v8_lvt 0.42 20 \
        {VSS m4_5 m4_4 m4_3 m4_2 m4_1 IN} INTEG [expr {$::krum::width - $span}]

    # VREFK and follower bias filters, each in a well of its own line
    krum_line P2 down
    krum_line P3 up
    set xe [krum_stack P2 {XRVa XRVb XRVc XRVd} pfet_01v8_lvt 0.42 20 \
        {VREFK vref1 vref2 vref3 VREFKF} VSS 0.0]
    set ::krum::vrefk [list 0.0 $xe]
    set xn [krum_stack P3 {XRNa XRNb} pfet_01v8_lvt 0.42 20 {NBIAS nbf1 NBF} VSS 1.0]
    set ::krum::nbias [list 1.0 $xn]

    # pair: cross-coupled quad over the same two lines, in a well on TAIL,
    # with M1's IN end next to the trunks. The lower line sits 1 um to the
    # right so that its stubs clear the upper line's.
    set xq0 [expr {max($xe, $xn) + 4.5}]
    set x [krum_stack P2 {XM2a XM2b} pfet_01v8_lvt 0.42 20 {INTEG m2_1 m2_2} SHIFTFB $xq0]
    set xq [krum_stack P2 {XM1b XM1a} pfet_01v8_lvt 0.42 20 {m1_2 m1_1 IN} SHIFTREF [expr {$x + $g}]]
    set x [krum_stack P3 {XM1d XM1c} pfet_01v8_lvt 0.42 20 {TAIL m1_3 m1_2} SHIFTREF [expr {$xq0 + 1.0}]]
    krum_stack P3 {XM2c XM2d} pfet_01v8_lvt 0.42 20 {m2_2 m2_3 TAIL} SHIFTFB [expr {$x + $g}]
    set ::krum::quad [list $xq0 [expr {$xq + 1.0}]]

    # tail diode and tail
    krum_line P1 up
    set x [krum_stack P1 {XPDa XPDb XPDc} pfet_01v8_lvt 1 20 {PTAIL pd1 pd2 VDD} PTAIL 0.0]
    set x [krum_stack P1 {XMTc XMTb XMTa} pfet_01v8_lvt 1 20 {VDD mt2 mt1 TAIL} PTAIL [expr {$x + $g}]]
    set ::krum::tailwell [list 0.0 $x]

    # decoupling, top: tail gate to VDD, integrator
    krum_line D1 up
    set x 0.0
    foreach name {XCT1 XCT2} {
        set x [expr {[krum_stack D1 $name pfet_01v8_lvt 20 20 {VDD VDD} PTAIL $x] + $g}]
    }
    set ::krum::ctwell [list 0.0 [expr {$x - $g}]]
    set x [expr {$x + 2.0}]
    set ::krum::ciwell $x
    foreach name {XCI1 XCI2 XCI3 XCI4 XCI5} {
        set x [expr {[krum_stack D1 $name nfet_01v8 20 20 {VSS VSS} INTEG $x] + $g}]
    }

    # taps
    krum_tap Ca p VSS ring ring bottom
    krum_tap Cc p VSS ring ring bottom
    krum_tap Cd n TAIL {*}$::krum::quad top
    krum_tap Cd n NBIAS {*}$::krum::nbias top
    krum_tap Cf n TAIL {*}$::krum::quad bottom
    krum_tap Cf n VREFK {*}$::krum::vrefk bottom
    krum_tap Cf n VDD {*}$::krum::tailwell top
    krum_tap Cg n VDD {*}$::krum::ctwell top
    krum_tap Cg p VSS $::krum::ciwell ring top
    krum_tap Ch n VDD {*}$::krum::ctwell bottom
}

# ---- Drawing -------------------------------------------------------------------

proc draw_krummenacher {} {
    namespace eval krum {
        variable lines {}
        variable channels {}
        variable placed {}
        variable xmax 0.0
        array unset line
        array unset chan
        array unset trunk_y
    }
    snap internal
    cellname create krum_scratch
    cellname create krummenacher
    krum_plan
    load krummenacher

    # vertical order, bottom to top; a dry pass collects each channel's nets
    set order {Cz D2 Ca N3 Cb N2 Cc N1 Cd P3 Ce P2 Cf P1 Cg D1 Ch}
    for {set k 1} {$k < [llength $order]} {incr k 2} {
        set name [lindex $order $k]
        set below_chan [lindex $order [expr {$k - 1}]]
        set above_chan [lindex $order [expr {$k + 1}]]
        if {$::krum::line($name,face) eq "up"} {
            krum_place_line $name 0.0 $above_chan $below_chan 1
        } else {
            krum_place_line $name 0.0 $below_chan $above_chan 1
        }
    }
    foreach channel $::krum::channels {
        set ::krum::chan($channel,nets) [krum_channel_nets $channel]
        set ::krum::chan($channel,stubs) {}
    }
    set y 0.0
    for {set k 0} {$k < [llength $order]} {incr k} {
        set name [lindex $order $k]
        if {[string match C* $name]} {
            set ychan($name) $y
            set y [expr {$y + [krum_channel_height $name]}]
        } else {
            lassign [krum_line_extent $name] below above
            set below_chan [lindex $order [expr {$k - 1}]]
            set above_chan [lindex $order [expr {$k + 1}]]
            set edge [expr {$y + $below}]
            set y [expr {$edge + $above}]
            if {$::krum::line($name,face) eq "up"} {
                set placeat($name) [list $edge $above_chan $below_chan]
            } else {
                set placeat($name) [list $edge $below_chan $above_chan]
            }
            set band($name) [list [expr {$y - $below - $above}] $y]
        }
    }
    set top $y
    foreach name $::krum::lines {
        krum_place_line $name {*}$placeat($name)
    }

    # wells: each signal well spans its lines and its tap zones
    set ce $ychan(Ce)
    set cd $ychan(Cd)
    set cf $ychan(Cf)
    set cg $ychan(Cg)
    set ch $ychan(Ch)
    # The pair gets one well a line, both on TAIL. One well over both lines and
    # the channel between them put 141 fF on TAIL, whose swing in a large hit
    # then reached INTEG as charge and spoiled the pile-up row at ss_hot.
    lassign $::krum::quad qa qb
    krum_rect nwell [expr {$qa - 0.6}] [lindex $band(P2) 0] [expr {$qb + 0.6}] [expr {$cf + 1.2}]
    krum_rect nwell [expr {$qa - 0.6}] [expr {$cd + [krum_channel_height Cd] - 1.2}] \
        [expr {$qb + 0.6}] [lindex $band(P3) 1]
    lassign $::krum::vrefk va vb
    krum_rect nwell [expr {$va - 0.6}] [lindex $band(P2) 0] [expr {$vb + 0.6}] [expr {$cf + 1.2}]
    lassign $::krum::nbias na nb
    krum_rect nwell [expr {$na - 0.6}] [expr {$cd + [krum_channel_height Cd] - 1.2}] \
        [expr {$nb + 0.6}] [lindex $band(P3) 1]
    lassign $::krum::tailwell ta tb
    krum_rect nwell [expr {$ta - 0.6}] [expr {$cf + [krum_channel_height Cf] - 1.2}] \
        [expr {$tb + 0.6}] [lindex $band(P1) 1]
    lassign $::krum::ctwell ca cb
    krum_rect nwell [expr {$ca - 0.6}] [expr {$cg + [krum_channel_height Cg] - 1.2}] \
        [expr {$cb + 0.6}] [expr {$ch + 1.2}]

    # trunks: one for every net that leaves its channel or is a port
    set count {}
    foreach channel $::krum::channels {
        foreach net [krum_channel_nets $channel] { dict incr count $net }
    }
    set trunk_nets {}
    dict for {net n} $count {
        if {$net eq "VSS"} { continue }
        if {$n > 1 || [lsearch -exact $::krum::ports $net] >= 0} {
            if {[lsearch -exact $::krum::ports $net] < 0} { lappend trunk_nets $net }
        }
    }
    foreach net {FB VDD IKRUM NBIAS VREFK IN} {
        lappend trunk_nets $net
    }
    set xt [expr {$::krum::xmax + 2.5}]
    set trunks {}
    foreach net $trunk_nets {
        dict set trunks $net $xt
        set xt [expr {$xt + $::krum::pitch_trunk}]
    }
    set xring [expr {$xt + 1.0}]

    set ::krum::ring [list -1.3 $xring]
    foreach channel $::krum::channels {
        krum_route_channel $channel $ychan($channel) $trunks $xring
    }

    # port pins: metal2 from each trunk to the right edge, inside the bottom
    # decoupling line (no metal2 there), IN highest; VDD inside the top one
    set pins {}
    set ypin [expr {[lindex $band(D2) 1] - 1.0}]
    foreach net {IN FB NBIAS IKRUM VREFK} {
        dict set pins $net $ypin
        set ypin [expr {$ypin - 2.5}]
    }
    dict set pins VDD [expr {[lindex $band(D1) 1] - 3.0}]
    set xedge [expr {$xring + 0.5}]
    dict for {net n} $trunks {
        set ys $::krum::trunk_y($net)
        if {[dict exists $pins $net]} {
            set yp [dict get $pins $net]
            lappend ys $yp
            krum_via2 $n $yp
            set index [expr {[lsearch -exact $::krum::ports $net] + 1}]
            krum_rect metal2 $n [expr {$yp - 0.2}] $xedge [expr {$yp + 0.2}]
            krum_label $net metal2 [expr {$xedge - 0.4}] [expr {$yp - 0.2}] $xedge [expr {$yp + 0.2}] $index
        }
        krum_rect metal3 [expr {$n - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$n + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # guard ring: substrate tap under local interconnect and metal1, on VSS.
    # Every signal leaves on metal2 or metal3, over the ring's metal1.
    set yb -0.3
    set yt [expr {$top + 0.3}]
    krum_ring [lindex $::krum::ring 0] $yb $xring $yt
    krum_label VSS metal1 [expr {$xring - 0.165}] [expr {$yb + 2.0}] [expr {$xring + 0.165}] \
        [expr {$yb + 3.0}] [expr {[llength $::krum::ports]}]

    catch {cellname delete krum_scratch}
    select clear
    return [list [expr {$xring + 0.5}] [expr {$yt + 0.3}]]
}

# Ring of substrate contacts on the centre line x1,y1 .. x2,y2.
proc krum_ring {x1 y1 x2 y2} {
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        krum_rect psd    [expr {$xa - 0.3}] [expr {$ya - 0.3}] [expr {$xb + 0.3}] [expr {$yb + 0.3}]
        krum_rect locali [expr {$xa - 0.165}] [expr {$ya - 0.165}] [expr {$xb + 0.165}] [expr {$yb + 0.165}]
        krum_rect metal1 [expr {$xa - 0.165}] [expr {$ya - 0.165}] [expr {$xb + 0.165}] [expr {$yb + 0.165}]
    }
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        krum_rect psc  [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        krum_rect mcon [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
    }
}
