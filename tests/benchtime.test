# Bench run time tests

source [file join [file dirname [info script]] setup.tcl]
source [file join $project_root analysis bench_time.tcl]

set script [file join $project_root analysis bench_time.tcl]
set cases [file join $project_root tests cases benchtime]
set runs [file join $cases runs]
set scratch [file join $run_folder scratch]

proc case {name} {
    return [file join $::cases $name.txt]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# Run the script and give back its exit status and output
proc run_script {arguments} {
    set status 0
    if {[catch {exec tclsh $::script {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the script did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Time one configuration of the case tree and give back the exit status and
# the reason for refusing, or the last line
proc timed {config} {
    lassign [run_script [list --runs $::runs --scratch $::scratch $config]] status output
    if {![regexp {bench-time: cannot time: ([^\n]*)} $output -> line]} {
        set line [lindex [split [string trim $output] \n] end]
    }
    return [list $status $line]
}

# Give back the verdict of a summary and its largest run
proc verdict {bench seconds} {
    set summary [benchtime::summary $bench 81 0 $seconds]
    list [dict get $summary under] [dict get $summary largest]
}

# Per-run budget
test benchtime-under {a largest run of 2.99 s is under the 3 s budget} -body {
    verdict trip {2.95 2.99 2.91}
} -result {1 2.99}

test benchtime-past {a largest run of 3.01 s is over the budget} -body {
    verdict trip {2.95 3.01 2.89}
} -result {0 3.01}

test benchtime-past-first {the largest run is found when it comes first} -body {
    verdict trip {3.01 2.95}
} -result {0 3.01}

test benchtime-past-last {the largest run is found when it comes last} -body {
    verdict trip {2.95 3.01}
} -result {0 3.01}

test benchtime-at-budget {a run of exactly 3 s is not under the budget} -body {
    verdict trip {3.0}
} -result {0 3.0}

test benchtime-bounce-under {a bounce run of 9.99 s is under its 10 s budget} -body {
    verdict bounce {9.99}
} -result {1 9.99}

test benchtime-bounce-past {a bounce run of 10.01 s is over its budget} -body {
    verdict bounce {10.01}
} -result {0 10.01}

# Totals and projection
#
# Trip: 241 runs and 3 fault runs at a mean of (2.95 + 3.01 + 2.89) / 3 =
# 2.95 s give 719.8 s. Iq: 241 runs at 0.30 s give 72.3 s. The two give
# 792.1 s, or 396.05 s on two cores.
test benchtime-totals {totals count the fault runs at the sampled mean} -body {
    set trip [benchtime::summary trip 241 3 {2.95 3.01 2.89}]
    set iq [benchtime::summary iq 241 0 {0.30 0.31 0.29}]
    set whole [benchtime::projection [list $trip $iq] 2]
    list [near [dict get $trip mean] 2.95] [near [dict get $trip total] 719.8] \
        [near [dict get $iq total] 72.3] [dict get $whole runs] \
        [near [dict get $whole total] 792.1] [near [dict get $whole projected] 396.05]
} -result {1 1 1 485 1 1}

test benchtime-given-under {given numbers just under the budget pass} -body {
    lassign [run_script [list --given [case given_under]]] status output
    list $status [regexp {receiver +trip +241 +3 +3 +2\.95 +2\.99 +3 +719\.8 +under} $output] \
        [regexp {projected bench time of sign-off on 2 cores: 396 s \(6\.6 min\)} $output]
} -result {0 1 1}

test benchtime-given-past {given numbers just past the budget fail and name the bench} -body {
    lassign [run_script [list --given [case given_past]]] status output
    list $status [regexp {receiver +trip +241 +3 +3 +2\.95 +3\.01 +3 +719\.8 +OVER} $output] \
        [lindex [split [string trim $output] \n] end]
} -result {1 1 {bench-time: the largest sampled run is over its budget in receiver trip}}

test benchtime-given-garbled {a given time that is not a number fails before the table} -body {
    lassign [run_script [list --given [case given_garbled]]] status output
    list $status [string match *config* $output] \
        [lindex [split [string trim $output] \n] end]
} -result {2 0 {bench-time: cannot time: trip: time '3.0l' is not a number of seconds}}

# Recorded timing of the sign-off runs
#
# The trip bench took about 6 CPU s a run at ac26650, so this case fails and
# stands as a listed miss until the bench is made cheaper and timed again.
test benchtime-recorded {every bench of the recorded timing at ac26650 stays within its budget} -body {
    lassign [run_script [list --given [case recorded_ac26650]]] status output
    puts [lindex [split [string trim $output] \n] end]
    set status
} -result 0

test benchtime-given-missing {a given file that does not exist fails} -body {
    lindex [run_script [list --given [file join $run_folder nothing.txt]]] 0
} -result 2

test benchtime-no-time {a bench without a timed run fails} -body {
    catch {benchtime::summary trip 81 0 {}} message
    set message
} -result {trip has no timed run}

# Times from the timer
test benchtime-time-read {a time of one number is read} -body {
    set channel [open [case time_good]]
    set text [read $channel]
    close $channel
    benchtime::read_seconds $text
} -result 5.69

test benchtime-time-garbled {a time with the timer's note of a killed run fails} -body {
    set channel [open [case time_garbled]]
    set text [read $channel]
    close $channel
    catch {benchtime::read_seconds $text} message
    set message
} -result {garbled time 'Command terminated by signal 9 / 5.69'}

test benchtime-time-empty {an empty time fails} -body {
    catch {benchtime::read_seconds ""} message
    set message
} -result {garbled time ''}

# Sample
test benchtime-sample {the sample is the first, middle and last folder} -body {
    list [benchtime::sample {a b c d e}] [benchtime::sample {a b c d}] \
        [benchtime::sample {a b}] [benchtime::sample {a}] [benchtime::sample {}]
} -result {{a c e} {a b d} {a b} a {}}

# Case tree
test benchtime-tree {the case tree counts its runs and fault runs and times a sample} -body {
    lassign [run_script [list --runs $runs --scratch $scratch case]] status output
    list $status \
        [regexp {case: counting 1 fault runs} $output] \
        [regexp {case +divider +3 +1 +3 [^\n]* under} $output] \
        [regexp {case +ladder +5 +0 +3 [^\n]* under} $output] \
        [regexp -all {bench-time: case ladder (tt_sample_\d+) [0-9.]+ s} $output] \
        [regexp -all -inline {tt_sample_\d+(?= [0-9.]+ s)} $output] \
        [regexp {all: 9 runs} $output]
} -result {0 1 1 1 3 {tt_sample_1 tt_sample_3 tt_sample_11} 1}

test benchtime-tree-copy {the sample runs in a scratch copy with one thread} -body {
    run_script [list --runs $runs --scratch $scratch case]
    set channel [open [file join $scratch case divider ss .spiceinit]]
    set text [read $channel]
    close $channel
    list [file exists [file join $runs case spec divider ss .spiceinit]] \
        [file exists [file join $scratch case divider ss cells.spice]] $text
} -result [list 0 1 "set ngbehavior=hsa\nset num_threads=1\n"]

test benchtime-missing-config {a configuration without run folders fails} -body {
    timed nosuch
} -result [list 2 "no run folders of nosuch in [file join $runs nosuch spec]; run make test first"]

test benchtime-unfinished {a run without its report fails} -body {
    timed unfinished
} -result [list 2 "the last signoff run of unfinished did not finish\
    ([file join $runs unfinished report.json] is missing); run make test first"]

test benchtime-missing-deck {a run folder without run.sp fails} -body {
    timed missing_deck
} -result [list 2 "[file join $runs missing_deck spec divider ss] has no run.sp"]

test benchtime-broken {a deck that ngspice cannot read fails} -body {
    lassign [timed broken] status line
    list $status [string match "ngspice exited with status 1 in *" $line]
} -result {2 1}

test benchtime-silent {a deck that prints no figure fails} -body {
    lassign [timed silent] status line
    list $status [string match "the run in * printed no figure, see *" $line]
} -result {2 1}

test benchtime-error-line {a run that prints an error line and exits 0 fails} -body {
    set folder [file join $run_folder error_line]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* error line\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"half = \$&v(b)\"\necho \"half = 0.5\"\n.endc\n.end"
    close $channel
    catch {benchtime::time_run $folder [file join $scratch error_line]} message
    set message
} -match glob -result {ngspice printed 'Error: &v(b): no such variable.' in *}

test benchtime-make-missing {make bench-time fails when there are no run folders} -body {
    set missing [file join $run_folder nothing]
    set status [catch {exec make --no-print-directory -C $project_root bench-time \
        BENCH_RUNS=$missing 2>@1} output]
    list $status [string match "*no run folders of primitives*run make test first*" $output]
} -result {1 1}

test benchtime-usage {a run without a configuration fails} -body {
    lindex [run_script {}] 0
} -result 2

finish
