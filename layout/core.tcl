# ------------------------------------------------------------------------------
# core.tcl  Charge amplifier core drawn for one channel column
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set out  [file normalize [file join $here .. build layout]]
source [file join $here helpers.tcl]
source [file join $here csa.tcl]
source [file join $here krummenacher.tcl]

# Lines of generator devices alternate with wiring channels along the
# column. An h line holds devices with their strips across the line; its
# contacts face one channel and its gate bars the other. A v line holds
# pieces turned by 90 degrees, each with a contact into the channel below,
# one into the channel above, and its gate on a metal2 track inside the line.
# Every channel has one metal2 track per net, reached by metal1 stubs;
# metal3 trunks join a net's tracks. VSS tracks run into the left VSS rail,
# VDD tracks cross it on metal3 to the VDD rail.

namespace eval core {
    variable x0          7.8
    variable track_pitch 0.7
    variable trunk_pitch 0.8
    variable stub_clear  0.55
    variable trunk_x     {7.6 72.6}
    variable lines       {}
    variable blocks      {}
    variable pins        {}
    variable force       {}
    variable prefer      {}
}

# ---- Generator cells -------------------------------------------------------------

# Geometry of one generated MOS cell, read back from the cell: bounding box,
# strip metal1 height, gate bar height, finger pitch
proc core_mosdef {type w l nf pads} {
    set key "$type/$w/$l/$nf/$pads"
    if {[info exists ::core::def($key)]} { return $::core::def($key) }
    set topc [expr {$pads eq "top" ? 1 : 0}]
    set botc [expr {$pads eq "top" ? 0 : 1}]
    set instance "probe[array size ::core::def]"
    load core_scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $instance w $w l $l nf $nf m 1 \
        guard 0 topc $topc botc $botc
    set cell [instance list celldef $instance]
    load $cell
    select top cell
    set bbox [lmap v [box values] {lay_u $v}]
    set pitch [expr {$l + 0.29}]
    set xs0 [expr {-$nf / 2.0 * $pitch}]
    set xf0 [expr {$xs0 + $pitch / 2.0}]
    box values [lay_i [expr {$xs0 - 0.02}]] -1000000 [lay_i [expr {$xs0 + 0.02}]] 1000000
    select clear
    select area metal1
    lassign [lmap v [select bbox] {lay_u $v}] - sy1 - sy2
    box values [lay_i [expr {$xf0 - 0.02}]] -1000000 [lay_i [expr {$xf0 + 0.02}]] 1000000
    select clear
    select area metal1
    lassign [lmap v [select bbox] {lay_u $v}] - gy1 - gy2
    select clear
    set ::core::def($key) $cell
    set ::core::geo($cell) [dict create bbox $bbox sy1 $sy1 sy2 $sy2 gy1 $gy1 gy2 $gy2 \
        pitch $pitch nf $nf l $l w $w]
    return $cell
}

proc core_geo {cell key} { return [dict get $::core::geo($cell) $key] }

# ---- Lines -----------------------------------------------------------------------

# kind h or v; face up or down (h lines: the side of the contacts)
proc core_line {name kind {face up}} {
    lappend ::core::lines $name
    set ::core::line($name,kind) $kind
    set ::core::line($name,face) $face
    set ::core::line($name,items) {}
    set ::core::line($name,x) $::core::x0
    set ::core::line($name,taps) {}
    set ::core::line($name,gates) {}
}

proc core_gap {line dx} {
    set ::core::line($line,x) [expr {$::core::line($line,x) + $dx}]
}

proc core_cursor {line} { return $::core::line($line,x) }

# h device: strips lists the nets of the nf + 1 strips, left to right ("-"
# leaves a strip unwired); bulk is the well's net for a pfet
proc core_mos {line name type w l nf strips gate {bulk VSS} {gap 1.0}} {
    if {[llength $strips] != $nf + 1} { error "core: $name has [llength $strips] strip nets for nf $nf" }
    set pads [expr {$::core::line($line,face) eq "up" ? "bottom" : "top"}]
    set cell [core_mosdef $type $w $l $nf $pads]
    set x $::core::line($line,x)
    set pitch [core_geo $cell pitch]
    set xleft [expr {$x + 0.145}]
    lappend ::core::line($line,items) [dict create kind mos name $name cell $cell x $x \
        strips $strips gate $gate bulk $bulk type $type \
        x1 $x x2 [expr {$x + $nf * $pitch + 0.29}] dx1 $x dx2 [expr {$x + $nf * $pitch + 0.29}]]
    set ::core::line($line,x) [expr {$x + $nf * $pitch + 0.29 + $gap}]
    return $x
}

# v piece: one finger turned so that its drain and source face the channels;
# a dummy has gate, drain and source tied to one net on its own metal1
proc core_piece {line name type w l bottom top gate {bulk VSS} {dummy ""} {pitch 2.0}} {
    set cell [core_mosdef $type $w $l 1 top]
    set x $::core::line($line,x)
    lassign [core_geo $cell bbox] bx1 by1 bx2 by2
    lappend ::core::line($line,items) [dict create kind piece name $name cell $cell x $x \
        bottom $bottom top $top gate $gate bulk $bulk type $type dummy $dummy \
        x1 $x x2 [expr {$x + $by2 - $by1}] \
        dx1 [expr {$x + [core_geo $cell sy1] - $by1}] dx2 [expr {$x + [core_geo $cell sy2] - $by1}]]
    set ::core::line($line,x) [expr {$x + $pitch}]
    return $x
}

