# Bench run time

set project [file normalize [file join [file dirname [info script]] ..]]

namespace eval benchtime {
    variable budget 3.0
    variable budgets {bounce 10.0}
    variable cores 2
    variable timer /usr/bin/time
    variable seconds_pattern {^([0-9]+\.?[0-9]*|\.[0-9]+)$}
    variable figure_pattern {^(\w+)\s*=\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Give back the per-run budget of a bench in CPU seconds
proc benchtime::budget_of {bench} {
    variable budget
    variable budgets
    if {[dict exists $budgets $bench]} {
        return [dict get $budgets $bench]
    }
    return $budget
}

# Pick the first, middle and last folder of a sorted list
proc benchtime::sample {folders} {
    set count [llength $folders]
    set picked {}
    foreach index [list 0 [expr {($count - 1) / 2}] [expr {$count - 1}]] {
        set folder [lindex $folders $index]
        if {$count > 0 && $folder ni $picked} {
            lappend picked $folder
        }
    }
    return $picked
}

# Read the user seconds that the timer wrote, or raise an error
proc benchtime::read_seconds {text} {
    variable seconds_pattern
    set text [string trim $text]
    if {![regexp $seconds_pattern $text]} {
        return -code error "garbled time '[string map {\n { / }} $text]'"
    }
    return [scan $text %g]
}

# Sum up one bench from its counts and its sampled seconds
#
# The total costs every run at the mean of the sample, and the verdict takes
# the largest sampled run, since every run must stay under the budget.
proc benchtime::summary {bench runs fault_runs seconds} {
    variable seconds_pattern
    foreach {name count} [list runs $runs "fault runs" $fault_runs] {
        if {![string is digit -strict $count]} {
            return -code error "$bench: $name '$count' is not a whole number"
        }
    }
    if {$runs + $fault_runs == 0} {
        return -code error "$bench has no run"
    }
    if {[llength $seconds] == 0} {
        return -code error "$bench has no timed run"
    }
    set sum 0.0
    set largest ""
    foreach value $seconds {
        if {![regexp $seconds_pattern $value]} {
            return -code error "$bench: time '$value' is not a number of seconds"
        }
        set sum [expr {$sum + $value}]
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    set mean [expr {$sum / [llength $seconds]}]
    set limit [budget_of $bench]
    return [dict create bench $bench runs $runs fault_runs $fault_runs \
                timed [llength $seconds] mean $mean largest [expr {double($largest)}] \
                total [expr {($runs + $fault_runs) * $mean}] budget $limit \
                under [expr {$largest < $limit}]]
}

# Add up the totals of several benches and project them onto the cores
proc benchtime::projection {summaries cores} {
    set runs 0
    set total 0.0
    foreach summary $summaries {
        incr runs [expr {[dict get $summary runs] + [dict get $summary fault_runs]}]
        set total [expr {$total + [dict get $summary total]}]
    }
    return [dict create runs $runs total $total projected [expr {$total / $cores}]]
}

# Read a file of given counts and seconds into lines of config, bench, runs,
# fault runs and seconds
proc benchtime::read_given {path} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 5} {
            return -code error "$path line $number is not CONFIG BENCH RUNS FAULT_RUNS SECONDS..."
        }
        lassign $words config bench runs fault_runs
        if {[lsearch -exact $found [list $config $bench]] >= 0} {
            return -code error "$path names $config $bench twice"
        }
        lappend found [list $config $bench] [list $runs $fault_runs [lrange $words 4 end]]
    }
    if {[llength $found] == 0} {
        return -code error "$path names no bench"
    }
    return $found
}

