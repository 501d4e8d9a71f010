# olitrip package

namespace eval olitrip {
    variable root [file dirname [file normalize [info script]]]
}

# Load the parts
foreach part {rules draw params netlist stage mos resarray guardring stack mimcap inverter schmitt} {
    source [file join $olitrip::root $part.tcl]
}

package provide olitrip 0.1
