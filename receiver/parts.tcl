# Receiver parts

# Run with tclsh from the project root. Writes the subcircuit of every part
# of the receiver, from the generators' own netlist procedures, to the file
# named as the first argument (receiver/parts.spice by default). A second
# argument names a strap file to read in place of receiver/straps.tcl.
set project [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $project
package require olitrip

# Pick the strap file
if {[llength $argv] > 2} {
    error "parts: usage: tclsh receiver/parts.tcl ?OUTPUT? ?STRAPS?"
}
set straps_name receiver/straps.tcl
set straps_path [file join $project $straps_name]
if {[llength $argv] > 1} {
    set straps_name [lindex $argv 1]
    set straps_path [file normalize $straps_name]
}
source [file join $project receiver partlist.tcl]

# Write the netlist
set output [file join $project receiver parts.spice]
if {[llength $argv] > 0} {
    set output [lindex $argv 0]
}
set text "* Receiver parts, written by receiver/parts.tcl from $straps_name\n"
foreach {generator cell params} $parts {
    append text "\n" [olitrip::${generator}_netlist $cell $params]
}
olitrip::write_netlist $output $text
puts "parts: wrote [expr {[llength $parts] / 3}] parts to $output"