# res_high_po 0p69 strips on one pitch in one generator array; ends lists
# {bottom top} for every strip, left to right
proc core_resarray {line name ends} {
    set nx [llength $ends]
    set instance "probe[array size ::core::def]"
    load core_scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $instance w 0.69 l 32.1 nx $nx m 1 guard 0
    set cell [instance list celldef $instance]
    load $cell
    select top cell
    set bbox [lmap v [box values] {lay_u $v}]
    set cx [expr {($nx - 1) / 2.0 * 1.17}]
    box values [lay_i [expr {-$cx - 0.02}]] 0 [lay_i [expr {-$cx + 0.02}]] 1000000
    select clear
    select area metal1
    lassign [lmap v [select bbox] {lay_u $v}] - ty1 - ty2
    select clear
    set ::core::def(res/$name) $cell
    set ::core::geo($cell) [dict create bbox $bbox ty1 $ty1 ty2 $ty2 nx $nx]
    set x $::core::line($line,x)
    lassign $bbox bx1 by1 bx2 by2
    lappend ::core::line($line,items) [dict create kind res name $name cell $cell x $x \
        ends $ends x1 $x x2 [expr {$x + $bx2 - $bx1}] dx1 $x dx2 [expr {$x + $bx2 - $bx1}]]
    set ::core::line($line,x) [expr {$x + $bx2 - $bx1 + 1.0}]
}

# tap strip in the channel above or below a line: p (substrate, VSS) or n
# (a well, on net), from x1 to x2
proc core_tap {line side kind net x1 x2} {
    set x1 [expr {$x1 - 0.4}]
    set x2 [expr {$x2 + 0.4}]
    lappend ::core::line($line,taps) [list $side $kind $net $x1 $x2]
}

# x range of the diffusion of a line's items from the item named first to
# the one named last, in line order
proc core_span {line first last} {
    set on 0
    set xs {}
    foreach item $::core::line($line,items) {
        if {[dict get $item name] eq $first} { set on 1 }
        if {$on} { lappend xs [dict get $item dx1] [dict get $item dx2] }
        if {[dict get $item name] eq $last} { break }
    }
    if {[llength $xs] == 0} { error "core: no items $first to $last in $line" }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# ---- Stubs -----------------------------------------------------------------------

# a stub from a line into a channel: from below (dir 1, going up) or above
# (dir -1); a range xlo < xhi lets the router pick x
proc core_stub {chan net xlo xhi ystart dir} {
    lappend ::core::chan($chan,stubs) [list $net $xlo $xhi $ystart $dir]
}

# Channel index below and above line k: channel k is below line k
proc core_chan_below {k} { return $k }
proc core_chan_above {k} { return [expr {$k + 1}] }

# Vertical extent of a line from its reference y: {below above}
proc core_extent {name} {
    set below 0.0
    set above 0.0
    foreach item $::core::line($name,items) {
        set cell [dict get $item cell]
        lassign [core_geo $cell bbox] bx1 by1 bx2 by2
        switch [dict get $item kind] {
            mos {
                if {$::core::line($name,face) eq "up"} { set ref [core_geo $cell sy2] } else { set ref [core_geo $cell sy1] }
                set below [expr {max($below, $ref - $by1)}]
                set above [expr {max($above, $by2 - $ref)}]
            }
            piece { set above [expr {max($above, $bx2 - $bx1)}] }
            res   { set above [expr {max($above, $by2 - $by1)}] }
        }
    }
    return [list $below $above]
}

# Place a line's items with their reference at y and hand out its stubs;
# with dry set, only the stubs (their nets) are collected
proc core_place_line {k y dry} {
    set name [lindex $::core::lines $k]
    set face $::core::line($name,face)
    set cb [core_chan_below $k]
    set ca [core_chan_above $k]
    foreach item $::core::line($name,items) {
        set cell [dict get $item cell]
        set x [dict get $item x]
        lassign [core_geo $cell bbox] bx1 by1 bx2 by2
        switch [dict get $item kind] {
            mos {
                set pitch [core_geo $cell pitch]
                set nf [core_geo $cell nf]
                set l [core_geo $cell l]
                # cell origin: strip 0 sits 0.145 inside the diffusion's left edge
                set ox [expr {$x + 0.145 + $nf / 2.0 * $pitch}]
                if {$face eq "up"} { set oy [expr {$y - [core_geo $cell sy2]}] } else { set oy [expr {$y - [core_geo $cell sy1]}] }
                if {!$dry} {
                    box values [lay_i [expr {$ox + $bx1}]] [lay_i [expr {$oy + $by1}]] \
                        [lay_i [expr {$ox + $bx1}]] [lay_i [expr {$oy + $by1}]]
                    getcell $cell
                    identify [dict get $item name]
                    select clear
                }
                set sy1 [expr {$oy + [core_geo $cell sy1]}]
                set sy2 [expr {$oy + [core_geo $cell sy2]}]
                set gy1 [expr {$oy + [core_geo $cell gy1]}]
                set gy2 [expr {$oy + [core_geo $cell gy2]}]
                set s 0
                foreach net [dict get $item strips] {
                    set xs [expr {$ox - $nf / 2.0 * $pitch + $s * $pitch}]
                    incr s
                    if {$net eq "-"} { continue }
                    if {$face eq "up"} {
                        core_stub $ca $net $xs $xs [expr {$sy2 - 0.1}] 1
                    } else {
                        core_stub $cb $net $xs $xs [expr {$sy1 + 0.1}] -1
                    }
                }
                # gate bars joined over every finger, then one stub
                set half [expr {$l / 2.0 - 0.02}]
                set xa [expr {$ox - $nf / 2.0 * $pitch + $pitch / 2.0 - $half}]
                set xb [expr {$ox + $nf / 2.0 * $pitch - $pitch / 2.0 + $half}]
                if {!$dry && $nf > 1} { lay_rect metal1 $xa $gy1 $xb $gy2 }
                set gate [dict get $item gate]
                if {$face eq "up"} {
                    core_stub $cb $gate [expr {$xa + 0.2}] [expr {$xb - 0.2}] [expr {$gy2 - 0.05}] -1
                } else {
                    core_stub $ca $gate [expr {$xa + 0.2}] [expr {$xb - 0.2}] [expr {$gy1 + 0.05}] 1
                }
            }
            piece {
                # turned by 90 degrees: the cell's +y becomes +x, its -x becomes +y
                set pitch [core_geo $cell pitch]
                set l [core_geo $cell l]
                if {!$dry} {
                    box values [lay_i $x] [lay_i $y] [lay_i $x] [lay_i $y]
                    getcell $cell 90
                    identify [dict get $item name]
                    select clear
                }
                set px1 [expr {$x + [core_geo $cell sy1] - $by1}]
                set px2 [expr {$x + [core_geo $cell sy2] - $by1}]
                set xp [expr {($px1 + $px2) / 2.0}]
                set yb [expr {$y + $bx2 - $pitch / 2.0}]
                set yt [expr {$y + $bx2 + $pitch / 2.0}]
                set xg [expr {$x + ([core_geo $cell gy1] + [core_geo $cell gy2]) / 2.0 - $by1}]
                set yg1 [expr {$y + $bx2 - $l / 2.0 + 0.02}]
                set yg2 [expr {$y + $bx2 + $l / 2.0 - 0.02}]
                set dummy [dict get $item dummy]
                if {$dummy ne ""} {
                    set net [dict get $item bottom]
                    if {!$dry} {
                        lay_rect metal1 $px1 [expr {$yb - 0.115}] [expr {$xg + 0.115}] [expr {$yg1 + 0.12}]
                        lay_rect metal1 $px1 [expr {$yg2 - 0.12}] [expr {$xg + 0.115}] [expr {$yt + 0.115}]
                    }
                    if {$dummy eq "below"} {
                        core_stub $cb $net $xp $xp $yb -1
                    } else {
                        core_stub $ca $net $xp $xp $yt 1
                    }
                } else {
                    core_stub $cb [dict get $item bottom] $xp $xp $yb -1
                    core_stub $ca [dict get $item top] $xp $xp $yt 1
                    lappend ::core::line($name,gates) [list [dict get $item gate] $xg $yg1 $yg2]
                }
            }
            res {
                if {!$dry} {
                    box values [lay_i $x] [lay_i $y] [lay_i $x] [lay_i $y]
                    getcell $cell
                    identify [dict get $item name]
                    select clear
                }
                set cy [expr {$y - $by1}]
                set nx [core_geo $cell nx]
                set k 0
                foreach pair [dict get $item ends] {
                    lassign $pair bottom top
                    set xs [expr {$x - $bx1 + ($k - ($nx - 1) / 2.0) * 1.17}]
                    incr k
                    core_stub $cb $bottom $xs $xs [expr {$cy - [core_geo $cell ty1] - 0.2}] -1
                    core_stub $ca $top $xs $xs [expr {$cy + [core_geo $cell ty1] + 0.2}] 1
                }
            }
        }
    }
}

# ---- Channels --------------------------------------------------------------------

proc core_zone {chan which} {
    if {[info exists ::core::chan($chan,zone$which)]} { return $::core::chan($chan,zone$which) }
    foreach tap $::core::chan($chan,taps) {
        if {[lindex $tap 0] eq $which} { return 1.4 }
    }
    return 0.6
}

proc core_chan_height {chan} {
    set n [llength $::core::chan($chan,order)]
    return [expr {[core_zone $chan bottom] + $n * $::core::track_pitch + 0.3 + [core_zone $chan top]}]
}

# x for a flexible stub spanning y1..y2: nearest the middle of its range,
# clear of every stub already placed in the channel whose span it meets
proc core_pick_x {placed xlo xhi y1 y2} {
    set middle [expr {($xlo + $xhi) / 2.0}]
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$middle + $sign * $step * 0.05}]
            if {$x < $xlo || $x > $xhi} { continue }
            set ok 1
            foreach other $placed {
                lassign $other ox oy1 oy2
                if {abs($ox - $x) < $::core::stub_clear && $y2 > $oy1 - 0.2 && $y1 < $oy2 + 0.2} {
                    set ok 0
                    break
                }
            }
            if {$ok} { return $x }
        }
    }
    error "core: no room for a stub between $xlo and $xhi"
}