# Find the run folders of each bench of one configuration
#
# The runs of the faults are counted with their bench. A bench's folders are
# sorted by dictionary order, so sample_2 comes before sample_10.
proc benchtime::run_folders {runs config} {
    set base [file join $runs $config]
    if {![file isdirectory [file join $base spec]]} {
        return -code error "no run folders of $config in [file join $base spec]; run make test first"
    }
    if {![file exists [file join $base report.json]]} {
        return -code error "the last signoff run of $config did not finish\
            ([file join $base report.json] is missing); run make test first"
    }
    set found {}
    foreach bench_folder [lsort [glob -nocomplain -type d -directory [file join $base spec] *]] {
        dict set found [file tail $bench_folder] spec \
            [lsort -dictionary [glob -nocomplain -type d -directory $bench_folder *]]
        dict set found [file tail $bench_folder] faults {}
    }
    foreach bench_folder [lsort [glob -nocomplain -type d [file join $base faults * run spec *]]] {
        set bench [file tail $bench_folder]
        if {![dict exists $found $bench]} {
            dict set found $bench spec {}
        }
        dict set found $bench faults [concat [dict get $found $bench faults] \
            [lsort -dictionary [glob -nocomplain -type d -directory $bench_folder *]]]
    }
    if {[dict size $found] == 0} {
        return -code error "no bench folder in [file join $base spec]; run make test first"
    }
    dict for {bench folders} $found {
        set all [concat [dict get $folders spec] [dict get $folders faults]]
        if {[llength $all] == 0} {
            return -code error "bench $bench of $config has no run folder"
        }
        foreach folder $all {
            if {![file isfile [file join $folder run.sp]]} {
                return -code error "$folder has no run.sp"
            }
        }
    }
    return $found
}

# Run one deck in a scratch copy of its folder and give back its user seconds
proc benchtime::time_run {folder copy} {
    variable timer
    variable figure_pattern
    if {![file isfile [file join $folder run.sp]]} {
        return -code error "$folder has no run.sp"
    }
    if {![file executable $timer]} {
        return -code error "$timer is missing (Debian package time)"
    }
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy $folder $copy
    set channel [open [file join $copy .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset num_threads=1"
    close $channel

    # Run the deck with both of its streams in one log
    set here [pwd]
    cd $copy
    set status [catch {exec $timer -f %U -o seconds.txt ngspice -b run.sp >& timed.log} \
                    message options]
    cd $here
    set log [file join $copy timed.log]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return -code error "ngspice exited with status [lindex $code 2] in $copy, see $log"
        }
        return -code error "cannot run ngspice in $copy: $message"
    }

    # Fail on an error line and on a log without any figure
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    set figures 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {^error|simulation\(s\) aborted} $line]} {
            return -code error "ngspice printed '$line' in $copy"
        }
        if {[regexp $figure_pattern $line]} {
            incr figures
        }
    }
    if {$figures == 0} {
        return -code error "the run in $copy printed no figure, see $log"
    }

    set channel [open [file join $copy seconds.txt]]
    set text [read $channel]
    close $channel
    if {[catch {read_seconds $text} seconds]} {
        return -code error "$seconds in [file join $copy seconds.txt]"
    }
    return $seconds
}

# Count and time every bench of one configuration, and give back the lines
# of config, bench, runs, fault runs and seconds
proc benchtime::measure {runs scratch config} {
    set found [run_folders $runs $config]
    set fault_total 0
    dict for {bench folders} $found {
        incr fault_total [llength [dict get $folders faults]]
    }
    if {$fault_total > 0} {
        puts "bench-time: $config: counting $fault_total fault runs from\
            [file join $runs $config faults] with their benches"
    } else {
        puts "bench-time: $config: no fault runs in [file join $runs $config faults]"
    }

    set lines {}
    dict for {bench folders} $found {
        set spec [dict get $folders spec]
        set faults [dict get $folders faults]
        set pool [expr {[llength $spec] > 0 ? $spec : $faults}]
        set picked [sample $pool]
        puts "bench-time: $config $bench: runs [llength $spec], fault runs [llength $faults],\
            timing [llength $picked]"
        set seconds {}
        foreach folder $picked {
            set name [file tail $folder]
            set value [time_run $folder [file join $scratch $config $bench $name]]
            puts "bench-time: $config $bench $name [format %.2f $value] s"
            lappend seconds $value
        }
        lappend lines [list $config $bench] [list [llength $spec] [llength $faults] $seconds]
    }
    return $lines
}

