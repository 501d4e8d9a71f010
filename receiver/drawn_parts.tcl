# Receiver parts for the cell build

# cells/build.tcl draws the list named primitives, so the part list is handed
# over under that name.
source [file join [file dirname [file normalize [info script]]] partlist.tcl]
set primitives $parts
