# Bench run time

set project [file normalize [file join [file dirname [info script]] ..]]

namespace eval benchtime {
    variable budget 3.0
    variable budgets {bounce 10.0}
    variable cores 2
    variable timer /usr/bin/time
    variable seconds_pattern {^([0-9]+\.?[0-9]*|\.[0-9]+)$}
    variable figure_pattern {^(\w+)\s*=\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable layout_config receiver
    variable ci_limit_minutes 45
    variable estimate_names {drc lvs_extraction fault_rebuilds bounce_bench startup_bench}
    variable startup_ramps 3
    variable startup_levels 2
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

# Give back a path as it is shown, relative to the current folder when under it
proc benchtime::shown {path} {
    set here [file split [pwd]]
    set parts [file split [file normalize $path]]
    if {[llength $parts] > [llength $here]
        && [lrange $parts 0 [expr {[llength $here] - 1}]] eq $here} {
        return [file join {*}[lrange $parts [llength $here] end]]
    }
    return $path
}

# Read one estimate line into its name, CPU seconds and source
proc benchtime::parse_estimate {line} {
    variable seconds_pattern
    variable estimate_names
    if {![regexp {^estimate\s+(\S+)\s+(\S+)\s+from\s+(\S.*)$} $line -> name seconds source]} {
        return -code error "'$line' is not 'estimate NAME CPU_SECONDS from SOURCE'"
    }
    if {$name ni $estimate_names} {
        return -code error "estimate '$name' is none of [join $estimate_names {, }]"
    }
    if {![regexp $seconds_pattern $seconds]} {
        return -code error "estimate $name: '$seconds' is not a number of CPU seconds"
    }
    return [list $name [scan $seconds %g] [string trim $source]]
}

# Read a file of given counts and seconds
#
# A line is CONFIG BENCH RUNS FAULT_RUNS SECONDS..., extracted CONFIG BENCH
# SECONDS... for the same runs on the extracted parts, or an estimate line.
# The result holds the lines of config, bench, runs, fault runs and seconds,
# the extracted seconds of each config and bench, and the estimates.
proc benchtime::read_given {path} {
    if {[catch {read_text $path} text]} {
        return -code error $text
    }
    set found {}
    set extracted {}
    set estimates {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            estimate {
                if {[catch {parse_estimate $line} estimate]} {
                    return -code error "$path line $number: $estimate"
                }
                foreach known $estimates {
                    if {[lindex $known 0] eq [lindex $estimate 0]} {
                        return -code error "$path estimates [lindex $estimate 0] twice"
                    }
                }
                lappend estimates $estimate
            }
            extracted {
                if {[llength $words] < 4} {
                    return -code error "$path line $number is not extracted CONFIG BENCH SECONDS..."
                }
                set key [lrange $words 1 2]
                if {[dict exists $extracted $key]} {
                    return -code error "$path names extracted $key twice"
                }
                dict set extracted $key [lrange $words 3 end]
            }
            default {
                if {[llength $words] < 5} {
                    return -code error "$path line $number is not CONFIG BENCH RUNS FAULT_RUNS SECONDS..."
                }
                lassign $words config bench runs fault_runs
                if {[lsearch -exact $found [list $config $bench]] >= 0} {
                    return -code error "$path names $config $bench twice"
                }
                lappend found [list $config $bench] [list $runs $fault_runs [lrange $words 4 end]]
            }
        }
    }
    if {[llength $found] == 0} {
        return -code error "$path names no bench"
    }
    return [dict create lines $found extracted $extracted estimates $estimates]
}

# Check that the layout projection has all it needs, and give back 1 when
# there is anything to project
proc benchtime::layout_complete {data} {
    variable layout_config
    variable estimate_names
    set extracted [dict get $data extracted]
    set estimates [dict get $data estimates]
    if {[dict size $extracted] == 0 && [llength $estimates] == 0} {
        return 0
    }
    set benches {}
    foreach {key counts} [dict get $data lines] {
        lassign $key config bench
        if {$config eq $layout_config} {
            lappend benches $bench
            if {![dict exists $extracted $key]} {
                return -code error "$config $bench has no time on the extracted parts"
            }
        }
    }
    dict for {key seconds} $extracted {
        lassign $key config bench
        if {$config ne $layout_config} {
            return -code error "extracted times are taken for $layout_config alone, not for $config"
        }
        if {$bench ni $benches} {
            return -code error "$config $bench has a time on the extracted parts and none on the schematic"
        }
    }
    set named {}
    foreach estimate $estimates {
        lappend named [lindex $estimate 0]
    }
    foreach name $estimate_names {
        if {$name ni $named} {
            return -code error "there is no estimate of $name"
        }
    }
    return 1
}

# Read the CPU seconds that make parts-extracted recorded
proc benchtime::read_parts_times {path} {
    if {[catch {read_text $path} text]} {
        return -code error "cannot read $path; run make parts-extracted first"
    }
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^parts\s+([0-9]+)$} $line -> value]
            && ![regexp {^(drawing|extraction)\s+([0-9]+\.?[0-9]*)$} $line -> name value]} {
            return -code error "$path line $number is not 'parts COUNT', 'drawing CPU_SECONDS'\
                or 'extraction CPU_SECONDS'"
        }
        if {[string match parts* $line]} {
            dict set found parts [scan $value %d]
        } else {
            dict set found $name [scan $value %g]
        }
    }
    foreach name {parts drawing extraction} {
        if {![dict exists $found $name]} {
            return -code error "$path gives no $name"
        }
    }
    return $found
}

