# Noise bench tests

source [file join [file dirname [info script]] setup.tcl]

# Run benches/noise.sp on one stand-in receiver at one supply
#
# The header holds what signoff would supply, with the stand-in in place of
# the receiver's cells. The stand-ins need no kit models.
proc noise_run {case vdd} {
    set path [file join $::project_root tests cases noise $case.spice]
    if {![file readable $path]} {
        error "cannot read the stand-in $path"
    }
    set header ".param vdd=$vdd\n.temp 25\n.include $path\n"
    return [run_bench noise noise_${case}_$vdd "noise bench on the $case stand-in" $header]
}

# Give back the lines of an output that begin with Error:
proc error_lines {output} {
    return [regexp -all -inline -line {^Error:.*$} $output]
}

# Give back the figure lines of an output
proc noise_lines {output} {
    return [regexp -all -inline -line {^\s*extra_edges\s*=.*$} $output]
}

# Count the edges of each stand-in that makes the step edge
#
# Each row gives the case, the supply and the extra edges, counted from the
# stand-in's trips and the bench's pulses. Only the clean case may give 0.
foreach {case vdd count} {
    good           2.0   0
    good           3.7   0
    good           5.5   0
    window_glitch  3.7   1
    bounce         3.7   2
    pulse_glitch   3.7  16
} {
    set name noise-[string map {_ -} $case]-$vdd
    test $name "the bench gives extra_edges = $count on the $case stand-in at $vdd V" -body {
        set output [noise_run $case $vdd]
        set found [figures $output]
        set errors [error_lines $output]
        foreach line $errors {
            puts "noise: $case at $vdd V gives $line"
        }
        set result [list [llength $errors] [llength [noise_lines $output]]]
        if {[dict exists $found extra_edges]} {
            set value [dict get $found extra_edges]
            puts "noise: $case at $vdd V, extra_edges = $value against $count"
            lappend result [expr {$value == $count}]
        } else {
            lappend result missing
        }
        set result
    } -result {0 1 1}
}

# Void the run on every stand-in without the step edge
foreach {case about} {
    stuck_low            {OUT is stuck low}
    missing_step_glitch  {the step makes no edge and OUT glitches once before the step}
} {
    set name noise-[string map {_ -} $case]
    test $name "the bench voids the run when $about" -body {
        set output [noise_run $case 3.7]
        set errors [error_lines $output]
        foreach line $errors {
            puts "noise: $case gives $line"
        }
        set printed [noise_lines $output]
        if {[llength $printed] > 0} {
            puts "noise: $case gives [join $printed {, }]"
        }
        list [llength $errors] [string match "Error: noise: *no rising edge*" [lindex $errors 0]] \
            [llength $printed]
    } -result {1 1 0}
}

# Stop on a stand-in file without the receiver
test noise-missing {a stand-in file without the receiver stops ngspice with no figure} -body {
    set failed [catch {noise_run missing 3.7} message]
    puts "noise: missing gives [lindex [split $message \n] 0]"
    list $failed [regexp -nocase {Error: unknown subckt: xdut } $message] [llength [noise_lines $message]]
} -result {1 1 0}

finish
