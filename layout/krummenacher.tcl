# ------------------------------------------------------------------------------
# krummenacher.tcl  Krummenacher feedback network's devices in the core's lines
# ------------------------------------------------------------------------------
# Each proc adds one group of cells/krummenacher.spice to a line of the
# core (layout/core.tcl) at the line's cursor. Long pieces (l = 20) are
# turned so that a row of them fits the column.

# ---- Pair, IKRUM mirror bank and M4 --------------------------------------------

# The pair's four-piece stacks are ordered by stack position in both rows,
#   upper row   D  M1a M2a M2b M1b  D
#   lower row   D  M2c M1c M1d M2d  D
# so that a drain piece of M1 sits beside a drain piece of M2 and each
# device's pieces weigh alike about the centre. The dummies hold gate, drain
# and source on TAIL, the well's own net: on VDD they would forward-bias
# into the well and load TAIL with their gates.
namespace eval krum {
    variable pair_a {XM1a SHIFTREF IN m1_1 XM2a SHIFTFB INTEG m2_1 XM2b SHIFTFB m2_2 m2_1 XM1b SHIFTREF m1_2 m1_1}
    variable pair_b {XM2c SHIFTFB m2_3 m2_2 XM1c SHIFTREF m1_3 m1_2 XM1d SHIFTREF m1_3 TAIL XM2d SHIFTFB m2_3 TAIL}
    # IKRUM mirror bank: one common-centroid row of two-piece units, upper
    # pieces in the upper row, dummies at the ends
    variable units  {DUM1 VSS KM1 PTAIL KD1 IKRUM KS INTEG KD2 IKRUM KM2 PTAIL DUM2 VSS}
    variable inner  {KM1 km1_1 KD1 kd1_1 KS ks1 KD2 kd2_1 KM2 km2_1}
    variable pitch      2.0
    variable pair_gap   3.0
}

proc krum_pair_row {line row dummyside} {
    set pfet pfet_01v8_lvt
    core_piece $line XD${row}1 $pfet 0.42 20 TAIL TAIL TAIL TAIL $dummyside
    set list [expr {$row eq "A" ? $::krum::pair_a : $::krum::pair_b}]
    foreach {name gate bottom top} $list {
        core_piece $line $name $pfet 0.42 20 $bottom $top $gate TAIL
    }
    core_piece $line XD${row}2 $pfet 0.42 20 TAIL TAIL TAIL TAIL $dummyside
    core_gap $line $::krum::pair_gap
}

proc krum_mirror_row {line half} {
    set nfet nfet_01v8_lvt
    foreach {unit drain} $::krum::units {
        if {[string match DUM* $unit]} {
            core_piece $line X${unit}$half $nfet 0.42 20 VSS VSS VSS VSS below
            continue
        }
        set node [dict get $::krum::inner $unit]
        if {$half eq "a"} {
            core_piece $line X${unit}a $nfet 0.42 20 $node $drain IKRUM
        } else {
            core_piece $line X${unit}b $nfet 0.42 20 VSS $node IKRUM
        }
    }
}

# upper row: pair and the mirror's upper pieces
proc krum_row_a {line} {
    krum_pair_row $line A below
    krum_mirror_row $line a
}

# lower row: pair, the mirror's lower pieces, then M4 with its IN end first
proc krum_row_b {line} {
    krum_pair_row $line B above
    krum_mirror_row $line b
    core_gap $line 1.0
    set nfet nfet_01v8_lvt
    foreach {name bottom top} {XM4a m4_1 IN XM4b m4_1 m4_2 XM4c m4_3 m4_2 \
                               XM4d m4_3 m4_4 XM4e m4_5 m4_4 XM4f m4_5 VSS} {
        core_piece $line $name $nfet 0.42 20 $bottom $top INTEG
    }
}

# ---- Followers and their sinks -------------------------------------------------

# followers split in w = 1 halves (ABBA), sinks beside them; dummies on VSS
# end both groups
proc krum_followers {line} {
    set lvt nfet_01v8_lvt
    core_mos $line XDF1 $lvt 1 2 1 {VSS VSS} VSS
    foreach {name strips gate} {XF1x {SHIFTREF VDD} VREFKF XF2x {SHIFTFB VDD} FB \
                                XF2y {VDD SHIFTFB} FB XF1y {VDD SHIFTREF} VREFKF} {
        core_mos $line $name $lvt 1 2 1 $strips $gate
    }
    core_mos $line XDF2 $lvt 1 2 1 {VSS VSS} VSS VSS 2.5
    set n nfet_01v8
    core_mos $line XDS1 $n 4 2 1 {VSS VSS} VSS
    core_mos $line XS1 $n 4 2 1 {SHIFTREF VSS} KNBF
    core_mos $line XS2 $n 4 2 1 {VSS SHIFTFB} KNBF
    core_mos $line XDS2 $n 4 2 1 {VSS VSS} VSS
}

# ---- Tail, follower bias filter, VREFK filter ----------------------------------

# tail diode and tail (1/20 pieces, VDD well)
proc krum_tail {line} {
    set pfet pfet_01v8_lvt
    foreach {name bottom top} {XPDa PTAIL pd1 XPDb pd2 pd1 XPDc pd2 VDD \
                               XMTc mt2 VDD XMTb mt2 mt1 XMTa TAIL mt1} {
        core_piece $line $name $pfet 1 20 $bottom $top PTAIL VDD "" 2.6
    }
}

# follower bias filter, in a well on its input line. The network's NBIAS
# is the core's IBCSA, and its filtered NBF (KNBF here) is its own, apart
# from the csa's NBF.
proc krum_bias_filter {line} {
    set pfet pfet_01v8_lvt
    core_piece $line XRNa $pfet 0.42 20 nbf1 IBCSA VSS IBCSA
    core_piece $line XRNb $pfet 0.42 20 nbf1 KNBF VSS IBCSA
}

# VREFK filter, VREFK at the top for the pin beside the bias block
proc krum_filters {line} {
    set pfet pfet_01v8_lvt
    foreach {name bottom top} {XRVa vref1 VREFK XRVb vref1 vref2 XRVc vref3 vref2 XRVd vref3 VREFKF} {
        core_piece $line $name $pfet 0.42 20 $bottom $top VSS VREFK
    }
}

# ---- Decoupling ------------------------------------------------------------------

proc krum_integrator {line nf name} {
    core_mos $line $name nfet_01v8 20 20 $nf [lrepeat [expr {$nf + 1}] VSS] INTEG VSS 1.5
}

proc krum_ikrum_cap {line name} {
    core_mos $line $name nfet_01v8 10 12 1 {VSS VSS} IKRUM VSS 1.5
}

proc krum_caps {line} {
    core_mos $line XCV nfet_01v8 20 15 2 {VSS VSS VSS} VREFKF VSS 1.5
    core_mos $line XCN nfet_01v8_lvt 20 6 2 {VSS VSS VSS} KNBF VSS 1.5
}

proc krum_tail_caps {line} {
    core_mos $line XCT pfet_01v8_lvt 20 20 2 {VDD VDD VDD} PTAIL VDD 1.5
}
