# Falling delay comparison tests

source [file join [file dirname [info script]] setup.tcl]
source [file join $project_root analysis delay_hand.tcl]

set script [file join $project_root analysis delay_hand.tcl]
set cases [file join $project_root tests cases delayhand]

proc case {name} {
    return [file join $::cases $name.txt]
}

# Read three case logs and give back the exit status and report lines
proc comparison {trip delay parts} {
    delayhand::compare [delayhand::read_log trip [case $trip]] \
        [delayhand::read_log delay [case $delay]] [delayhand::read_log parts [case $parts]]
}

# Give back the message of a comparison that cannot run, or ok
proc refusal {trip delay parts} {
    if {[catch {comparison $trip $delay $parts} message]} {
        return $message
    }
    return ok
}

# Run the script on three case logs and give back its exit status and last line
proc run_script {trip delay parts} {
    set status 0
    if {[catch {exec tclsh $::script --logs [case $trip] [case $delay] [case $parts] 2>@1} \
             output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the script did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-4}
}

# Known point, from known_trip.txt and known_parts.txt
#
# Filter: RF (CF + M0 gate) = 40 kOhm x (2 pF + 0.5 pF) = 100 ns, and vil =
# 0.758 V leaves 78 mV, so 100 ns x ln(390 / 78) = 100 ns x ln 5 = 160.94379 ns.
# Node A: (R0 + R1) CA = 2000 kOhm x 20 fF = 40 ns, and
# 40 ns x ln((5.5 - 0.5) / (5.5 - 4.5)) = 40 ns x ln 5 = 64.37752 ns.
# Stages 2 to 4: 10 ns. The estimate is 235.32131 ns, and the band runs from
# 0.7 times it, 164.72492 ns, to 1.4 times it, 329.44983 ns.
test delayhand-known-parts {the known point gives 160.94379, 64.37752 and 10 ns} -body {
    set hand [delayhand::estimate [delayhand::read_log trip [case known_trip]] \
                  [delayhand::read_log parts [case known_parts]]]
    list [near [dict get $hand filter] 160.94379] [near [dict get $hand node_a] 64.37752] \
        [near [dict get $hand stages] 10] [near [dict get $hand total] 235.32131]
} -result {1 1 1 1}

test delayhand-inside {a fall of 300 ns, 1.275 times the estimate, passes} -body {
    lassign [comparison known_trip known_delay known_parts] status lines
    list $status [lindex $lines end]
} -result {0 {delayhand: PASS, the bench's fall of 300.0 ns is 1.275 times the hand estimate of 235.3 ns, inside 0.7 to 1.4}}

test delayhand-past-low {a fall of 164.6 ns, just below 0.7 times the estimate, fails} -body {
    lassign [comparison known_trip delay_past_low known_parts] status lines
    list $status [lindex $lines end]
} -result {1 {delayhand: FAIL, the bench's fall of 164.6 ns is 0.699 times the hand estimate of 235.3 ns, outside 0.7 to 1.4}}

test delayhand-past-high {a fall of 329.6 ns, just above 1.4 times the estimate, fails} -body {
    lassign [comparison known_trip delay_past_high known_parts] status lines
    list $status [lindex $lines end]
} -result {1 {delayhand: FAIL, the bench's fall of 329.6 ns is 1.401 times the hand estimate of 235.3 ns, outside 0.7 to 1.4}}

test delayhand-ends {falls just inside each end of the band pass} -body {
    list [lindex [delayhand::judge 164.8 235.32131] 1] [lindex [delayhand::judge 329.3 235.32131] 1]
} -result {1 1}

test delayhand-ends-exact {a fall at exactly either end of the band passes} -body {
    list [lindex [delayhand::judge 70 100] 1] [lindex [delayhand::judge 140 100] 1]
} -result {1 1}

# Recorded run
#
# run_trip.txt, run_delay.txt and run_parts.txt are the run logs of make
# delay-hand at commit 97b2dda, copied from build/delay_hand. run_swapped.txt
# is run_delay.txt with the names of its rise and fall lines swapped.
test delayhand-run {the recorded run lies 1.197 times its estimate of 259.1 ns and passes} -body {
    lassign [comparison run_trip run_delay run_parts] status lines
    list $status [lindex $lines end]
} -result {0 {delayhand: PASS, the bench's fall of 310.3 ns is 1.197 times the hand estimate of 259.1 ns, inside 0.7 to 1.4}}

test delayhand-run-parts {the recorded run gives filter 188.2 ns, node A 58.6 ns and stages 12.3 ns} -body {
    set hand [delayhand::estimate [delayhand::read_log trip [case run_trip]] \
                  [delayhand::read_log parts [case run_parts]]]
    list [format %.1f [dict get $hand filter]] [format %.1f [dict get $hand node_a]] \
        [format %.1f [dict get $hand stages]]
} -result {188.2 58.6 12.3}

test delayhand-swapped {the recorded run with its rise of 88.5 ns read as the fall fails} -body {
    lassign [comparison run_trip run_swapped run_parts] status lines
    list $status [lindex $lines end]
} -result {1 {delayhand: FAIL, the bench's fall of 88.5 ns is 0.341 times the hand estimate of 259.1 ns, outside 0.7 to 1.4}}

# Missing and garbled inputs
test delayhand-missing-file {a missing log fails} -body {
    string match "delayhand: cannot read the delay log */nofile.txt" [refusal known_trip nofile known_parts]
} -result 1

test delayhand-voided {a delay log with an error line fails as voided} -body {
    refusal known_trip delay_voided known_parts
} -result {delayhand: the delay run voided: Error: delay: OUT made 2 rising and 1 falling edges after the rising step and 0 rising and 1 falling after the falling step, not exactly one each way}

test delayhand-garbled-fall {a fall of 3OO.0 fails} -body {
    refusal known_trip delay_garbled known_parts
} -result {delayhand: the delay log prints fall = '3OO.0', which is not a number}

test delayhand-missing-fall {a delay log without a fall fails} -body {
    refusal known_trip delay_missing known_parts
} -result {delayhand: the delay log prints fall 0 times, not once}

test delayhand-nan-vil {a vil of nan fails} -body {
    refusal trip_nan known_delay known_parts
} -result {delayhand: the trip log prints vil = 'nan', which is not a number}

test delayhand-missing-ca {a parts log without node A's capacitance fails} -body {
    refusal known_trip known_delay parts_missing
} -result {delayhand: the parts log prints ca 0 times, not once}

test delayhand-twice {a parts log with a measure of the threshold's own name fails} -body {
    refusal known_trip known_delay parts_twice
} -result {delayhand: the parts log prints va_trip 2 times, not once}

test delayhand-other-vil {a parts run at another vil than the trip bench's fails} -body {
    refusal known_trip known_delay parts_other_vil
} -result {delayhand: the parts run used vil = 0.75 V, but the trip bench gives 0.758 V}

test delayhand-window {a vil at 0.68 V, with no margin for the filter's logarithm, fails} -body {
    refusal trip_window known_delay parts_window
} -result {delayhand: vil = 0.68 V does not lie inside the input step, between 0.68 V and 1.07 V}

test delayhand-order {a threshold above VDD fails} -body {
    refusal known_trip known_delay parts_order
} -result {delayhand: node A's low level 0.5 V and threshold 5.6 V are not in order below VDD 5.5 V}

test delayhand-judge-garbled {a fall that is not a positive number fails} -body {
    list [catch {delayhand::judge -310 217} message] $message
} -result {1 {delayhand: the bench's fall '-310' is not a positive number}}

# Exit status and last line of the script
test delayhand-script-pass {the script exits 0 with a PASS line on the known point} -body {
    lindex [run_script known_trip known_delay known_parts] 0
} -result 0

test delayhand-script-fail {the script exits 1 with a FAIL line past the band} -body {
    run_script known_trip delay_past_high known_parts
} -result {1 {delayhand: FAIL, the bench's fall of 329.6 ns is 1.401 times the hand estimate of 235.3 ns, outside 0.7 to 1.4}}

test delayhand-script-garbled {the script exits 2 when it cannot compare} -body {
    run_script known_trip delay_garbled known_parts
} -result {2 {delayhand: FAIL, the comparison cannot run}}

test delayhand-script-usage {the script exits 2 on a wrong argument list} -body {
    set status [catch {exec tclsh $::script --logs [case known_trip] 2>@1} output]
    list $status [string match "usage: *" $output]
} -result {1 1}

finish
