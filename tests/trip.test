# Trip bench tests

source [file join [file dirname [info script]] setup.tcl]

# Run benches/trip.sp on one stand-in receiver at one supply
#
# The header holds what signoff would supply, with the stand-in in place of
# the receiver's cells. The stand-ins need no kit models.
proc trip_run {case vdd} {
    set path [file join $::project_root tests cases trip $case.spice]
    if {![file readable $path]} {
        error "cannot read the stand-in $path"
    }
    set header ".param vdd=$vdd\n.temp 25\n.include $path\n"
    return [run_bench trip trip_${case}_$vdd "trip bench on the $case stand-in" $header]
}

# Run a copy of benches/trip.sp with one line replaced on the good stand-in
proc trip_run_changed {name old new} {
    set bench [file join $::project_root benches trip.sp]
    set channel [open $bench]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "benches/trip.sp has no line '$old'"
    }
    set lines [split [string map [list $old $new] $text] \n]
    set path [file join $::project_root tests cases trip good.spice]
    set header ".param vdd=3.7\n.temp 25\n.include $path\n"
    set deck "* trip bench with $name\n$header[join [lrange $lines 1 end] \n]"
    return [run_ngspice trip_$name $deck]
}

# Give back the first bracket of one trip from the bench's output, in V
proc first_bracket {output direction} {
    set pattern "trip: the $direction trip is first sought from (\\S+) V to (\\S+) V"
    if {![regexp $pattern $output -> low high]} {
        error "the output names no first $direction bracket"
    }
    return [list $low $high]
}

# Give back the lines of an output that begin with a prefix
proc lines_beginning {output prefix} {
    set found {}
    foreach line [split $output \n] {
        if {[string match "$prefix*" $line]} {
            lappend found $line
        }
    }
    return $found
}

# Count the figure lines of an output, whatever follows the equals sign
proc figure_lines {output} {
    return [regexp -all -line {^\s*(vih|vil|hysteresis|noise_margin_low|noise_margin_high)\s*=} $output]
}

# Give back the peak of the stand-ins' 100 ns RC filter for one noise pulse
#
# The pulse is 1 V high with 1 ns edges and a 1 ns top. The filter is
# integrated in steps of 1 ps, apart from ngspice.
proc filtered_peak {} {
    set tau 100e-9
    set step 1e-12
    set filtered 0.0
    set peak 0.0
    for {set i 1} {$i <= 20000} {incr i} {
        set time [expr {$i * $step}]
        if {$time < 1e-9} {
            set input [expr {$time / 1e-9}]
        } elseif {$time < 2e-9} {
            set input 1.0
        } elseif {$time < 3e-9} {
            set input [expr {(3e-9 - $time) / 1e-9}]
        } else {
            set input 0.0
        }
        set filtered [expr {$filtered + ($input - $filtered) * $step / $tau}]
        if {$filtered > $peak} {
            set peak $filtered
        }
    }
    return $peak
}

# Check the clean stand-in itself
#
# The bench starts its trials from the operating point at 0.5 V or 1.2 V, and
# judges each trial by OUT at the end of a 5 us hold.
test trip-good-stand-in {the clean stand-in starts low at 0.5 V and high at 1.2 V, and switches within 0.5 us of a step} -body {
    set path [file join $project_root tests cases trip good.spice]
    set deck "* Clean stand-in start and settling\n.include $path\n"
    append deck "Vdd vdd 0 3.7\n"
    append deck "Xlow low out_low vdd 0 olitrip_receiver\nVlow low 0 0.5\n"
    append deck "Xhigh high out_high vdd 0 olitrip_receiver\nVhigh high 0 1.2\n"
    append deck "Xstep step out_step vdd 0 olitrip_receiver\nVstep step 0 pwl(0 0.5 1u 0.5 1.01u 0.91)\n"
    append deck ".control\ntran 10n 6u\n"
    append deck "let start_low = v(out_low)\[0\]\nlet start_high = v(out_high)\[0\]\n"
    append deck "meas tran settle_time when v(out_step)=1.85 rise=1\n"
    append deck "print start_low start_high\necho \"settle = \$&settle_time\"\n.endc\n.end\n"
    set found [figures [run_ngspice good_stand_in $deck]]
    set delay [expr {([dict get $found settle] - 1.01e-6) * 1e6}]
    puts [format "trip: the clean stand-in starts at %.3g V and %.3g V, and crosses VDD/2 %.2f us after a step" \
        [dict get $found start_low] [dict get $found start_high] $delay]
    list [expr {[dict get $found start_low] < 0.01}] \
        [expr {[dict get $found start_high] > 3.69}] \
        [expr {$delay > 0 && $delay < 0.5}]
} -result {1 1 1}

