# Receiver parts tests

source [file join [file dirname [info script]] setup.tcl]

# Run receiver/parts.tcl and give back its exit status, output and netlist
#
# The netlist is empty when the script wrote none.
proc parts_run {name args} {
    set output [file join $::run_folder $name.spice]
    file delete -force $output
    set script [file join $::project_root receiver parts.tcl]
    set status [catch {exec tclsh $script $output {*}$args 2>@1} message]
    set text ""
    if {[file exists $output]} {
        set channel [open $output]
        set text [read $channel]
        close $channel
    }
    return [list $status $message $text]
}

proc case_path {name} {
    return [file join $::project_root tests cases parts $name.tcl]
}

# Give back the resistor lines of one subcircuit
proc subcircuit_resistors {text cell} {
    set inside 0
    set found {}
    foreach line [split $text \n] {
        if {[string match ".subckt $cell *" $line]} {
            set inside 1
        } elseif {[string match ".ends*" $line]} {
            set inside 0
        } elseif {$inside && [string match XR* $line]} {
            lappend found [lrange $line 0 2]
        }
    }
    return $found
}

proc committed_netlist {} {
    set channel [open [file join $::project_root receiver parts.spice]]
    set text [read $channel]
    close $channel
    return $text
}

test parts-default {without a strap file the netlist equals the committed one} -body {
    lassign [parts_run default] status message text
    list $status [expr {$text eq [committed_netlist]}]
} -result {0 1}

test parts-committed-file {the committed straps given as a file change only the title line} -body {
    set straps [file join $::project_root receiver straps.tcl]
    lassign [parts_run committed $straps] status message text
    set committed [committed_netlist]
    list $status [expr {[string range $text [string first \n $text] end] \
                            eq [string range $committed [string first \n $committed] end]}] \
        [string match "* from $straps" [lindex [split $text \n] 0]]
} -result {0 1 1}

test parts-moved {a strap file moves the bypass straps of the fine array} -body {
    lassign [parts_run moved [case_path moved]] status message text
    list $status [subcircuit_resistors $text olitrip_receiver_r0f] \
        [subcircuit_resistors $text olitrip_receiver_r0c]
} -result {0 {{XR1 C n1} {XR2 n1 n2} {XR3 n2 B} {XR4 B B} {XR5 B B}} {{XR1 A C} {XR2 C C}}}

test parts-missing-file {a strap file that does not exist fails and writes nothing} -body {
    lassign [parts_run missing [file join $::run_folder none.tcl]] status message text
    list $status [string match "*parts: cannot read the straps from *none.tcl*" $message] $text
} -result {1 1 {}}

test parts-garbled-file {a strap file that does not read as Tcl fails} -body {
    lassign [parts_run garbled [case_path garbled]] status message text
    list $status [string match "*parts: cannot read the straps from *garbled.tcl*" $message] $text
} -result {1 1 {}}

test parts-no-straps {a strap file that sets no r0_straps fails} -body {
    lassign [parts_run no_straps [case_path no_straps]] status message text
    list $status [string match "*parts: *no_straps.tcl sets no r0_straps*" $message] $text
} -result {1 1 {}}

test parts-bad-strap {a strap that is neither open nor shorted fails} -body {
    lassign [parts_run bad_strap [case_path bad_strap]] status message text
    list $status [string match "*parts: strap of fine3 is 'half', not open or shorted*" $message] $text
} -result {1 1 {}}

test parts-seven-fine {seven fine segments fail} -body {
    lassign [parts_run seven_fine [case_path seven_fine]] status message text
    list $status [string match "*parts: the R0 straps must name the coarse segment first*" $message] $text
} -result {1 1 {}}

test parts-two-coarse {a second coarse segment fails} -body {
    lassign [parts_run two_coarse [case_path two_coarse]] status message text
    list $status [string match "*parts: the R0 straps must name the coarse segment first*" $message] $text
} -result {1 1 {}}

test parts-extra-argument {a third argument fails} -body {
    lassign [parts_run extra [case_path moved] more] status message text
    list $status [string match "*parts: usage: *" $message] $text
} -result {1 1 {}}

finish