# Read the seconds and the cell count of the drc check of a sign-off report
proc benchtime::read_drc {path} {
    if {[catch {package require json} message]} {
        return -code error "cannot read JSON: $message (Debian package tcllib)"
    }
    if {[catch {read_text $path} text]} {
        return -code error "cannot read $path; run make test first"
    }
    if {[catch {json::json2dict $text} report]} {
        return -code error "$path is not JSON: $report"
    }
    if {[catch {dict get $report checks drc seconds} seconds]
        || ![string is double -strict $seconds] || $seconds < 0} {
        return -code error "$path has no seconds of the drc check"
    }
    if {[catch {llength [dict get $report checks drc items]} cells] || $cells == 0} {
        return -code error "$path has no cell in the drc check"
    }
    return [list $seconds $cells]
}

# Count the corners of a limits file and the runs of one of its rows
#
# Only the keys that set the count are read: the [[corner]] tables, and the
# row's own corners and at lists.
proc benchtime::row_runs {path row} {
    set text [read_text $path]
    set corners 0
    set table ""
    set inside 0
    set points 1
    set own_corners ""
    set seen 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            set inside 0
            if {$table eq "corner"} {
                incr corners
            }
            continue
        }
        if {$table eq "spec" && [regexp {^name\s*=\s*"(\w+)"$} $line -> name]} {
            set inside [expr {$name eq $row}]
            incr seen $inside
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^corners\s*=\s*\[(.*)\]$} $line -> list]} {
            set own_corners [llength [regexp -all -inline {"\w+"} $list]]
        } elseif {[regexp {^at\s*=\s*\{(.*)\}$} $line -> list]} {
            foreach {all values} [regexp -all -inline {\w+\s*=\s*\[([^\]]*)\]} $list] {
                set points [expr {$points * [llength [split $values ,]]}]
            }
        }
    }
    if {$seen != 1} {
        return -code error "$path has [expr {$seen ? "$seen rows" : "no row"}] named $row"
    }
    if {$corners == 0} {
        return -code error "$path has no corner"
    }
    set used [expr {$own_corners eq "" ? $corners : $own_corners}]
    return [dict create corners $corners row_corners $used points $points \
                runs [expr {$used * $points}]]
}

