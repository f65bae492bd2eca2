# ------------------------------------------------------------------------------
# csa.tcl  Charge amplifier csa's devices in the core's lines
# ------------------------------------------------------------------------------
# Each proc adds one group of cells/csa.spice to a line of the core
# (layout/core.tcl) at the line's cursor.

# strips alternating between two nets, count + 1 of them, first net first
proc csa_alternate {first second count} {
    set strips {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend strips [expr {$i % 2 ? $second : $first}]
    }
    return $strips
}

# ---- Input ---------------------------------------------------------------------

# input device (30 fingers) at the sensor end, its cascode beside it
proc csa_input {line} {
    core_mos $line XIN nfet_01v8_lvt 20 0.5 30 [csa_alternate VSS DIN 30] IN VSS 1.5
    core_mos $line XIC nfet_01v8 20 0.5 5 [csa_alternate DIN FOLD 5] NCF VSS 1.5
}

# ---- Fold source, PMOS cascode and bias diodes ---------------------------------

proc csa_fold {line} {
    set lvt pfet_01v8_lvt
    core_mos $line XPK $lvt 16 0.5 3 [csa_alternate FOLD CSAOUT 3] PCASC VDD 1.0
    core_mos $line XPF $lvt 16 1 33 [csa_alternate pfs FOLD 33] PBF VDD 1.0
    core_mos $line XNCS $lvt 16 1 1 {ncs NCASC} PBF VDD 1.0
    core_mos $line XPB $lvt 16 1 1 {pbs PBIAS} PBIAS VDD 1.0
    core_mos $line XPC $lvt 1 1 1 {VDD PCASC} PCASC VDD 1.0
}

# res_high_po strips on one pitch: XRPF's 33 strips with XRPD amid them,
# XRNC beside them and a dummy strip at each end. The dummies' ends are on
# VSS, the substrate's net.
proc csa_resistors {line} {
    set ends [list {VSS VSS}]
    for {set i 0} {$i < 16} {incr i} { lappend ends {pfs VDD} }
    lappend ends {pbs VDD}
    for {set i 0} {$i < 17} {incr i} { lappend ends {pfs VDD} }
    lappend ends {ncs VDD} {VSS VSS}
    core_resarray $line XR $ends
}

# ---- Load and bias branches ----------------------------------------------------

# NMOS load (24 of XNL's 30 units) with its cascode and the NCASC diode
proc csa_load {line} {
    core_mos $line XNL nfet_01v8 4 2 24 [csa_alternate VSS NSRC 24] NBF VSS 1.5
    core_mos $line XNK nfet_01v8 8 1 1 {NSRC CSAOUT} NCASC VSS 1.5
    core_mos $line XNC nfet_01v8 1 2 1 {VSS NCASC} NCASC VSS 1.5
}

# the rest of XNL with the two bias branches: one device of 26 units on NBF
proc csa_bias {line} {
    set strips [csa_alternate VSS NSRC 6]
    foreach net {PBIAS PCASC} {
        lappend strips {*}[lrange [csa_alternate VSS $net 10] 1 end]
    }
    core_mos $line XBR nfet_01v8 4 2 26 $strips NBF VSS 1.5
}

# IBCSA diode, beside the bias block's slot
proc csa_diode {line} {
    core_mos $line XNB nfet_01v8 4 2 10 [csa_alternate VSS IBCSA 10] IBCSA VSS 1.5
}

# ---- Filters -------------------------------------------------------------------

# fold source gate filter, well on VDD
proc csa_fold_filter {line} {
    set pfet pfet_01v8_lvt
    foreach {name bottom top} {XRPa PBIAS rp1 XRPb rp2 rp1 XRPc rp2 PBF} {
        core_piece $line $name $pfet 0.42 20 $bottom $top VSS VDD
    }
}

# IBCSA and NCASC line filters, each in a well on its own line
proc csa_filters {line} {
    set pfet pfet_01v8_lvt
    core_piece $line XRBa $pfet 0.42 20 rb1 IBCSA VSS IBCSA
    core_piece $line XRBb $pfet 0.42 20 rb1 NBF VSS IBCSA
    core_gap $line 2.0
    foreach {name bottom top} {XRCa rc1 NCASC XRCb rc1 rc2 XRCc NCF rc2} {
        core_piece $line $name $pfet 0.42 20 $bottom $top VSS NCASC
    }
}

# ---- Decoupling ----------------------------------------------------------------

proc csa_caps_nbf {line} {
    core_mos $line XCB nfet_01v8_lvt 20 20 2 {VSS VSS VSS} NBF VSS 1.5
}

proc csa_caps_ncf {line} {
    core_mos $line XCNF nfet_01v8 20 20 2 {VSS VSS VSS} NCF VSS 1.5
}

proc csa_caps_ncasc {line} {
    core_mos $line XCNC nfet_01v8 20 6 2 {VSS VSS VSS} NCASC VSS 1.5
}

# a third of the fold source's gate decoupling
proc csa_caps_pbf {line name} {
    core_mos $line $name pfet_01v8_lvt 20 20 3 {VDD VDD VDD VDD} PBF VDD 1.5
}

proc csa_caps_pcasc {line} {
    core_mos $line XCC pfet_01v8 20 10 2 {VDD VDD VDD} PCASC VDD 1.5
}
