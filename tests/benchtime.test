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
# The trip bench took up to 4.33 CPU s a run on the extracted parts in the
# timing of the sign-off runs at 641f4f4, so this case fails and stands as a
# listed miss until the bench is made cheaper and timed again.
test benchtime-recorded {every bench of the recorded timing at 641f4f4 stays within its budget} -body {
    lassign [run_script [list --given [case recorded_641f4f4]]] status output
    puts [lindex [split [string trim $output] \n] end]
    set status
} -result 0

# The timing of the sign-off runs at 8e1f19d, the first with the stress bench,
# was made on a machine that ran the trip bench about 2.6 times as slow as the
# one of 641f4f4. The trip and stress benches are over the budget on the
# schematic and on the extracted parts, and the delay and noise benches on the
# extracted parts, so this case fails and stands as a listed miss.
test benchtime-recorded-8e1f19d {every bench of the recorded timing at 8e1f19d stays within its budget} -body {
    lassign [run_script [list --given [case recorded_8e1f19d]]] status output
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

# Post scripts
#
# The stand-in deck tests/cases/benchtime/post/run.sp writes v(out) of a
# 1k/1k divider at 3.7 V to half.txt and prints no figure, so only the post
# script, run again on the copy, can give one. post.log.cmd names the project's
# root, so it is written here in the form that signoff writes it.
proc post_folder {name command} {
    set folder [file join $::run_folder post $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases post run.sp] $folder
    set channel [open [file join $folder post.log.cmd] w]
    puts $channel "cd $::project_root && bash -e -o pipefail -c '$command'"
    close $channel
    return $folder
}

test benchtime-post {the post script runs on the copy and its seconds are added} -body {
    set folder [post_folder good "tclsh tests/cases/benchtime/post/half.tcl"]
    set copy [file join $scratch post good]
    set seconds [benchtime::time_run $folder $copy]
    list [string trim [benchtime::read_text [file join $copy post.log]]] \
        [near $seconds [expr {[benchtime::read_text [file join $copy seconds.txt]] \
                                  + [benchtime::read_text [file join $copy post_seconds.txt]]}]] \
        [file exists [file join $folder half.txt]] [info exists ::env(SIGNOFF_DIR)]
} -result {{half = 1.85} 1 0 0}

test benchtime-post-fails {a post script that exits with an error fails} -body {
    set folder [post_folder fails "exit 3"]
    catch {benchtime::time_run $folder [file join $scratch post fails]} message
    set message
} -match glob -result {the post script 'exit 3' exited with status 3 in *}

test benchtime-post-silent {a deck and post script that print no figure fail} -body {
    set folder [post_folder silent "tclsh tests/cases/benchtime/post/nothing.tcl"]
    catch {benchtime::time_run $folder [file join $scratch post silent]} message
    set message
} -match glob -result {the run in * printed no figure, see *post.log}

test benchtime-post-garbled {a post command that does not read as signoff writes it fails} -body {
    set folder [post_folder garbled "tclsh tests/cases/benchtime/post/half.tcl"]
    set channel [open [file join $folder post.log.cmd] w]
    puts $channel "tclsh tests/cases/benchtime/post/half.tcl"
    close $channel
    catch {benchtime::time_run $folder [file join $scratch post garbled]} message
    set message
} -match glob -result {*post.log.cmd is not cd ROOT && bash -e -o pipefail -c 'COMMAND'}

test benchtime-post-no-root {a post command whose folder does not exist fails} -body {
    set folder [post_folder no_root "tclsh tests/cases/benchtime/post/half.tcl"]
    set channel [open [file join $folder post.log.cmd] w]
    puts $channel "cd [file join $run_folder nothing] && bash -e -o pipefail -c 'true'"
    close $channel
    catch {benchtime::time_run $folder [file join $scratch post no_root]} message
    set message
} -match glob -result {*runs its post script in *nothing, which does not exist}

# Receiver CI with its layout
#
# The extracted runs of the under case cost 2000 x 2.6 = 5200 CPU s and its
# estimates 198 CPU s, 5398 CPU s in all, or 2699 s on two cores. The past
# case has 4 CPU s more, which gives 2701 s against the 2700 s of 45 minutes.
test benchtime-ci-under {a CI just within 45 minutes on the extracted parts passes} -body {
    lassign [run_script [list --given [case given_ci_under]]] status output
    list $status \
        [regexp {receiver +trip +2000 +0 +3 +2\.60 +2\.60 +3 +5200\.0 +under} $output] \
        [regexp {receiver CI on the schematic: 4198\.0 CPU s, 2099 s \(35\.0 min\) on 2 cores} \
             $output] \
        [regexp {receiver CI on the extracted parts: 5398\.0 CPU s, 2699 s \(45\.0 min\) on 2 cores, within the 45 min limit} $output]
} -result {0 1 1 1}

test benchtime-ci-past {a CI just past 45 minutes on the extracted parts fails} -body {
    lassign [run_script [list --given [case given_ci_past]]] status output
    list $status \
        [regexp {receiver CI on the extracted parts: 5402\.0 CPU s, 2701 s \(45\.0 min\) on 2 cores, OVER the 45 min limit} $output] \
        [lindex [split [string trim $output] \n] end]
} -result {1 1 {bench-time: every sampled run is under its budget}}

test benchtime-ci-estimates {every estimate is printed as an estimate with its source} -body {
    lassign [run_script [list --given [case given_ci_under]]] status output
    list [regexp -all -line {^\w+ +[0-9.]+ +estimate +the case$} $output] \
        [regexp -all -line {^benches on \w+ +[0-9.]+ +measured } $output]
} -result {5 2}

test benchtime-estimate-garbled {an estimate whose seconds are not a number fails} -body {
    lassign [run_script [list --given [case given_estimate_garbled]]] status output
    list $status [string match *config* $output] [lindex [split [string trim $output] \n] end]
} -result [list 2 0 "bench-time: cannot time: [case given_estimate_garbled] line 4:\
    estimate drc: '1O' is not a number of CPU seconds"]

test benchtime-estimate-unsourced {an estimate that does not say where it comes from fails} -body {
    lassign [run_script [list --given [case given_estimate_unsourced]]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result [list 2 "bench-time: cannot time: [case given_estimate_unsourced] line 7:\
    'estimate bounce_bench 100 the case' is not 'estimate NAME CPU_SECONDS from SOURCE'"]

test benchtime-estimate-missing {a layout projection without the start-up estimate fails} -body {
    lassign [run_script [list --given [case given_estimate_missing]]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {2 {bench-time: cannot time: there is no estimate of startup_bench}}

test benchtime-extracted-missing-bench {a receiver bench without extracted times fails} -body {
    lassign [run_script [list --given [case given_extracted_missing]]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {2 {bench-time: cannot time: receiver iq has no time on the extracted parts}}

test benchtime-extracted-first {the largest extracted run is found when it comes first} -body {
    lassign [run_script [list --given [case given_extracted_first]]] status output
    list $status [regexp {receiver +trip +100 +0 +2 +2\.98 +3\.01 +3 +298\.0 +OVER} $output] \
        [lindex [split [string trim $output] \n] end]
} -result {1 1 {bench-time: the largest sampled run is over its budget in receiver trip on the extracted parts}}

test benchtime-extracted-last {the largest extracted run is found when it comes last} -body {
    lassign [run_script [list --given [case given_extracted_last]]] status output
    list $status [regexp {receiver +trip +100 +0 +2 +2\.98 +3\.01 +3 +298\.0 +OVER} $output] \
        [lindex [split [string trim $output] \n] end]
} -result {1 1 {bench-time: the largest sampled run is over its budget in receiver trip on the extracted parts}}

test benchtime-ci-not-given {a given file without extracted times says that the CI is not projected} -body {
    lassign [run_script [list --given [case given_under]]] status output
    list $status [regexp {no times on the extracted parts are given, so the CI of receiver\
        with its layout is not projected} $output]
} -result {0 1}

# Sources of the estimates
test benchtime-parts-times {the recorded drawing and extraction are read} -body {
    benchtime::read_parts_times [case parts_times]
} -result {parts 12 drawing 0.42 extraction 9.3}

test benchtime-parts-times-garbled {a garbled line of the recorded times fails} -body {
    catch {benchtime::read_parts_times [case parts_times_garbled]} message
    set message
} -result "[case parts_times_garbled] line 3 is not 'parts COUNT', 'drawing CPU_SECONDS'\
    or 'extraction CPU_SECONDS'"

test benchtime-parts-times-missing {missing recorded times fail} -body {
    catch {benchtime::read_parts_times [file join $run_folder nothing.txt]} message
    set message
} -result "cannot read [file join $run_folder nothing.txt]; run make parts-extracted first"

test benchtime-drc-read {the drc seconds and cell count of a report are read} -body {
    benchtime::read_drc [file join $cases drc_report.json]
} -result {9.1 2}

test benchtime-drc-missing {a report without a drc check fails} -body {
    catch {benchtime::read_drc [file join $cases drc_report_nodrc.json]} message
    set message
} -result "[file join $cases drc_report_nodrc.json] has no seconds of the drc check"

test benchtime-drc-garbled {a report that is not JSON fails} -body {
    catch {benchtime::read_drc [case parts_times]} message
    string match "[case parts_times] is not JSON: *" $message
} -result 1

test benchtime-row-runs {the bounce row runs at every corner and point} -body {
    benchtime::row_runs [file join $cases limits.toml] bounce_shift
} -result {corners 3 row_corners 3 points 4 runs 12}

test benchtime-row-missing {a limits file without the bounce row fails} -body {
    catch {benchtime::row_runs [file join $cases limits_no_bounce.toml] bounce_shift} message
    set message
} -result "[file join $cases limits_no_bounce.toml] has no row named bounce_shift"

# Layout case tree
#
# Each run folder loads its resistor model in run.sp and its divider from
# cells.spice. The extracted divider adds 100 Ohm above the tap, so its half
# is 3.7 x 1000 / 2100 = 1.7619 V.
set layout_runs [file join $cases layout_runs]
set layout_options [list --scratch $scratch --extracted [file join $cases extracted_divider.spice] \
    --parts-times [case parts_times] --drc-report [file join $cases drc_report.json] \
    --limits [file join $cases limits.toml]]

test benchtime-layout-tree {the layout tree is timed on both netlists and projected} -body {
    lassign [run_script [list --runs $layout_runs {*}$layout_options receiver]] status output
    list $status \
        [regexp -all {bench-time: receiver divider \w+ [0-9.]+ s, on the extracted parts [0-9.]+ s} \
             $output] \
        [regexp -line {^drc +9\.1 +estimate +the drc check of } $output] \
        [regexp -line {^fault_rebuilds +9\.7 +estimate +1 fault in } $output] \
        [regexp -line {^bounce_bench +120\.0 +estimate +12 runs of the bounce_shift row } \
             $output] \
        [regexp -line {^startup_bench +54\.0 +estimate +18 runs } $output] \
        [regexp {receiver CI on the extracted parts: .* within the 45 min limit} $output]
} -result {0 2 1 1 1 1 1}

test benchtime-layout-copy {the extracted run replaces the cells and keeps the models} -body {
    run_script [list --runs $layout_runs {*}$layout_options receiver]
    set copy [file join $scratch receiver divider tt.extracted]
    set channel [open [file join $copy cells.spice]]
    set cells [read $channel]
    close $channel
    set channel [open [file join $cases extracted_divider.spice]]
    set wanted [read $channel]
    close $channel
    set channel [open [file join $copy timed.log]]
    set log [read $channel]
    close $channel
    list [expr {$cells eq $wanted}] [file exists [file join $copy models.spice]] \
        [regexp {half = 1\.7619} $log]
} -result {1 1 1}

test benchtime-layout-record {the record of a timing reads back to the same projection} -body {
    lassign [run_script [list --runs $layout_runs {*}$layout_options receiver]] status output
    regexp -line {^bench-time: receiver CI on the extracted parts: .*$} $output timed
    lassign [run_script [list --given [file join $scratch timing.txt]]] status again
    regexp -line {^bench-time: receiver CI on the extracted parts: .*$} $again given
    list $status [expr {$timed eq $given}]
} -result {0 1}

test benchtime-layout-no-netlist {a missing extracted netlist fails with its reason} -body {
    set options [lreplace $layout_options 3 3 [file join $run_folder nothing.spice]]
    lassign [run_script [list --runs $layout_runs {*}$options receiver]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result [list 2 "bench-time: cannot time: the extracted parts netlist\
    [file join $run_folder nothing.spice] is missing; run make parts-extracted first"]

test benchtime-layout-no-cells {a run folder whose run.sp does not include cells.spice fails} -body {
    lassign [run_script [list --runs [file join $cases nocells_runs] {*}$layout_options receiver]] \
        status output
    list $status [lindex [split [string trim $output] \n] end]
} -result [list 2 "bench-time: cannot time: [file join $cases nocells_runs receiver spec divider tt\
    run.sp] does not include cells.spice, so the extracted parts cannot take the place of its cells"]

test benchtime-layout-model-cells {a run folder whose cells.spice loads the models fails} -body {
    lassign [run_script [list --runs [file join $cases modelcells_runs] {*}$layout_options \
                             receiver]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result [list 2 "bench-time: cannot time: [file join $cases modelcells_runs receiver spec divider\
    tt cells.spice] loads models ('.include models.spice'), which the extracted parts would drop"]

test benchtime-layout-no-estimate-source {missing recorded times fail before any run is timed} -body {
    set options [lreplace $layout_options 5 5 [file join $run_folder nothing.txt]]
    lassign [run_script [list --runs $layout_runs {*}$options receiver]] status output
    list $status [regexp {timing user CPU} $output] [lindex [split [string trim $output] \n] end]
} -result [list 2 0 "bench-time: cannot time: cannot read [file join $run_folder nothing.txt];\
    run make parts-extracted first"]

finish
