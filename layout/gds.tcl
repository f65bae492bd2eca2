# ------------------------------------------------------------------------------
# gds.tcl  Writes build/layout/column.gds from the saved column
# ------------------------------------------------------------------------------
cd [file normalize [file join [file dirname [file normalize [info script]]] .. build layout]]
load column
gds write column.gds
quit -noprompt