# Track order: a stub from above must end on a higher track than a stub
# from below at the same x, so a net is placed once every net it must clear
# is; a tie goes to the net whose stubs mostly come from below.
proc core_order {chan} {
    set nets {}
    set score {}
    foreach stub $::core::chan($chan,stubs) {
        lassign $stub net xlo xhi ystart dir
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net; dict set score $net 0 }
        dict incr score $net [expr {-$dir}]
    }
    foreach net [dict get $::core::force order$chan] {
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net; dict set score $net 0 }
    }
    set after {}
    foreach net $nets { dict set after $net {} }
    foreach a $::core::chan($chan,stubs) {
        lassign $a na xa xa2 - da
        if {$xa != $xa2 || $da != -1} { continue }
        foreach b $::core::chan($chan,stubs) {
            lassign $b nb xb xb2 - db
            if {$xb != $xb2 || $db != 1 || $na eq $nb} { continue }
            if {abs($xa - $xb) < $::core::stub_clear} {
                dict lappend after $na $nb
            }
        }
    }
    set first [dict get $::core::force order$chan]
    set order {}
    while {[llength $order] < [llength $nets]} {
        set best ""
        foreach net $nets {
            if {[lsearch -exact $order $net] >= 0} { continue }
            set ready 1
            foreach b [dict get $after $net] {
                if {[lsearch -exact $order $b] < 0} { set ready 0; break }
            }
            if {!$ready} { continue }
            set key [dict get $score $net]
            set rank [lsearch -exact $first $net]
            if {$rank >= 0} { set key [expr {-1000 + $rank}] }
            if {$best eq "" || $key < $bestkey || ($key == $bestkey && $net < $best)} {
                set best $net
                set bestkey $key
            }
        }
        if {$best eq ""} { error "core: channel $chan has a cycle of stub crossings" }
        lappend order $best
    }
    set ::core::chan($chan,order) $order
}

