# Receiver parts

# Run with tclsh from the project root. Writes the subcircuit of every part
# of the receiver, from the generators' own netlist procedures, to the file
# named as the first argument (receiver/parts.spice by default). A second
# argument names a strap file to read in place of receiver/straps.tcl.
set project [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $project
package require olitrip

# Read the straps
if {[llength $argv] > 2} {
    error "parts: usage: tclsh receiver/parts.tcl ?OUTPUT? ?STRAPS?"
}
set straps_name receiver/straps.tcl
set straps_path [file join $project $straps_name]
if {[llength $argv] > 1} {
    set straps_name [lindex $argv 1]
    set straps_path [file normalize $straps_name]
}
unset -nocomplain r0_straps
if {[catch {source $straps_path} message]} {
    error "parts: cannot read the straps from $straps_name: $message"
}
if {![info exists r0_straps]} {
    error "parts: $straps_name sets no r0_straps"
}

# Split the R0 straps into the bypass lists of the two R0 arrays
#
# The first array holds the coarse segment and the first fine one, and the
# second array the other five, so a shorted coarse segment joins node A to a
# node inside its array. resarray cannot join two taps of one array, so the
# coarse segment and the first fine one cannot both be shorted, nor can all of
# the last five fine ones.
if {[llength $r0_straps] != 14 || [lindex $r0_straps 0] ne "coarse"} {
    error "parts: the R0 straps must name the coarse segment first and then six fine segments"
}
set bypass [list {} {}]
set index 0
foreach {segment strap} $r0_straps {
    if {$strap ni {open shorted}} {
        error "parts: strap of $segment is '$strap', not open or shorted"
    }
    if {$segment eq "coarse" && $index != 0} {
        error "parts: the R0 straps must name the coarse segment first and then six fine segments"
    }
    if {$strap eq "shorted"} {
        if {$index < 2} {
            lset bypass 0 [concat [lindex $bypass 0] $index]
        } else {
            lset bypass 1 [concat [lindex $bypass 1] [expr {$index - 2}]]
        }
    }
    incr index
}
lassign $bypass coarse_bypass fine_bypass
if {[llength $coarse_bypass] == 2} {
    error "parts: the coarse segment and the first fine one cannot both be shorted, since that joins A to C"
}
if {[llength $fine_bypass] == 5} {
    error "parts: the last five fine segments cannot all be shorted, since that joins C to B"
}

set parts [list \
    resarray olitrip_receiver_rf  {device res_high_po_0p35 unit 4 segments {8} taps {IN 0 F end}} \
    mimcap   olitrip_receiver_cf  {w 30 l 30} \
    mos      olitrip_receiver_m0  {device nfet_g5v0d10v5 w 4 l 16 nf 4} \
    resarray olitrip_receiver_r0c [list device res_xhigh_po_0p35 unit 4 segments {34 3} \
                                       taps {A 0 C end} bypass $coarse_bypass] \
    resarray olitrip_receiver_r0f [list device res_xhigh_po_0p35 unit 4 segments {3 3 3 3 3} \
                                       taps {C 0 B end} bypass $fine_bypass] \
    resarray olitrip_receiver_r1  {device res_xhigh_po_0p35 unit 4 segments {25} taps {B 0 T end}} \
    mos      olitrip_receiver_m2  {device pfet_g5v0d10v5 w 1 l 0.5 nf 1} \
    mos      olitrip_receiver_m3  {device pfet_g5v0d10v5 w 1 l 0.5 nf 2} \
    mos      olitrip_receiver_m5  {device nfet_g5v0d10v5 w 1 l 1 nf 1} \
    resarray olitrip_receiver_r2  {device res_xhigh_po_0p35 unit 10 segments {6 6 6} taps {T 0 G end}} \
    inverter olitrip_receiver_s3  {wn 0.42 ln 2 wp 4 nfp 2 rings {nmos pmos}} \
    inverter olitrip_receiver_s4  {wn 2 nfn 4 wp 6 nfp 4 rings {nmos pmos}} \
]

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