# Count the faults of the last sign-off run of one configuration
proc benchtime::fault_count {runs config} {
    return [llength [glob -nocomplain -type d -directory [file join $runs $config faults] *]]
}

# Write the estimate lines of what the layout will add
#
# Each line gives its CPU seconds and where they come from.
proc benchtime::estimate_lines {runs config parts_times drc_report limits} {
    variable startup_ramps
    variable startup_levels
    set times [read_parts_times $parts_times]
    lassign [read_drc $drc_report] drc_seconds drc_cells
    set bounce [row_runs $limits bounce_shift]
    set corners [dict get $bounce corners]
    set faults [fault_count $runs $config]
    set drawing [dict get $times drawing]
    set extraction [dict get $times extraction]
    set parts [dict get $times parts]
    set startup_runs [expr {$corners * $startup_ramps * $startup_levels}]

    set drc_report [shown $drc_report]
    set parts_times [shown $parts_times]
    set limits [shown $limits]
    set fault_folder [shown [file join $runs $config faults]]
    set lines {}
    lappend lines "estimate drc [format %.2f $drc_seconds] from the drc check of $drc_report\
        ($drc_cells cells), its wall seconds taken as CPU seconds"
    lappend lines "estimate lvs_extraction [format %.2f $extraction] from signoff extract of\
        the $parts parts in $parts_times"
    lappend lines "estimate fault_rebuilds [format %.2f [expr {$faults * ($drawing + $extraction)}]]\
        from [expr {$faults == 1 ? "1 fault" : "$faults faults"}] in $fault_folder, each the drawing\
        ([format %.2f $drawing] CPU s) and extraction ([format %.2f $extraction] CPU s)\
        of the parts in $parts_times"
    lappend lines "estimate bounce_bench [format %.2f [expr {[dict get $bounce runs] * [budget_of bounce]}]]\
        from [dict get $bounce runs] runs of the bounce_shift row in $limits\
        ([dict get $bounce row_corners] corners, [dict get $bounce points] points) at\
        [format %g [budget_of bounce]] CPU s, the budget of a bounce run"
    lappend lines "estimate startup_bench [format %.2f [expr {$startup_runs * [budget_of startup]}]]\
        from $startup_runs runs ($startup_ramps VDD ramps and $startup_levels input levels at\
        each of the $corners corners in $limits) at [format %g [budget_of startup]] CPU s,\
        the budget of a bench run"
    return $lines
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

# Give back the model lines of a deck, leaving out its include of the cells
proc benchtime::model_lines {text} {
    set found {}
    foreach line [regexp -all -inline -line -nocase {^\s*\.(?:lib|inc|include|model)\s.*$} $text] {
        if {![regexp -nocase {^\s*\.inc(lude)?\s+"?cells\.spice"?\s*$} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Read a file whole
proc benchtime::read_text {path} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Check that a run folder's cells can be replaced by the extracted parts
#
# The models must come from run.sp, since the cells.spice that holds the
# schematic is dropped whole.
proc benchtime::check_substitution {folder} {
    set deck [read_text [file join $folder run.sp]]
    if {![regexp -nocase -line {^\s*\.inc(lude)?\s+"?cells\.spice"?\s*$} $deck]} {
        return -code error "[file join $folder run.sp] does not include cells.spice, so the\
            extracted parts cannot take the place of its cells"
    }
    set dropped [model_lines [read_text [file join $folder cells.spice]]]
    if {[llength $dropped] > 0} {
        return -code error "[file join $folder cells.spice] loads models ('[lindex $dropped 0]'),\
            which the extracted parts would drop"
    }
    if {[llength [model_lines $deck]] == 0} {
        return -code error "[file join $folder run.sp] loads no models"
    }
}

# Give back the folder and command of a run's post script, or nothing
#
# signoff runs a bench's post script after the deck and writes its command to
# post.log.cmd in the run folder, as cd ROOT && bash -e -o pipefail -c 'CMD'.
proc benchtime::post_command {folder} {
    set path [file join $folder post.log.cmd]
    if {![file exists $path]} {
        return {}
    }
    set text [string trim [read_text $path]]
    if {![regexp {^cd (\S+) && bash -e -o pipefail -c '([^']+)'$} $text -> root command]} {
        return -code error "$path is not cd ROOT && bash -e -o pipefail -c 'COMMAND'"
    }
    if {![file isdirectory $root]} {
        return -code error "$path runs its post script in $root, which does not exist"
    }
    return [list $root $command]
}

# Run one deck in a scratch copy of its folder and give back its user seconds
#
# With an extracted netlist, the copy's cells.spice is replaced by it. When
# signoff ran a post script after the deck, it runs again on the copy, with
# SIGNOFF_DIR set to the copy, and its user seconds are added to the deck's.
proc benchtime::time_run {folder copy {extracted ""}} {
    variable timer
    variable figure_pattern
    if {![file isfile [file join $folder run.sp]]} {
        return -code error "$folder has no run.sp"
    }
    if {![file executable $timer]} {
        return -code error "$timer is missing (Debian package time)"
    }
    if {$extracted ne ""} {
        check_substitution $folder
    }
    set post [post_command $folder]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy $folder $copy
    if {$extracted ne ""} {
        file copy -force $extracted [file join $copy cells.spice]
    }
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

    # Fail on an error line of the deck
    set lines [split [read_text $log] \n]
    foreach line $lines {
        if {[regexp -nocase {^error|simulation\(s\) aborted} [string trim $line]]} {
            return -code error "ngspice printed '[string trim $line]' in $copy"
        }
    }

    # Run the post script from the folder that signoff ran it in
    if {[llength $post] > 0} {
        lassign $post root command
        set log [file join $copy post.log]
        cd $root
        set status [catch {exec env SIGNOFF_DIR=$copy \
                               $timer -f %U -o [file join $copy post_seconds.txt] \
                               bash -e -o pipefail -c $command >& $log} message options]
        cd $here
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                return -code error "the post script '$command' exited with status\
                    [lindex $code 2] in $copy, see $log"
            }
            return -code error "cannot run the post script '$command' in $copy: $message"
        }
        lappend lines {*}[split [read_text $log] \n]
    }

    # Fail on a run without any figure, from the deck or its post script
    set figures 0
    foreach line $lines {
        if {[regexp $figure_pattern [string trim $line]]} {
            incr figures
        }
    }
    if {$figures == 0} {
        return -code error "the run in $copy printed no figure, see $log"
    }

    set seconds 0.0
    foreach name [expr {[llength $post] > 0 ? {seconds post_seconds} : {seconds}}] {
        set path [file join $copy $name.txt]
        if {[catch {read_seconds [read_text $path]} value]} {
            return -code error "$value in $path"
        }
        set seconds [expr {$seconds + $value}]
    }
    return [format %.2f $seconds]
}

# Count and time every bench of one configuration
#
# The result holds the lines of config, bench, runs, fault runs and seconds,
# and with an extracted netlist the seconds of the same runs on it.
proc benchtime::measure {runs scratch config {extracted ""}} {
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
    if {$extracted ne ""} {
        puts "bench-time: $config: timing each sampled run again on $extracted"
    }

    set lines {}
    set on_extracted {}
    dict for {bench folders} $found {
        set spec [dict get $folders spec]
        set faults [dict get $folders faults]
        set pool [expr {[llength $spec] > 0 ? $spec : $faults}]
        set picked [sample $pool]
        puts "bench-time: $config $bench: runs [llength $spec], fault runs [llength $faults],\
            timing [llength $picked]"
        set seconds {}
        set extracted_seconds {}
        foreach folder $picked {
            set name [file tail $folder]
            set value [time_run $folder [file join $scratch $config $bench $name]]
            set text "bench-time: $config $bench $name [format %.2f $value] s"
            lappend seconds $value
            if {$extracted ne ""} {
                set value [time_run $folder [file join $scratch $config $bench $name.extracted] \
                               $extracted]
                append text ", on the extracted parts [format %.2f $value] s"
                lappend extracted_seconds $value
            }
            puts $text
        }
        lappend lines [list $config $bench] [list [llength $spec] [llength $faults] $seconds]
        if {$extracted ne ""} {
            dict set on_extracted [list $config $bench] $extracted_seconds
        }
    }
    return [dict create lines $lines extracted $on_extracted]
}

# Write the counts, seconds and estimates in the form that --given reads
proc benchtime::write_record {path data} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Counts and CPU seconds of make bench-time"
    puts $channel "# config bench runs fault_runs seconds"
    foreach {key counts} [dict get $data lines] {
        lassign $counts runs fault_runs seconds
        puts $channel [join [list {*}$key $runs $fault_runs {*}$seconds]]
    }
    dict for {key seconds} [dict get $data extracted] {
        puts $channel [join [list extracted {*}$key {*}$seconds]]
    }
    foreach estimate [dict get $data estimates] {
        lassign $estimate name seconds source
        puts $channel "estimate $name [format %.2f $seconds] from $source"
    }
    close $channel
}

# Print one table line for each bench, and give back those over their budget
proc benchtime::print_table {summaries {label ""}} {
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
                lappend over "$config $bench$label"
            }
        }
    }
    return $over
}