# Stubs, vias and the tracks' x spans of one channel at y0
proc core_route_channel {chan y0} {
    set ybase [expr {$y0 + [core_zone $chan bottom] + 0.15 + $::core::track_pitch / 2.0}]
    set k 0
    foreach net $::core::chan($chan,order) {
        set track($net) [expr {$ybase + $k * $::core::track_pitch}]
        incr k
    }
    set ::core::chan($chan,track) [array get track]
    set ::core::chan($chan,y0) $y0
    set placed {}
    set stubs {}
    foreach stub $::core::chan($chan,stubs) {
        lassign $stub net xlo xhi ystart dir
        if {$xlo == $xhi} {
            set yt $track($net)
            lappend placed [list $xlo [expr {min($ystart, $yt) - 0.19}] [expr {max($ystart, $yt) + 0.19}]]
            lappend stubs [list $net $xlo $ystart]
        }
    }
    # tap strips
    set height [core_chan_height $chan]
    foreach tap $::core::chan($chan,taps) {
        lassign $tap zone kind net xlo xhi
        if {$zone eq "bottom"} { set yt [expr {$y0 + 0.6}] } else { set yt [expr {$y0 + $height - 0.6}] }
        lappend ::core::tapy [list $kind $net $xlo $xhi $yt]
        if {$kind eq "p"} {
            lay_rect psd $xlo [expr {$yt - 0.205}] $xhi [expr {$yt + 0.205}]
            lay_rect psc [expr {$xlo + 0.3}] [expr {$yt - 0.085}] [expr {$xhi - 0.3}] [expr {$yt + 0.085}]
            lay_rect locali $xlo [expr {$yt - 0.085}] $xhi [expr {$yt + 0.085}]
        } else {
            lay_rect nsd $xlo [expr {$yt - 0.205}] $xhi [expr {$yt + 0.205}]
            lay_rect nsc [expr {$xlo + 0.12}] [expr {$yt - 0.085}] [expr {$xhi - 0.12}] [expr {$yt + 0.085}]
            lay_rect locali [expr {$xlo + 0.04}] [expr {$yt - 0.085}] [expr {$xhi - 0.04}] [expr {$yt + 0.085}]
        }
        set ytr $track($net)
        set y1 [expr {min($yt, $ytr) - 0.19}]
        set y2 [expr {max($yt, $ytr) + 0.19}]
        if {[catch {core_pick_x $placed [expr {$xlo + 0.5}] [expr {$xhi - 0.5}] $y1 $y2} x]} {
            error "core: channel $chan, tap of $net: $x"
        }
        lappend placed [list $x $y1 $y2]
        lay_mcon $x $yt
        lappend stubs [list $net $x $yt]
    }

    foreach stub $::core::chan($chan,stubs) {
        lassign $stub net xlo xhi ystart dir
        if {$xlo != $xhi} {
            set yt $track($net)
            set y1 [expr {min($ystart, $yt) - 0.19}]
            set y2 [expr {max($ystart, $yt) + 0.19}]
            if {[catch {core_pick_x $placed $xlo $xhi $y1 $y2} x]} {
                error "core: channel $chan, stub of $net: $x"
            }
            lappend placed [list $x $y1 $y2]
            lappend stubs [list $net $x $ystart]
        }
    }

    # two stubs of one net closer than a via pitch share one via
    set vias {}
    foreach stub $stubs {
        lassign $stub net x ystart
        set yt $track($net)
        lay_rect metal1 [expr {$x - 0.19}] $ystart [expr {$x + 0.19}] $yt
        set near ""
        foreach v $vias {
            lassign $v vnet vx
            if {$vnet eq $net && abs($vx - $x) < $::core::stub_clear} { set near $vx; break }
        }
        if {$near ne ""} {
            lay_rect metal1 [expr {min($x, $near) - 0.19}] [expr {$yt - 0.19}] [expr {max($x, $near) + 0.19}] [expr {$yt + 0.19}]
        } else {
            lay_v1 $x $yt
            lappend vias [list $net $x]
        }
        dict lappend ::core::span $net [list $chan $yt $x]
    }
}

# ---- Trunks ----------------------------------------------------------------------

