# Receiver part list

# A caller sets straps_name and straps_path to read another strap file, and
# gets parts, coarse_bypass and fine_bypass back. Both the parts netlist and
# the drawing of the parts read this list, so a strap change reaches both.
if {![info exists straps_name]} {
    set straps_name receiver/straps.tcl
    set straps_path [file join [file dirname [file normalize [info script]]] straps.tcl]
}

# Read the straps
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

# List the parts as generator, cell and parameters
#
# M0 keeps its W/L of 1 on a small gate. The kit model gives part of M0's
# channel charge to its drain, and node A, held only by R0, takes it when the
# pin rises, so a larger gate lifts node A above VDD and stresses the gates of
# M3 and M5.
#
# RF and CF alone set the input filter's RC of about 80 ns at tt, because
# M0's small gate adds only about 2% to CF.
set parts [list \
    resarray olitrip_receiver_rf  {device res_high_po_0p35 unit 6 segments {7} taps {IN 0 F end}} \
    mimcap   olitrip_receiver_cf  {w 30 l 30} \
    mos      olitrip_receiver_m0  {device nfet_g5v0d10v5 w 4 l 4 nf 1} \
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