# Print the receiver's CI once the layout exists, on the schematic and on the
# extracted parts, and give back 1 when the second is over its limit
proc benchtime::print_ci {schematic extracted estimates} {
    variable cores
    variable layout_config
    variable ci_limit_minutes
    set bench_schematic [projection $schematic $cores]
    set bench_extracted [projection $extracted $cores]
    set added 0.0
    foreach estimate $estimates {
        set added [expr {$added + [lindex $estimate 1]}]
    }

    puts "bench-time: $layout_config CI on $cores cores once the layout exists"
    set format "%-22s %9s  %-8s  %s"
    puts [format $format item "CPU s" kind from]
    set runs [dict get $bench_schematic runs]
    puts [format $format "benches on schematic" [format %.1f [dict get $bench_schematic total]] \
              measured "$runs runs of the last sign-off at the sampled means"]
    puts [format $format "benches on extracted" [format %.1f [dict get $bench_extracted total]] \
              measured "the same $runs runs at the sampled means on the extracted parts"]
    foreach estimate $estimates {
        lassign $estimate name seconds source
        puts [format $format $name [format %.1f $seconds] estimate $source]
    }

    set over 0
    foreach {label bench} [list "the schematic" $bench_schematic "the extracted parts" $bench_extracted] {
        set total [expr {[dict get $bench total] + $added}]
        set seconds [expr {$total / $cores}]
        set minutes [expr {$seconds / 60}]
        set text "bench-time: $layout_config CI on $label: [format %.1f $total] CPU s,\
            [format %.0f $seconds] s ([format %.1f $minutes] min) on $cores cores"
        if {$label eq "the extracted parts"} {
            if {$minutes > $ci_limit_minutes} {
                append text ", OVER the $ci_limit_minutes min limit"
                set over 1
            } else {
                append text ", within the $ci_limit_minutes min limit"
            }
        }
        puts $text
    }
    return $over
}