# Measure the clean stand-ins
#
# Each row gives the case, the supply and the trips at zero rate. The fast
# case switches OUT within one step of the ramp.
set pulse_peak [filtered_peak]
foreach {case vdd rising falling} {
    good         2.0  0.90   0.87
    good         3.7  0.90   0.87
    good         5.5  0.90   0.87
    good_fast    3.7  0.903  0.873
    flat         3.7  0.90   0.90
    lag_rising   3.7  0.90   0.87
    lag_falling  3.7  0.90   0.87
} {
    set name trip-[string map {_ -} $case]-$vdd
    test $name "the bench gives the $case stand-in's own trips and noise margins at $vdd V, within 0.05 mV" -body {
        set output [trip_run $case $vdd]
        set found [figures $output]
        set result [list [lines_beginning $output Error:]]
        foreach line [concat [lines_beginning $output "trip: the ramp"] [lindex $result 0]] {
            puts "trip: $case at $vdd V gives [regsub {^trip: } $line {}]"
        }
        set hysteresis [expr {($rising - $falling) * 1000}]
        set margin_low [expr {($rising - 0.68 - $pulse_peak) * 1000}]
        set margin_high [expr {(1.07 - $pulse_peak - $falling) * 1000}]
        foreach {figure hand scale unit} [list vih $rising 1000 V vil $falling 1000 V \
                                              hysteresis $hysteresis 1 mV \
                                              noise_margin_low $margin_low 1 mV \
                                              noise_margin_high $margin_high 1 mV] {
            if {![dict exists $found $figure]} {
                lappend result $figure missing
                continue
            }
            set value [dict get $found $figure]
            puts "trip: $case at $vdd V, $figure = $value $unit against [format %.4g $hand] $unit"
            lappend result $figure [expr {abs($value - $hand) * $scale < 0.05}]
        }
        set result
    } -result {{} vih 1 vil 1 hysteresis 1 noise_margin_low 1 noise_margin_high 1}
}

# Find trips that the first brackets miss
#
# The slow rising OUT of lag_rising puts both trips below their first
# brackets, and the slow falling OUT of lag_falling puts the falling trip
# above its first bracket. The flat stand-in's falling trip lies exactly at
# the end of its first bracket, which stops at the rising trip.
test trip-missed-low {both first brackets of lag_rising lie above their trips, and both trips are found} -body {
    set output [trip_run lag_rising 3.7]
    set found [figures $output]
    lassign [first_bracket $output rising] rise_low rise_high
    lassign [first_bracket $output falling] fall_low fall_high
    puts "trip: lag_rising is first sought from $rise_low V and from $fall_low V"
    list [expr {$rise_low > 0.90}] [expr {$fall_low > 0.87}] \
        [expr {abs([dict get $found vih] - 0.90) < 5e-5}] \
        [expr {abs([dict get $found vil] - 0.87) < 5e-5}]
} -result {1 1 1 1}

