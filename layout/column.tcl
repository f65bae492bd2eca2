# ------------------------------------------------------------------------------
# column.tcl  Channel column: core and shaper abutted, with the tracks
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set out  [file normalize [file join $here .. build layout]]
source [file join $here helpers.tcl]

# label box {x1 y1 x2 y2} of a port in a saved block, in the block's own um
proc column_pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    set pin [lmap v [box values] {lay_u $v}]
    select clear
    return $pin
}

# ---- Blocks ----------------------------------------------------------------------

cd $out
snap internal
lassign [lay_bbox core] kx1 ky1 kx2 ky2
lassign [lay_bbox shaper] sx1 sy1 sx2 sy2
foreach {cell x1 x2} [list core $kx1 $kx2 shaper $sx1 $sx2] {
    if {abs($x1) > 0.001 || abs($x2 - $column::pitch) > 0.001} {
        error "column: $cell spans x $x1 to $x2, not the column's 0 to $column::pitch"
    }
}
set core_pins {}
foreach name {IN FB CSAOUT VREFK IBCSA IKRUM} { dict set core_pins $name [column_pin core $name] }
set shaper_pins {}
foreach name {CSAOUT SHOUT SHFB IBSH VREF PK3 PK2 PK1 PK0} { dict set shaper_pins $name [column_pin shaper $name] }

# the shaper's lower end on the core's top end
cellname create column
load column
set hcore [expr {$ky2 - $ky1}]
set hshaper [expr {$sy2 - $sy1}]
set yend [expr {$hcore + $hshaper}]
set top [expr {$yend + $column::cap_len}]
lay_place core Xcore 0 0
lay_place shaper Xshaper 0 $hcore

# ---- Supplies --------------------------------------------------------------------

col_end_cap $yend
col_edge_vss 0 $top

# ---- Tracks ----------------------------------------------------------------------

col_corridor 0 $top
proc tap_pin {pins name dy} {
    lassign [dict get $pins $name] x1 y1 x2 y2
    col_tap $name [expr {($y1 + $y2) / 2.0 + $dy}]
}
tap_pin $core_pins IKRUM [expr {-$ky1}]
foreach name {VREF PK3 PK2 PK1 PK0} { tap_pin $shaper_pins $name [expr {$hcore - $sy1}] }

# ---- Ports -----------------------------------------------------------------------

# a port of the column over a block's pin, moved by dy into the column
proc column_port {pins name dy index {layer metal2}} {
    lassign [dict get $pins $name] x1 y1 x2 y2
    lay_label $name $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] $index
}
set dcore [expr {-$ky1}]
set dshaper [expr {$hcore - $sy1}]
column_port $core_pins IN $dcore 1
column_port $core_pins FB $dcore 2
column_port $core_pins CSAOUT $dcore 3
# the shaper's outputs carried through the end cap
set w [expr {$column::port_w / 2.0}]
foreach {name index} {SHOUT 4 SHFB 5} {
    set x [col_x $name]
    lay_rect metal2 [expr {$x - $w}] [expr {$yend - 0.5}] [expr {$x + $w}] $top
    lay_label $name metal2 [expr {$x - $w}] [expr {$top - 1.0}] [expr {$x + $w}] $top $index
}
column_port $core_pins VREFK $dcore 6
column_port $core_pins IBCSA $dcore 7
column_port $shaper_pins IBSH $dshaper 8

# the tracks' ports at the column's top end
set index 9
set h [expr {$column::track_w / 2.0}]
foreach name {VTH VTP VREF PK3 PK2 PK1 PK0 TP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS IKRUM} {
    set x [col_x $name]
    lay_label $name metal3 [expr {$x - $h}] [expr {$top - 2.0}] [expr {$x + $h}] [expr {$top - 0.5}] $index
    incr index
}
lassign $column::vdd_left x1 x2
lay_label VDD metal2 $x1 [expr {$top - 3.0}] $x2 [expr {$top - 0.5}] $index
incr index
lassign $column::vss_left x1 x2
lay_label VSS metal2 $x1 [expr {$top - 3.0}] $x2 [expr {$top - 0.5}] $index

# ---- Save ------------------------------------------------------------------------

select top cell
puts "column: core $hcore um, shaper $hshaper um, end cap $column::cap_len um, column $column::pitch x $top um"
save column
quit -noprompt