# Print the table and the projection, and give back the count of benches
# over their budget
proc benchtime::report {lines} {
    variable cores

    # Sum up every bench before printing any
    set summaries {}
    set configs {}
    foreach {key counts} $lines {
        lassign $key config bench
        lassign $counts runs fault_runs seconds
        lappend summaries [dict replace [summary $bench $runs $fault_runs $seconds] config $config]
        if {$config ni $configs} {
            lappend configs $config
        }
    }

    # Print one line for each bench
    set format "%-11s %-9s %6s %7s %6s %7s %9s %8s %9s  %s"
    puts [format $format config bench runs faults timed "mean s" "largest s" "budget s" \
              "total s" verdict]
    set over {}
    foreach summary $summaries {
        dict with summary {
            puts [format $format $config $bench $runs $fault_runs $timed [format %.2f $mean] \
                      [format %.2f $largest] [format %g $budget] [format %.1f $total] \
                      [expr {$under ? "under" : "OVER"}]]
            if {!$under} {
                lappend over "$config $bench"
            }
        }
    }

    # Print the totals of each configuration and of all
    foreach config $configs {
        set own {}
        foreach summary $summaries {
            if {[dict get $summary config] eq $config} {
                lappend own $summary
            }
        }
        set sum [projection $own $cores]
        puts "bench-time: $config: [dict get $sum runs] runs,\
            [format %.1f [dict get $sum total]] CPU s"
    }
    set whole [projection $summaries $cores]
    dict with whole {
        puts "bench-time: all: $runs runs, [format %.1f $total] CPU s\
            ([format %.1f [expr {$total / 60}]] CPU min)"
        puts "bench-time: projected bench time of sign-off on $cores cores:\
            [format %.0f $projected] s ([format %.1f [expr {$projected / 60}]] min)"
    }
    if {[llength $over] > 0} {
        puts "bench-time: the largest sampled run is over its budget in [join $over {, }]"
    } else {
        puts "bench-time: every sampled run is under its budget"
    }
    return [llength $over]
}

# Stop with a reason when the timing cannot be done
proc benchtime::refuse {reason} {
    puts "bench-time: cannot time: $reason"
    return 2
}

proc benchtime::main {project arguments} {
    variable timer
    set runs [file join $project build signoff]
    set scratch [file join $project build bench_time]
    set given ""
    set configs {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --runs - --scratch - --given {
                if {[llength $arguments] == 0} {
                    return [refuse "$word needs a value"]
                }
                set arguments [lassign $arguments [string range $word 2 end]]
            }
            default {
                if {[string match -* $word]} {
                    return [refuse "unknown option $word"]
                }
                lappend configs $word
            }
        }
    }
    if {($given eq "") == ([llength $configs] == 0)} {
        return [refuse "usage: tclsh analysis/bench_time.tcl \[--runs DIR\] \[--scratch DIR\]\
            CONFIG... or --given FILE"]
    }

    # Read the given numbers, or count and time the runs
    if {$given ne ""} {
        puts "bench-time: reading the counts and seconds of $given"
        if {[catch {read_given $given} lines]} {
            return [refuse $lines]
        }
    } else {
        puts "bench-time: timing user CPU seconds of ngspice with $timer, one run at a time"
        set lines {}
        foreach config $configs {
            if {[catch {measure [file normalize $runs] [file normalize $scratch] $config} \
                     measured]} {
                return [refuse $measured]
            }
            lappend lines {*}$measured
        }
    }

    if {[catch {report $lines} over]} {
        return [refuse $over]
    }
    return [expr {$over > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [benchtime::main $project $argv]
}
