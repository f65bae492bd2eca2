# ------------------------------------------------------------------------------
# helpers.tcl  Paint, via and label helpers of the drawn blocks, and the
#              geometry of the channel column that every block is drawn for
# ------------------------------------------------------------------------------
# Units are um. Magic's internal grid on sky130 is 5 nm (200 units a um);
# every coordinate is rounded to it.

# ---- Units and paint -----------------------------------------------------------

proc lay_i {um} { return [expr {int(round($um * 200.0))}] }
proc lay_u {internal} { return [expr {$internal / 200.0}] }

# rectangle of one layer; the corners may come in either order
proc lay_rect {layer x1 y1 x2 y2} {
    box values [lay_i [expr {min($x1, $x2)}]] [lay_i [expr {min($y1, $y2)}]] \
        [lay_i [expr {max($x1, $x2)}]] [lay_i [expr {max($y1, $y2)}]]
    paint $layer
}

# ---- Vias ------------------------------------------------------------------------

# square contact with its two metals, centred at (x, y): half is half the
# contact's drawn size (Magic draws a contact as its area, cut plus the
# lower metal's enclosure), mhalf half the metals' size
proc lay_via {cut lo hi half mhalf x y} {
    lay_rect $lo [expr {$x - $mhalf}] [expr {$y - $mhalf}] [expr {$x + $mhalf}] [expr {$y + $mhalf}]
    lay_rect $hi [expr {$x - $mhalf}] [expr {$y - $mhalf}] [expr {$x + $mhalf}] [expr {$y + $mhalf}]
    lay_rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc lay_mcon {x y} {
    lay_rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    lay_rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc lay_v1 {x y} { lay_via via1 metal1 metal2 0.13 0.19 $x $y }
proc lay_v2 {x y} { lay_via via2 metal2 metal3 0.14 0.22 $x $y }
proc lay_v3 {x y} { lay_via via3 metal3 metal4 0.16 0.3 $x $y }
# via4 is at least 1.18 um in Magic (cut 0.8 with metal4's enclosure);
# metal5 is at least 1.6 um wide
proc lay_v4 {x y} {
    lay_rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    lay_rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    lay_rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}
proc lay_v12 {x y} { lay_v1 $x $y; lay_v2 $x $y }
proc lay_v23 {x y} { lay_v2 $x $y; lay_v3 $x $y }

# ---- Labels and ports ------------------------------------------------------------

# a port: the metal under the label, the label, and its index in the
# schematic's pin order
proc lay_label {name layer x1 y1 x2 y2 index} {
    lay_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---- Cells and instances ---------------------------------------------------------

# an instance of a saved or loaded cell with its lower-left corner at (x, y)
proc lay_place {cell name x y} {
    box values [lay_i $x] [lay_i $y] [lay_i $x] [lay_i $y]
    getcell $cell
    identify $name
    select clear
}

# move an instance by (dx, dy) um; gencell leaves its lower-left corner at the box
proc lay_move {name dx dy} {
    select cell $name
    set x [lay_i $dx]
    set y [lay_i $dy]
    if {$x > 0} { move e $x } elseif {$x < 0} { move w [expr {-$x}] }
    if {$y > 0} { move n $y } elseif {$y < 0} { move s [expr {-$y}] }
    select clear
}

# bounding box of a cell, in um
proc lay_bbox {cell} {
    load $cell
    select top cell
    set bbox [lmap v [box values] {lay_u $v}]
    select clear
    return $bbox
}

# save a cell and every cell under it into the current directory
# (`writeall force` tries to save "(UNNAMED)")
proc lay_save_tree {top} {
    set cells {}
    set queue [list $top]
    while {[llength $queue] > 0} {
        set cell [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[lsearch -exact $cells $cell] >= 0} { continue }
        lappend cells $cell
        foreach child [cellname list children $cell] { lappend queue $child }
    }
    foreach cell $cells {
        load $cell
        save $cell
    }
}

# ---- The channel column ------------------------------------------------------------
# Channels tile side by side at a 100 um pitch; every block is drawn for one
# column, x from 0 to 100, y along the column from the sensor end (y = 0 at
# the block's own lower end) towards OUT. Nothing enters from a long edge:
#   - rails on metal1 and metal2 along both long edges, the same on both, so
#     that columns tile shifted or mirrored: VDD at the very edge (half a
#     rail, merged with the neighbour's into 4 um), VSS inside it;
#   - the track corridor between the interior and the right-hand VSS rail:
#     metal3 tracks for the lines common to every channel, and a group of
#     each channel's own lines with a VSS shield on both sides of each,
#     next to the rail, as far as the column allows from IN, FB, INTEG
#     and SUM. Blocks keep the corridor free on every layer; the column
#     draws the tracks over the blocks' whole length;
#   - the interior for the block's devices and wiring.
namespace eval column {
    variable pitch    100.0
    # rails: {x1 x2} on metal1 and metal2, left and right
    variable vdd_left  {0.0 2.0}
    variable vss_left  {2.6 5.6}
    variable vss_right {94.4 97.4}
    variable vdd_right {98.0 100.0}
    # interior: devices and their wiring from x1 to x2
    variable inner     {6.2 73.0}
    # metal3 tracks, 0.4 um wide: centre x of each line
    variable track_w   0.4
    variable shared    {VTH 79.7 VTP 78.8 VREF 77.9 PK3 77.0 PK2 76.1 PK1 75.2 PK0 74.3}
    variable own       {TP 92.6 TRIM4 91.0 TRIM3 89.4 TRIM2 87.8 TRIM1 86.2 TRIM0 84.6 IBIAS 83.0 IKRUM 81.4}
    # VSS shields beside every line of the group, at 0.8 um pitch
    variable shields   {93.4 91.8 90.2 88.6 87.0 85.4 83.8 82.2 80.6}
    # ports shared between abutting blocks (metal2, 0.6 um wide stubs that
    # reach the block's end): the core's two ends and the shaper's lower end
    variable port_w    0.6
    variable ports     {FB 26.0 CSAOUT 29.0 SHFB 26.0 SHOUT 29.0 IBSH 60.0 IN 13.0}
    # bias block's place beside the core, at the core's top end, next to the
    # corridor: {x1 x2} and its length; the core keeps it empty
    variable bias_slot {48.0 73.0}
    variable bias_len  40.0
}

# x of a track, shield group line or end port by name
proc col_x {name} {
    foreach list [list $::column::shared $::column::own $::column::ports] {
        if {[dict exists $list $name]} { return [dict get $list $name] }
    }
    error "column: no track or port named $name"
}

# both pairs of rails from y1 to y2, their metals joined by via1 every 2 um
proc col_rails {y1 y2} {
    foreach rail [list $::column::vdd_left $::column::vss_left $::column::vss_right $::column::vdd_right] {
        lassign $rail x1 x2
        lay_rect metal1 $x1 $y1 $x2 $y2
        lay_rect metal2 $x1 $y1 $x2 $y2
        set n [expr {int(floor(($x2 - $x1 - 0.4) / 0.8))}]
        for {set y [expr {$y1 + 0.6}]} {$y < $y2 - 0.5} {set y [expr {$y + 2.0}]} {
            for {set k 0} {$k <= $n} {incr k} {
                set x [expr {$x1 + 0.2 + 0.19 + $k * 0.8}]
                if {$x + 0.19 > $x2 - 0.01} { break }
                lay_v1 $x $y
            }
        }
    }
}

# the corridor's tracks and shields from y1 to y2; the shields are tied to
# the right-hand VSS rail by metal2 straps under the group at both ends
proc col_corridor {y1 y2} {
    set h [expr {$::column::track_w / 2.0}]
    foreach {name x} [concat $::column::shared $::column::own] {
        lay_rect metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    }
    foreach x $::column::shields {
        lay_rect metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    }
    set xin [expr {[lindex $::column::shields end] - 0.22}]
    set xr  [lindex $::column::vss_right 1]
    foreach y [list [expr {$y1 + 1.0}] [expr {$y2 - 1.0}]] {
        lay_rect metal2 $xin [expr {$y - 0.3}] $xr [expr {$y + 0.3}]
        foreach x $::column::shields { lay_v2 $x $y }
    }
}

# a block's pin for a track is a metal2 stub ending at the interior's right
# edge; the column joins it to its track with metal2 and a via2
proc col_tap {name y} {
    set x [col_x $name]
    set x0 [lindex $::column::inner 1]
    lay_rect metal2 [expr {$x0 - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
    lay_v2 $x $y
}

# VSS on metal5 along both long edges, over the VDD half rail and the VSS
# rail, so that abutted columns share VSS as they share VDD
proc col_edge_vss {y1 y2} {
    lay_rect metal5 0.0 $y1 [lindex $::column::vss_left 1] $y2
    lay_rect metal5 [lindex $::column::vss_right 0] $y1 $::column::pitch $y2
}

# end cap of the column, from y over cap_len: rails and tracks carried on,
# the two VDD rails joined by a metal4 strap and the two VSS rails (with the
# metal5 edges) by a metal5 strap
namespace eval column { variable cap_len 6.0 }
proc col_end_cap {y} {
    set y2 [expr {$y + $::column::cap_len}]
    col_rails $y $y2
    set yd [expr {$y + 1.1}]
    lay_rect metal4 0.0 [expr {$yd - 0.5}] $::column::pitch [expr {$yd + 0.5}]
    foreach rail [list $::column::vdd_left $::column::vdd_right] {
        set x [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
        lay_v23 $x $yd
    }
    set ys [expr {$y + 3.5}]
    lay_rect metal5 0.0 [expr {$ys - 0.9}] $::column::pitch [expr {$ys + 0.9}]
    foreach rail [list $::column::vss_left $::column::vss_right] {
        set x [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
        lay_v23 $x $ys
        lay_v4 $x $ys
    }
}