# metal3 keep-out for trunks: {x1 y1 x2 y2}
proc core_block {x1 y1 x2 y2 {margin 0.0}} {
    lappend ::core::blocks [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc core_trunk_free {x ya yb placed} {
    lassign $::core::trunk_x xmin xmax
    if {$x < $xmin || $x > $xmax} { return 0 }
    foreach b $::core::blocks {
        lassign $b x1 y1 x2 y2
        if {$x > $x1 - 0.5 && $x < $x2 + 0.5 && $yb > $y1 - 0.5 && $ya < $y2 + 0.5} { return 0 }
    }
    foreach t $placed {
        lassign $t - tx ty1 ty2
        if {abs($tx - $x) < $::core::trunk_pitch && $yb > $ty1 - 0.8 && $ya < $ty2 + 0.8} { return 0 }
    }
    return 1
}

# Segments of every net: {y x1 x2}; a net on more than one segment gets a
# trunk, forced or nearest the middle of its segments, long nets first
proc core_trunks {} {
    set nets {}
    dict for {net points} $::core::seg {
        if {$net in {VDD VSS}} { continue }
        set extra [expr {[dict exists $::core::pins $net] ? [llength [dict get $::core::pins $net]] : 0}]
        if {[llength $points] + $extra < 2 && ![dict exists $::core::force x$net]} { continue }
        set ys {}
        set xs {}
        foreach p $points {
            lassign $p y x1 x2
            lappend ys $y
            lappend xs [expr {($x1 + $x2) / 2.0}]
        }
        if {[dict exists $::core::pins $net]} {
            foreach pin [dict get $::core::pins $net] { lappend ys [lindex $pin 1] }
        }
        set ya [tcl::mathfunc::min {*}$ys]
        set yb [tcl::mathfunc::max {*}$ys]
        set xm [expr {[tcl::mathfunc::min {*}$xs] / 2.0 + [tcl::mathfunc::max {*}$xs] / 2.0}]
        if {[dict exists $::core::prefer $net]} { set xm [dict get $::core::prefer $net] }
        lappend nets [list $net [expr {$yb - $ya}] $ya $yb $xm]
    }
    set placed {}
    foreach net [dict keys $::core::force] {
        if {![string match x* $net]} { continue }
        set name [string range $net 1 end]
        set i [lsearch -index 0 $nets $name]
        if {$i < 0} { error "core: forced trunk $name has no segments" }
        lassign [lindex $nets $i] - - ya yb
        lappend placed [list $name [dict get $::core::force $net] $ya $yb]
    }
    foreach entry [lsort -real -decreasing -index 1 $nets] {
        lassign $entry net len ya yb xm
        if {[lsearch -index 0 $placed $net] >= 0} { continue }
        set found ""
        for {set step 0} {$step < 2000 && $found eq ""} {incr step} {
            foreach sign {1 -1} {
                set x [expr {round(($xm + $sign * $step * 0.1) * 200.0) / 200.0}]
                if {[core_trunk_free $x $ya $yb $placed]} { set found $x; break }
            }
        }
        if {$found eq ""} { error "core: no room for the trunk of $net" }
        lappend placed [list $net $found $ya $yb]
    }
    return $placed
}

# ---- Drawing ---------------------------------------------------------------------

proc core_draw {} {
    set n [llength $::core::lines]
    for {set c 0} {$c <= $n} {incr c} {
        set ::core::chan($c,stubs) {}
        set ::core::chan($c,taps) {}
        if {![dict exists $::core::force order$c]} { dict set ::core::force order$c {} }
    }
    # taps first: their zones set the channels' heights
    for {set k 0} {$k < $n} {incr k} {
        set name [lindex $::core::lines $k]
        foreach tap $::core::line($name,taps) {
            lassign $tap side kind net x1 x2
            if {$side eq "above"} {
                lappend ::core::chan([expr {$k + 1}],taps) [list bottom $kind $net $x1 $x2]
            } else {
                lappend ::core::chan($k,taps) [list top $kind $net $x1 $x2]
            }
        }
    }

    # dry pass: each channel's nets and order
    for {set k 0} {$k < $n} {incr k} { core_place_line $k 0.0 1 }
    for {set c 0} {$c <= $n} {incr c} {
        foreach tap $::core::chan($c,taps) {
            core_stub $c [lindex $tap 2] [lindex $tap 3] [lindex $tap 4] 0 0
        }
        core_order $c
        set ::core::chan($c,stubs) {}
    }
    for {set k 0} {$k < $n} {incr k} { set ::core::line([lindex $::core::lines $k],gates) {} }

    # vertical placement
    set y 0.0
    for {set k 0} {$k < $n} {incr k} {
        set name [lindex $::core::lines $k]
        set ::core::chan_y($k) $y
        set y [expr {$y + [core_chan_height $k]}]
        lassign [core_extent $name] below above
        set ::core::line($name,y1) $y
        if {$::core::line($name,kind) eq "h"} { set ref [expr {$y + $below}] } else { set ref $y }
        set ::core::line($name,ref) $ref
        set y [expr {$y + $below + $above}]
        set ::core::line($name,y2) $y
    }
    set ::core::chan_y($n) $y
    set ::core::height [expr {$y + [core_chan_height $n]}]

    # the top channel grows until the lines beside the bias block's slot
    # fill the slot's length
    set slot [expr {$::core::line($::core::slot_line,y1) + $::column::bias_len}]
    if {$::core::height < $slot} {
        set ::core::chan($n,zonetop) [expr {[core_zone $n top] + $slot - $::core::height}]
        set ::core::height $slot
    }

    # devices and stubs, then every channel
    for {set k 0} {$k < $n} {incr k} {
        set name [lindex $::core::lines $k]
        core_place_line $k $::core::line($name,ref) 0
    }
    set ::core::span {}
    set ::core::tapy {}
    for {set c 0} {$c <= $n} {incr c} { core_route_channel $c $::core::chan_y($c) }
}

# v lines' gate tracks: one metal2 track per gate net inside the line,
# spread over the gates' common height
proc core_gate_tracks {} {
    for {set k 0} {$k < [llength $::core::lines]} {incr k} {
        set name [lindex $::core::lines $k]
        set gates $::core::line($name,gates)
        if {[llength $gates] == 0} { continue }
        set nets {}
        set ya -1e9
        set yb 1e9
        foreach g $gates {
            lassign $g net xg y1 y2
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
            set ya [expr {max($ya, $y1)}]
            set yb [expr {min($yb, $y2)}]
        }
        set step [expr {($yb - $ya) / ([llength $nets] + 1)}]
        set i 1
        foreach net $nets {
            set yt [expr {$ya + $i * $step}]
            set ::core::gtrack($name,$net) $yt
            incr i
        }
        foreach g $gates {
            lassign $g net xg
            set yt $::core::gtrack($name,$net)
            lay_v1 $xg $yt
            dict lappend ::core::span $net [list g$k $yt $xg]
        }
    }
}

# Tracks from the spans, with the trunks' x and every extension
proc core_wires {} {
    # segments: one per channel track or gate track
    set ::core::seg {}
    dict for {net points} $::core::span {
        set bykey {}
        foreach p $points {
            lassign $p key y x
            dict lappend bykey "$key $y" $x
        }
        dict for {key xs} $bykey {
            lassign $key - y
            dict lappend ::core::seg $net [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    set trunks [core_trunks]
    set ::core::trunks $trunks
    set vddy {}
    dict for {net segs} $::core::seg {
        set t [lsearch -inline -index 0 $trunks $net]
        foreach s $segs {
            lassign $s y x1 x2
            if {$t ne ""} {
                set xt [lindex $t 1]
                set x1 [expr {min($x1, $xt)}]
                set x2 [expr {max($x2, $xt)}]
                lay_v2 $xt $y
            }
            if {$net eq "VSS"} { set x1 [lindex $::column::vss_left 0] }
            if {$net eq "VDD"} {
                set x1 6.6
                lay_v2 6.6 $y
                lay_rect metal3 0.8 [expr {$y - 0.2}] 6.6 [expr {$y + 0.2}]
                lay_v2 1.0 $y
                lappend vddy $y
            }
            lay_rect metal2 [expr {$x1 - 0.22}] [expr {$y - 0.22}] [expr {$x2 + 0.22}] [expr {$y + 0.22}]
        }
    }
    set ::core::vddy $vddy
    foreach t $trunks {
        lassign $t net xt ya yb
        lay_rect metal3 [expr {$xt - 0.2}] [expr {$ya - 0.2}] [expr {$xt + 0.2}] [expr {$yb + 0.2}]
    }
}

# x of a net's trunk
proc core_trunk {net} {
    set t [lsearch -inline -index 0 $::core::trunks $net]
    if {$t eq ""} { error "core: $net has no trunk" }
    return [lindex $t 1]
}

# ---- MIM capacitors --------------------------------------------------------------

# a MIM with its bottom plate's lower-left at (px, py), turned by angle 0
# or 180; returns its bottom plate (metal3) and top plate (metal4) in the
# core's um
proc core_mim {name w l px py angle} {
    load core_scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set cell [instance list celldef $name]
    load $cell
    select top cell
    lassign [lmap v [box values] {lay_u $v}] bx1 by1 bx2 by2
    select clear
    box values [lay_i $bx1] [lay_i $by1] [lay_i $bx2] [lay_i $by2]
    # an instance is placed by the cell's fixed box, which leaves out the
    # bottom plate's via strip
    lassign [lmap v [property FIXED_BBOX] {lay_u $v}] fx1 fy1 fx2 fy2
    select area metal3
    lassign [lmap v [select bbox] {lay_u $v}] m3x1 m3y1 m3x2 m3y2
    select clear
    box values [lay_i $bx1] [lay_i $by1] [lay_i [expr {$m3x2 - 1.0}]] [lay_i $by2]
    select area metal4
    lassign [lmap v [select bbox] {lay_u $v}] m4x1 m4y1 m4x2 m4y2
    select clear
    if {$angle == 0} {
        set x [expr {$px - $m3x1 + $fx1}]
        set y [expr {$py - $m3y1 + $fy1}]
    } else {
        set x [expr {$px - $fx2 + $m3x2}]
        set y [expr {$py - $fy2 + $m3y2}]
    }
    load core
    box values [lay_i $x] [lay_i $y] [lay_i $x] [lay_i $y]
    getcell $cell $angle
    identify $name
    select clear
    set plates {}
    foreach {a b c d} [list $m3x1 $m3y1 $m3x2 $m3y2 $m4x1 $m4y1 $m4x2 $m4y2] {
        if {$angle == 0} {
            lappend plates [list [expr {$x + $a - $fx1}] [expr {$y + $b - $fy1}] \
                [expr {$x + $c - $fx1}] [expr {$y + $d - $fy1}]]
        } else {
            lappend plates [list [expr {$x + $fx2 - $c}] [expr {$y + $fy2 - $d}] \
                [expr {$x + $fx2 - $a}] [expr {$y + $fy2 - $b}]]
        }
    }
    return $plates
}

# a via stack from metal2 up to metal4 on the left VSS rail, at the free y
# nearest y0 (VDD crosses the rail on metal3 at every VDD track)
proc core_rail_stack {y0} {
    set x [expr {([lindex $::column::vss_left 0] + [lindex $::column::vss_left 1]) / 2.0}]
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set y [expr {$y0 + $sign * $step * 0.1}]
            set ok 1
            foreach v $::core::vddy {
                if {abs($v - $y) < 1.0} { set ok 0; break }
            }
            if {$ok} {
                lay_v2 $x $y
                lay_v3 $x $y
                return [list $x $y]
            }
        }
    }
    error "core: no free place on the VSS rail near $y0"
}

# ---- Floorplan -------------------------------------------------------------------

snap internal
cellname create core_scratch
cellname create core
load core
box values -2000 -2000 200000 200000
select area
delete
select clear

# Sensor end first: IN, the input device with Cf beside it, the pair rows
# with the mirror bank and M4, the followers; then the tail, the fold with
# its resistor array, the load and bias branches, the decoupling caps, and
# last the narrow lines beside the bias block's slot.
set cf_room 13.0
core_line Lin h up;     core_gap Lin $cf_room; csa_input Lin
core_line Lrowb v;      krum_row_b Lrowb
core_line Lrowa v;      krum_row_a Lrowa
core_line Lfol h up;    krum_followers Lfol
core_line Ltail v;      krum_tail Ltail; core_gap Ltail 0.6; csa_fold_filter Ltail
core_line Lfold h up;   csa_fold Lfold
core_line Lres v;       core_gap Lres 3.6; csa_resistors Lres
core_line Lnl h down;   csa_load Lnl
core_line Lnb h down;   csa_bias Lnb
core_line Lci h up;     krum_integrator Lci 3 XCI1
core_line Lc2 h up;     krum_integrator Lc2 2 XCI2; krum_ikrum_cap Lc2 XCK1
core_line Lc3 h up;     csa_caps_nbf Lc3; krum_ikrum_cap Lc3 XCK2
core_line Lc4 h up;     csa_caps_ncf Lc4
core_line Lc5 h up;     krum_caps Lc5; csa_caps_ncasc Lc5
core_line Lcp1 h up;    csa_caps_pbf Lcp1 XCP1
core_line Lcp2 h up;    csa_caps_pbf Lcp2 XCP2
core_line Lcp3 h up;    csa_caps_pbf Lcp3 XCP3
core_line Lct h up;     krum_tail_caps Lct; csa_caps_pcasc Lct
core_line Ltop v;       krum_filters Ltop; core_gap Ltop 2.0; csa_filters Ltop
                        core_gap Ltop 2.0; krum_bias_filter Ltop
core_line Lib h up;     csa_diode Lib
set ::core::slot_line Ltop

# ---- Taps ------------------------------------------------------------------------

proc core_whole {line} {
    set items $::core::line($line,items)
    return [core_span $line [dict get [lindex $items 0] name] [dict get [lindex $items end] name]]
}

# Every diffusion lies within 15 um of a tap of its kind, so lines taller
# than that get a tap strip on both sides.
foreach side {below above} { core_tap Lin $side p VSS {*}[core_whole Lin] }
foreach {line side} {Lrowb below Lrowb above Lrowa above} {
    set row [expr {$line eq "Lrowa" ? "A" : "B"}]
    set m [expr {$line eq "Lrowa" ? "a" : "b"}]
    core_tap $line $side n TAIL {*}[core_span $line XD${row}1 XD${row}2]
    set last [expr {$line eq "Lrowa" ? "XDUM2a" : "XM4f"}]
    core_tap $line $side p VSS {*}[core_span $line XDUM1$m $last]
}
core_tap Lfol above p VSS {*}[core_whole Lfol]
foreach side {below above} { core_tap Ltail $side n VDD {*}[core_whole Ltail] }
foreach side {below above} { core_tap Lfold $side n VDD {*}[core_whole Lfold] }
core_tap Lnl above p VSS {*}[core_whole Lnl]
core_tap Lnb above p VSS {*}[core_whole Lnb]
foreach line {Lci Lc2 Lc3 Lc4 Lc5} {
    foreach side {below above} { core_tap $line $side p VSS {*}[core_whole $line] }
}
foreach line {Lcp1 Lcp2 Lcp3 Lct} {
    foreach side {below above} { core_tap $line $side n VDD {*}[core_whole $line] }
}
foreach side {below above} {
    core_tap Ltop $side n VREFK {*}[core_span Ltop XRVa XRVd]
    core_tap Ltop $side n IBCSA {*}[core_span Ltop XRBa XRBb]
    core_tap Ltop $side n NCASC {*}[core_span Ltop XRCa XRCc]
    core_tap Ltop $side n IBCSA {*}[core_span Ltop XRNa XRNb]
}
core_tap Lib above p VSS {*}[core_whole Lib]

# ---- Lines, channels and trunks ------------------------------------------------------

# IN takes the lowest track, so that its port drops straight to the sensor
# end; both end channels keep metal 1 um clear of the ends for the next
# block, the top one also under FB's and CSAOUT's vias
load core
dict set ::core::force order0 {IN}
set ::core::chan(0,zonebottom) 1.2
set ::core::chan([llength $::core::lines],zonetop) 2.2
set x_in [col_x IN]
set x_fb [col_x FB]
set x_out [col_x CSAOUT]
dict set ::core::force xIN 8.0
dict set ::core::force xFB $x_fb
dict set ::core::force xCSAOUT $x_out
core_draw
set H $::core::height
set yslot $::core::line(Ltop,y1)
core_block [expr {[lindex $::column::bias_slot 0] - 0.4}] $yslot 80.0 [expr {$H + 10.0}]
core_block -10.0 [expr {$H - 1.0}] 80.0 [expr {$H + 10.0}]

# Cf beside the input device, top plate to IN on the left, bottom plate
# reaching FB's trunk on the right
set ycf [expr {($::core::line(Lin,y1) + $::core::line(Lin,y2)) / 2.0 - 5.23}]
lassign [core_mim XCf 8.6 8.6 10.0 $ycf 0] cf_bottom cf_top
core_block {*}$cf_bottom 1.2
lassign $cf_bottom bx1 by1 bx2 by2
lay_rect metal3 $bx2 [expr {($by1 + $by2) / 2.0 - 1.0}] [expr {$x_fb + 0.2}] [expr {($by1 + $by2) / 2.0 + 1.0}]
lassign $cf_top tx1 ty1 tx2 ty2
set ycf_in [expr {($ty1 + $ty2) / 2.0}]
lay_rect metal4 7.7 [expr {$ycf_in - 1.0}] [expr {$tx1 + 0.5}] [expr {$ycf_in + 1.0}]
lay_v3 8.0 $ycf_in
dict set ::core::pins IN [list [list 8.0 $ycf_in]]

# Output load: 1 pF MIM over the fold source's decoupling, turned so that
# its bottom plate's metal4 strip faces the VSS rail
set ycl [expr {($::core::line(Lcp2,y1) + $::core::line(Lcp2,y2)) / 2.0 - 12.0}]
lassign [core_mim XCL 22.2 22.2 [expr {$x_out + 1.6}] $ycl 180] cl_bottom cl_top
core_block {*}$cl_bottom 1.2
lassign $cl_bottom lx1 ly1 lx2 ly2
lassign $cl_top ux1 uy1 ux2 uy2
set ycl_out [expr {$ly2 + 1.0}]
lay_rect metal4 [expr {($ux1 + $ux2) / 2.0 - 1.0}] [expr {$uy2 - 0.5}] [expr {($ux1 + $ux2) / 2.0 + 1.0}] [expr {$ycl_out + 0.3}]
lay_rect metal4 [expr {$x_out - 0.3}] [expr {$ycl_out - 0.3}] [expr {($ux1 + $ux2) / 2.0 + 1.0}] [expr {$ycl_out + 0.3}]
lay_v3 $x_out $ycl_out
dict set ::core::pins CSAOUT [list [list $x_out $ycl_out] [list $x_out [expr {$H - 1.3}]]]
dict set ::core::pins FB [list [list $x_fb [expr {($by1 + $by2) / 2.0}]] [list $x_fb [expr {$H - 1.3}]]]

core_gate_tracks
core_wires

# ---- Rails, wells, supplies ------------------------------------------------------

col_rails 0 $H

# pair: one well over both rows on TAIL, the same enclosure on both sides
lassign [core_span Lrowa XDA1 XDA2] px1 px2
lay_rect nwell [expr {$px1 - 1.0}] [expr {$::core::line(Lrowb,y1) - 1.2}] \
    [expr {$px2 + 1.0}] [expr {$::core::line(Lrowa,y2) + 1.2}]

# VDD: the tail with the fold source, and the pfet caps, each one well
proc core_vdd_well {first last} {
    set wx1 1e9
    set wx2 -1e9
    set on 0
    foreach line $::core::lines {
        if {$line eq $first} { set on 1 }
        if {$on} {
            lassign [core_whole $line] a b
            set wx1 [expr {min($wx1, $a)}]
            set wx2 [expr {max($wx2, $b)}]
        }
        if {$line eq $last} { break }
    }
    lay_rect nwell [expr {$wx1 - 0.8}] [expr {$::core::line($first,y1) - 1.2}] \
        [expr {$wx2 + 0.8}] [expr {$::core::line($last,y2) + 1.2}]
}
core_vdd_well Ltail Lfold
core_vdd_well Lcp1 Lct
foreach {first last} {XRVa XRVd XRBa XRBb XRCa XRCc XRNa XRNb} {
    lassign [core_span Ltop $first $last] wx1 wx2
    lay_rect nwell [expr {$wx1 - 0.8}] [expr {$::core::line(Ltop,y1) - 1.2}] \
        [expr {$wx2 + 0.8}] [expr {$::core::line(Ltop,y2) + 1.2}]
}

# XCL's bottom plate to the VSS rail on metal4
lassign [core_rail_stack [expr {$ly1 + 3.0}]] sx sy
lay_rect metal4 [expr {$sx - 0.3}] [expr {$sy - 0.8}] [expr {$lx1 + 1.0}] [expr {$sy + 0.8}]

# ---- Shield and fill block ---------------------------------------------------------

# metal5 on VSS over Cf, the input device and IN's wiring up to the pair's
# middle channel
set xs [expr {$x_fb + 4.0}]
foreach s [dict get $::core::seg IN] { set xs [expr {max($xs, [lindex $s 2] + 1.5)}] }
set shield [list 3.3 1.2 $xs $::core::line(Lrowa,y1)]
lay_rect metal5 {*}$shield
lassign [core_rail_stack 4.0] sx sy
lay_v4 $sx $sy

# fill stays out of the matched groups
proc core_fillblock {line first last {pad 1.0}} {
    lassign [core_span $line $first $last] x1 x2
    lay_rect fillblock [expr {$x1 - $pad}] [expr {$::core::line($line,y1) - $pad}] \
        [expr {$x2 + $pad}] [expr {$::core::line($line,y2) + $pad}]
}
core_fillblock Lin XIN XIN
core_fillblock Lrowa XDA1 XDUM2a
core_fillblock Lrowb XDB1 XDUM2b
core_fillblock Lfol XDF1 XDS2
core_fillblock Lres XR XR

# ---- Ports -----------------------------------------------------------------------

set w2 [expr {$::column::port_w / 2.0}]
set yin [dict get $::core::chan(0,track) IN]
lay_rect metal2 [expr {$x_in - $w2}] 0 [expr {$x_in + $w2}] $yin
lay_label IN metal2 [expr {$x_in - $w2}] 0 [expr {$x_in + $w2}] 0.6 1

foreach {name x index} [list CSAOUT $x_out 2 FB $x_fb 3] {
    lay_v2 $x [expr {$H - 1.3}]
    lay_rect metal2 [expr {$x - $w2}] [expr {$H - 1.52}] [expr {$x + $w2}] $H
    lay_label $name metal2 [expr {$x - $w2}] [expr {$H - 0.6}] [expr {$x + $w2}] $H $index
}

# pins for the column's IKRUM track and the bias block: a track of the net
# carried on to the edge, its last um as wide as a port
proc core_pin {net key xedge index} {
    set y ""
    foreach s [dict get $::core::seg $net] {
        lassign $s ys x1 x2
        if {$key eq "gate"} {
            if {abs($ys - $::core::gtrack(Lrowa,$net)) < 0.01} { set y $ys; set xs $x2 }
        } elseif {$ys > $key} {
            set y $ys
            set xs $x2
        }
    }
    if {$y eq ""} { error "core: no track of $net for its pin" }
    set w2 [expr {$::column::port_w / 2.0}]
    lay_rect metal2 $xs [expr {$y - 0.22}] $xedge [expr {$y + 0.22}]
    lay_rect metal2 [expr {$xedge - 1.0}] [expr {$y - $w2}] $xedge [expr {$y + $w2}]
    lay_label $net metal2 [expr {$xedge - 0.6}] [expr {$y - $w2}] $xedge [expr {$y + $w2}] $index
    return $y
}
set y_ikrum [core_pin IKRUM gate [lindex $::column::inner 1] 5]
set slot_x [lindex $::column::bias_slot 0]
core_pin VREFK $yslot $slot_x 4
core_pin IBCSA $yslot $slot_x 6

set ymid [expr {$H / 2.0}]
lassign $::column::vdd_left a b
lay_label VDD metal2 $a [expr {$ymid - 1.0}] $b [expr {$ymid + 1.0}] 7
lassign $::column::vss_left a b
lay_label VSS metal2 $a [expr {$ymid - 1.0}] $b [expr {$ymid + 1.0}] 8

# ---- Save ------------------------------------------------------------------------

catch {cellname delete core_scratch}
puts [format "core: 100.0 x %.2f um, bias slot from y = %.2f, IKRUM pin at y = %.2f" $H $yslot $y_ikrum]
file mkdir $out
cd $out
lay_save_tree core
quit -noprompt
