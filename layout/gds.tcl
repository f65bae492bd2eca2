# ------------------------------------------------------------------------------
# gds.tcl  Writes build/layout/core.gds from the saved core
# ------------------------------------------------------------------------------
cd [file normalize [file join [file dirname [file normalize [info script]]] .. build layout]]
load core
gds write core.gds
quit -noprompt
