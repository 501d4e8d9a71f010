# Delay bench tests

source [file join [file dirname [info script]] setup.tcl]

# Run benches/delay.sp on one stand-in receiver at one supply
#
# The header holds what signoff would supply, with the stand-in in place of
# the receiver's cells. The stand-ins need no kit models.
proc delay_run {case vdd} {
    set path [file join $::project_root tests cases delay $case.spice]
    if {![file readable $path]} {
        error "cannot read the stand-in $path"
    }
    set header ".param vdd=$vdd\n.temp 25\n.include $path\n"
    return [run_bench delay delay_${case}_$vdd "delay bench on the $case stand-in" $header]
}

# Give back the lines of an output that begin with Error:
proc error_lines {output} {
    return [regexp -all -inline -line {^Error:.*$} $output]
}

# Give back the figure lines of an output
proc delay_lines {output} {
    return [regexp -all -inline -line {^\s*(?:rise|fall)\s*=.*$} $output]
}

# Measure the stand-ins with known delays
#
# Each row gives the case, the supply and the rising and falling delays in
# ns, worked out from each stand-in's filter and trips. The two delays differ
# in every row, so a swap or a factor of 2 shows. The slow cases hold the
# falling or rising delay past the 1000 ns limit or just inside it, which the
# bench's 2 us hold still times.
foreach {case vdd rise fall} {
    good         2.0   299.9    64.2
    good         3.7   299.9    64.2
    good         5.5   299.9    64.2
    slow         3.7   249.4  1099.8
    slow_inside  3.7   204.0   900.1
    slow_rise    3.7  1099.8   215.5
} {
    set name delay-[string map {_ -} $case]-$vdd
    test $name "the bench gives the $case stand-in's own delays at $vdd V, within 2 ns" -body {
        set output [delay_run $case $vdd]
        set found [figures $output]
        set errors [error_lines $output]
        foreach line $errors {
            puts "delay: $case at $vdd V gives $line"
        }
        set result [list [llength $errors] [llength [delay_lines $output]]]
        foreach {figure hand} [list rise $rise fall $fall] {
            if {![dict exists $found $figure]} {
                lappend result $figure missing
                continue
            }
            set value [dict get $found $figure]
            puts "delay: $case at $vdd V, $figure = $value ns against $hand ns"
            lappend result $figure [expr {abs($value - $hand) <= 2}]
        }
        set result
    } -result {0 2 rise 1 fall 1}
}

# Void the run on every bad stand-in
foreach {case about} {
    never  {OUT never switches}
    twice  {OUT rises twice after the rising step}
    early  {OUT rises before the input steps, and falls once after it}
} {
    test delay-$case "the bench voids the run when $about" -body {
        set output [delay_run $case 3.7]
        set errors [error_lines $output]
        foreach line $errors {
            puts "delay: $case gives $line"
        }
        set printed [delay_lines $output]
        if {[llength $printed] > 0} {
            puts "delay: $case gives [join $printed {, }]"
        }
        list [llength $errors] [string match "Error: delay:*" [lindex $errors 0]] [llength $printed]
    } -result {1 1 0}
}

# Stop on a stand-in file without the receiver
test delay-missing {a stand-in file without the receiver stops ngspice with no figure} -body {
    set failed [catch {delay_run missing 3.7} message]
    puts "delay: missing gives [lindex [split $message \n] 0]"
    list $failed [regexp -nocase {Error: unknown subckt: xdut } $message] [llength [delay_lines $message]]
} -result {1 1 0}

finish