test trip-missed-high {the first falling bracket of lag_falling lies below its trip, and the trip is found} -body {
    set output [trip_run lag_falling 3.7]
    set found [figures $output]
    lassign [first_bracket $output falling] fall_low fall_high
    puts "trip: lag_falling's falling trip is first sought up to $fall_high V"
    list [expr {$fall_high < 0.87}] [expr {abs([dict get $found vil] - 0.87) < 5e-5}]
} -result {1 1}

test trip-at-bracket-end {the flat stand-in's falling trip lies at the end of its first bracket and is found} -body {
    set output [trip_run flat 2.0]
    set found [figures $output]
    lassign [first_bracket $output falling] fall_low fall_high
    set vih [dict get $found vih]
    puts "trip: flat's falling trip is first sought up to $fall_high V, with vih = $vih V"
    list [expr {$fall_high >= $vih - 1e-9 && $fall_high - $vih < 1e-5 - 1e-9}] \
        [expr {abs([dict get $found vil] - 0.90) < 5e-5}]
} -result {1 1}

# Void the run on every bad stand-in
#
# Each row gives the case, a word that the error line must hold to show which
# check caught it, and what is wrong with the case. The wide case passes every
# bracket check, because its trials switch while the input moves to their
# level, and only the order of the two trips it gives shows the fault.
foreach {case word about} {
    never         edges    {OUT never switches}
    twice         edges    {OUT switches twice on each ramp}
    returns       edges    {OUT switches and returns on each ramp}
    crossed       crossing {the ramp reads the rising trip below the falling one}
    bracket       crossing {the trips at zero rate lie outside the ramp's crossings}
    bracket_wide  leads    {the trips at zero rate lie outside the ramp's crossings, with wide hysteresis}
    relaxes       leads    {OUT falls back while a level is held}
    creeps        {below its widest} {a held level far below the ramp's crossings switches OUT}
    droops        {above its widest} {a held level far above the ramp's crossings switches OUT low}
    inverted      {below the falling} {the held rising trip lies below the held falling one}
    s2_false      {false state} {S2 rises above VDD while a level near the trip is held}
} {
    set name trip-[string map {_ -} $case]
    test $name "the bench voids the run when $about" -body {
        set output [trip_run $case 3.7]
        set errors [lines_beginning $output "Error: trip:"]
        foreach line [concat [lines_beginning $output "trip: the ramp"] $errors] {
            puts "trip: $case gives [regsub {^trip: } $line {}]"
        }
        if {[llength $errors] == 0} {
            set printed [regexp -all -inline -line {^\s*(?:vih|vil|hysteresis)\s*=.*$} $output]
            puts "trip: $case gives no error, and [join $printed {, }]"
        }
        list [llength $errors] [string match "*$word*" [lindex $errors 0]] [figure_lines $output]
    } -result {1 1 0}
}

# Void the run on a garbled option line
#
# ngspice passes over a misspelt option name, and it takes an unknown method
# for trapezoidal with only a note, so the bench reads its options back.
foreach {name old new} {
    misspelt_option  {.options method=gear reltol=1e-4} {.options methd=gear reltol=1e-4}
    unknown_method   {.options method=gear reltol=1e-4} {.options method=gaer reltol=1e-4}
    loose_reltol     {.options method=gear reltol=1e-4} {.options method=gear reltol=1e-3}
} {
    test trip-[string map {_ -} $name] "the bench voids the run when its option line reads '$new'" -body {
        set output [trip_run_changed $name $old $new]
        set errors [lines_beginning $output "Error: trip:"]
        puts "trip: $name gives [lindex $errors 0]"
        list [llength $errors] [string match "*options*" [lindex $errors 0]] [figure_lines $output]
    } -result {1 1 0}
}

# Stop on a stand-in file without the receiver
test trip-missing {a stand-in file without the receiver stops ngspice with no figure} -body {
    set failed [catch {trip_run missing 3.7} message]
    puts "trip: missing gives [lindex [split $message \n] 0]"
    list $failed [regexp -nocase {Error: unknown subckt: xdut } $message] [figure_lines $message]
} -result {1 1 0}

finish