# Print the tables and the projections, and give back the count of verdicts
# that fail
proc benchtime::report {data} {
    variable cores
    variable layout_config
    set layout [layout_complete $data]

    # Sum up every bench before printing any
    set summaries {}
    set configs {}
    set on_schematic {}
    set on_extracted {}
    foreach {key counts} [dict get $data lines] {
        lassign $key config bench
        lassign $counts runs fault_runs seconds
        set summary [dict replace [summary $bench $runs $fault_runs $seconds] config $config]
        lappend summaries $summary
        if {$config ni $configs} {
            lappend configs $config
        }
        if {$layout && $config eq $layout_config} {
            lappend on_schematic $summary
            lappend on_extracted [dict replace [summary $bench $runs $fault_runs \
                [dict get $data extracted $key]] config $config]
        }
    }

    # Print one line for each bench, on the extracted parts too
    set over [print_table $summaries]
    if {$layout} {
        puts "bench-time: the same runs of $layout_config on the extracted parts"
        lappend over {*}[print_table $on_extracted " on the extracted parts"]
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

    # Project the receiver's CI with its layout
    set ci_over 0
    if {$layout} {
        set ci_over [print_ci $on_schematic $on_extracted [dict get $data estimates]]
    } elseif {$layout_config in $configs} {
        puts "bench-time: no times on the extracted parts are given, so the CI of\
            $layout_config with its layout is not projected"
    }

    if {[llength $over] > 0} {
        puts "bench-time: the largest sampled run is over its budget in [join $over {, }]"
    } else {
        puts "bench-time: every sampled run is under its budget"
    }
    return [expr {[llength $over] + $ci_over}]
}

# Stop with a reason when the timing cannot be done
proc benchtime::refuse {reason} {
    puts "bench-time: cannot time: $reason"
    return 2
}

proc benchtime::main {project arguments} {
    variable timer
    variable layout_config
    set runs [file join $project build signoff]
    set scratch [file join $project build bench_time]
    set extracted [file join $project build parts_extracted olitrip_receiver.spice]
    set parts_times [file join $project build parts_extracted times.txt]
    set limits [file join $project signoff $layout_config.limits.toml]
    set drc_report ""
    set given ""
    set configs {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --runs - --scratch - --given - --extracted - --parts-times - --drc-report - --limits {
                if {[llength $arguments] == 0} {
                    return [refuse "$word needs a value"]
                }
                set arguments [lassign $arguments [string map {- _} [string range $word 2 end]]]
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
            \[--extracted NETLIST\] \[--parts-times FILE\] \[--drc-report FILE\]\
            \[--limits FILE\] CONFIG... or --given FILE"]
    }

    # Read the given numbers, or count and time the runs
    if {$given ne ""} {
        puts "bench-time: reading the counts and seconds of $given"
        if {[catch {read_given $given} data]} {
            return [refuse $data]
        }
    } else {
        set runs [file normalize $runs]
        set scratch [file normalize $scratch]
        if {$drc_report eq ""} {
            set drc_report [file join $runs primitives report.json]
        }
        foreach config $configs {
            if {[catch {run_folders $runs $config} message]} {
                return [refuse $message]
            }
        }

        # Read the estimates before any run is timed
        set estimates {}
        if {$layout_config in $configs} {
            if {![file isfile $extracted]} {
                return [refuse "the extracted parts netlist $extracted is missing;\
                    run make parts-extracted first"]
            }
            if {[catch {
                foreach line [estimate_lines $runs $layout_config $parts_times $drc_report \
                                  $limits] {
                    lappend estimates [parse_estimate $line]
                }
            } message]} {
                return [refuse $message]
            }
        }

        puts "bench-time: timing user CPU seconds of ngspice and of any post script with $timer,\
            one run at a time"
        set data [dict create lines {} extracted {} estimates $estimates]
        foreach config $configs {
            set netlist [expr {$config eq $layout_config ? [file normalize $extracted] : ""}]
            if {[catch {measure $runs $scratch $config $netlist} measured]} {
                return [refuse $measured]
            }
            dict lappend data lines {*}[dict get $measured lines]
            dict set data extracted [dict merge [dict get $data extracted] \
                                         [dict get $measured extracted]]
        }
        set record [file join $scratch timing.txt]
        write_record $record $data
        puts "bench-time: wrote the counts, seconds and estimates to $record"
    }

    if {[catch {report $data} failed]} {
        return [refuse $failed]
    }
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [benchtime::main $project $argv]
}
