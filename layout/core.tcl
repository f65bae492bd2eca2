# ------------------------------------------------------------------------------
# core.tcl  Charge amplifier core: csa, Krummenacher network and Cf
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set out  [file normalize [file join $here .. build layout]]
source [file join $here csa.tcl]
source [file join $here krummenacher.tcl]

# ---- Helpers -------------------------------------------------------------------

proc core_rect {layer x1 y1 x2 y2} { krum_rect $layer $x1 $y1 $x2 $y2 }

# Box of a cell in um
proc core_bbox {cell} {
    load $cell
    select top cell
    set bbox [lmap v [box values] {krum_u $v}]
    select clear
    return $bbox
}

# Centre y and x extent of a port label in a cell, in the cell's own um
proc core_pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [lmap v [box values] {krum_u $v}] x1 y1 x2 y2
    return [list [expr {($y1 + $y2) / 2.0}] $x1 $x2 $y1 $y2]
}

proc core_via3 {x y} {
    core_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    core_rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    core_rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Move an instance by um; gencell leaves its lower-left corner at the origin
proc core_move {name dx dy} {
    select cell $name
    set x [krum_i $dx]
    set y [krum_i $dy]
    if {$x > 0} { move e $x } elseif {$x < 0} { move w [expr {-$x}] }
    if {$y > 0} { move n $y } elseif {$y < 0} { move s [expr {-$y}] }
    select clear
}

proc core_place {cell name x y} {
    box values [krum_i $x] [krum_i $y] [krum_i $x] [krum_i $y]
    getcell $cell
    identify $name
    select clear
}

# ---- Cells ---------------------------------------------------------------------

snap internal
draw_csa
draw_krummenacher

lassign [core_bbox csa] cx1 cy1 cx2 cy2
lassign [core_bbox krummenacher] kx1 ky1 kx2 ky2
foreach name {IN CSAOUT IBCSA} { set csa_pin($name) [core_pin csa $name] }
lassign [core_pin csa VSS] - - - vss_y1 vss_y2
lassign [core_pin csa VDD] - - - vdd_y1 vdd_y2
foreach name {IN FB NBIAS IKRUM VREFK VDD} { set krum_pin($name) [core_pin krummenacher $name] }

# ---- Floorplan -----------------------------------------------------------------

# The csa keeps its own origin. The Krummenacher cell sits to its left with
# its IN pin level with the csa's IN, so IN is one straight wire; Cf hangs
# below that wire, between the two cells, next to the csa's input device.
cellname create core
load core
set gap 26.0
set yin [lindex $csa_pin(IN) 0]
set kdx [expr {$cx1 - $gap - $kx2}]
set kdy [expr {$yin - [lindex $krum_pin(IN) 0]}]
core_place csa Xcsa $cx1 $cy1
core_place krummenacher Xkrum [expr {$kx1 + $kdx}] [expr {$ky1 + $kdy}]
set xk [expr {$kx2 + $kdx}]
foreach name [array names krum_pin] {
    set krum_y($name) [expr {[lindex $krum_pin($name) 0] + $kdy}]
}

# Cf: top plate (metal4) on IN, bottom plate (metal3) on FB
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCf w 8.6 l 8.6
set capcell [instance list celldef XCf]
load $capcell
select top cell
lassign [lmap v [box values] {krum_u $v}] fx1 fy1 fx2 fy2
box values [krum_i $fx1] [krum_i $fy1] [krum_i [expr {$fx2 - 1.0}]] [krum_i $fy2]
select clear
select area metal4
lassign [lmap v [select bbox] {krum_u $v}] tx1 ty1 tx2 ty2
select clear
load core
set capx [expr {$cx1 - 7.0 - $fx2}]
set capy [expr {$krum_y(FB) - 1.0 - $fy2}]
core_move XCf [expr {$capx + $fx1}] [expr {$capy + $fy1}]
set plate_top [expr {$capy + $fy2}]

# ---- Wires ---------------------------------------------------------------------

set xfb  [expr {$capx + $fx1 + 1.0}]
set xin  [expr {$capx + ($tx1 + $tx2) / 2.0}]
set xnb  [expr {$xk + 3.5}]
set xvdd [expr {$xk + 5.0}]

# IN: straight from the Krummenacher pin to the csa; the top plate leaves
# on metal4 and steps down through vias clear of the bottom plate
core_rect metal2 $xk [expr {$yin - 0.2}] [expr {$cx1 + 0.3}] [expr {$yin + 0.2}]
set yv3 [expr {$plate_top + 1.8}]
core_rect metal4 [expr {$xin - 0.3}] [expr {$capy + $ty2 - 0.5}] [expr {$xin + 0.3}] $yv3
core_via3 $xin $yv3
core_rect metal3 [expr {$xin - 0.2}] $yv3 [expr {$xin + 0.2}] $yin
krum_via2 $xin $yin

# FB: from the Krummenacher pin onto the bottom plate
set yfb $krum_y(FB)
core_rect metal2 $xk [expr {$yfb - 0.2}] $xfb [expr {$yfb + 0.2}]
krum_via2 $xfb $yfb
core_rect metal3 [expr {$xfb - 0.2}] [expr {$plate_top - 0.5}] [expr {$xfb + 0.2}] $yfb

# IBCSA: Krummenacher NBIAS pin to the csa's bias input, one metal3 jog
set ynb $krum_y(NBIAS)
set yib [lindex $csa_pin(IBCSA) 0]
core_rect metal2 $xk [expr {$ynb - 0.2}] $xnb [expr {$ynb + 0.2}]
krum_via2 $xnb $ynb
core_rect metal3 [expr {$xnb - 0.2}] $ynb [expr {$xnb + 0.2}] $yib
krum_via2 $xnb $yib
core_rect metal2 $xnb [expr {$yib - 0.2}] [expr {$cx1 + 0.3}] [expr {$yib + 0.2}]

# VDD: Krummenacher pin to the csa's top rail
set yk $krum_y(VDD)
set yr [expr {($vdd_y1 + $vdd_y2) / 2.0}]
core_rect metal2 $xk [expr {$yk - 0.2}] $xvdd [expr {$yk + 0.2}]
krum_via2 $xvdd $yk
core_rect metal3 [expr {$xvdd - 0.2}] $yk [expr {$xvdd + 0.2}] $yr
krum_via2 $xvdd $yr
core_rect metal2 $xvdd [expr {$yr - 0.5}] [expr {$cx1 + 0.5}] [expr {$yr + 0.5}]

# VSS: the guard ring's right side to the csa's bottom rail, on metal1
set xr [expr {$xk - 0.5}]
set ykb [expr {$ky1 + $kdy}]
core_rect metal1 [expr {$xr - 0.165}] $vss_y1 [expr {$cx1 + 0.5}] $vss_y2
core_rect metal1 [expr {$xr - 0.165}] [expr {min($vss_y1, $ykb + 0.5)}] [expr {$xr + 0.165}] \
    [expr {max($vss_y2, $ykb + 1.0)}]

# ---- Ports ---------------------------------------------------------------------

set ycsa [lindex $csa_pin(CSAOUT) 0]
krum_label IN     metal2 [expr {$cx1 - 2.0}] [expr {$yin - 0.2}] $cx1 [expr {$yin + 0.2}] 1
krum_label CSAOUT metal2 [expr {$cx1 - 1.5}] [expr {$ycsa - 0.2}] [expr {$cx1 + 0.3}] [expr {$ycsa + 0.2}] 2
krum_label FB     metal2 $xk [expr {$yfb - 0.2}] [expr {$xk + 2.0}] [expr {$yfb + 0.2}] 3
foreach {name index} {VREFK 4 IKRUM 5} {
    set y $krum_y($name)
    krum_label $name metal2 $xk [expr {$y - 0.2}] [expr {$xk + 2.0}] [expr {$y + 0.2}] $index
}
krum_label IBCSA  metal2 [expr {$cx1 - 2.0}] [expr {$yib - 0.2}] $cx1 [expr {$yib + 0.2}] 6
krum_label VDD    metal2 [expr {$cx1 - 2.0}] [expr {$yr - 0.5}] $cx1 [expr {$yr + 0.5}] 7
krum_label VSS    metal1 [expr {$cx1 - 2.0}] $vss_y1 $cx1 $vss_y2 8

# ---- Save ----------------------------------------------------------------------

file mkdir $out
cd $out
load core
set cells {}
set queue {core}
while {[llength $queue] > 0} {
    set cell [lindex $queue 0]
    set queue [lrange $queue 1 end]
    if {[lsearch -exact $cells $cell] >= 0} { continue }
    lappend cells $cell
    foreach child [cellname list children $cell] {
        lappend queue $child
    }
}
foreach cell $cells {
    load $cell
    save $cell
}
quit -noprompt
