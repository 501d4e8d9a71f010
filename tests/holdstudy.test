# Trip bench hold study tests

source [file join [file dirname [info script]] setup.tcl]
source [file join $project_root analysis hold_study.tcl]

# Write the run logs of every point, with the given trips at one point
#
# Every other point gets trips that agree across the three holds. A log line
# may be dropped or replaced to garble one point.
proc logs {moved_bench moved_vih moved_vil {garble {}}} {
    set folder [file join $::run_folder logs]
    file delete -force $folder
    foreach bench {trip_half trip trip_twice} {
        foreach corner {fs_rhigh ss_rhigh} {
            foreach vdd {2.0 3.7 5.5} {
                set vih 0.99418
                set vil 0.96998
                if {$bench eq $moved_bench && $corner eq "ss_rhigh" && $vdd eq "2.0"} {
                    set vih $moved_vih
                    set vil $moved_vil
                }
                set run [file join $folder spec $bench ${corner}_temp_-40.0_vdd_$vdd]
                file mkdir $run
                set text "trip: the ramp crosses at 1.006 V rising and 0.956 V falling\n"
                append text "vih = $vih\nvil = $vil\nhysteresis = 24.2\n"
                if {$garble ne "" && $bench eq "trip" && $corner eq "fs_rhigh" && $vdd eq "3.7"} {
                    set text [string map $garble $text]
                }
                set channel [open [file join $run run.log] w]
                puts -nonewline $channel $text
                close $channel
            }
        }
    }
    return $folder
}

proc misses {folder} {
    return [lindex [hold::judge [hold::figures $folder]] 1]
}

test hold-agree {trips that agree at every hold give no miss and twelve rows} -body {
    set judged [hold::judge [hold::figures [logs trip 0.99418 0.96998]]]
    list [llength [lindex $judged 0]] [lindex $judged 1]
} -result {12 0}

test hold-twice-inside {twice the hold moving a trip by 0.04 mV is no miss} -body {
    misses [logs trip_twice 0.99422 0.96998]
} -result 0

test hold-twice-past-up {twice the hold moving the rising trip up by 0.06 mV is a miss} -body {
    misses [logs trip_twice 0.99424 0.96998]
} -result 1

test hold-twice-past-down {twice the hold moving the falling trip down by 0.06 mV is a miss} -body {
    misses [logs trip_twice 0.99418 0.96992]
} -result 1

test hold-half-not-judged {half the hold may move a trip by more, since only doubling is held to the limit} -body {
    misses [logs trip_half 0.99518 0.96998]
} -result 0

test hold-missing-log {a point without its log fails} -body {
    set folder [logs trip 0.99418 0.96998]
    file delete -force [file join $folder spec trip_twice ss_rhigh_temp_-40.0_vdd_5.5]
    catch {hold::figures $folder} message
    string match "hold: cannot read the log of trip_twice at ss_rhigh, -40 C, 5.5 V: *" $message
} -result 1

test hold-missing-figure {a log without its falling trip fails} -body {
    catch {hold::figures [logs trip 0.99418 0.96998 {"vil = 0.96998\n" ""}]} message
    string match "hold: * prints vil 0 times, not once" $message
} -result 1

test hold-garbled-figure {a trip that is not a number fails} -body {
    catch {hold::figures [logs trip 0.99418 0.96998 {"vih = 0.99418" "vih = abc"}]} message
    string match "hold: * prints vih = 'abc', which is not a number" $message
} -result 1

test hold-twice-printed {a log that prints a trip twice fails} -body {
    catch {hold::figures [logs trip 0.99418 0.96998 {"vih = 0.99418" "vih = 0.99418\nvih = 0.99419"}]} message
    string match "hold: * prints vih 2 times, not once" $message
} -result 1

test hold-scaled {the hold is doubled in the deck} -body {
    lassign [hold::scaled ".param v_from=0.5 t_step=0.2u t_hold=5u\n" 2] hold text
    list $hold [string trim $text]
} -result {5 {.param v_from=0.5 t_step=0.2u t_hold=10u}}

test hold-scaled-missing {a deck without its hold fails} -body {
    catch {hold::scaled ".param t_step=0.5u\n" 2} message
    set message
} -result {hold: the trip bench must set t_hold once, in us}

test hold-scaled-twice {a deck that sets the hold twice fails} -body {
    catch {hold::scaled ".param t_hold=5u\n.param t_hold=6u\n" 2} message
    set message
} -result {hold: the trip bench must set t_hold once, in us}

# Refuse a missing extracted netlist before any run
proc study_script {arguments} {
    set script [file join $::project_root analysis hold_study.tcl]
    set status 0
    if {[catch {exec tclsh $script {*}$arguments 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test hold-extracted-missing {an extracted netlist that does not exist stops the study with exit 2} -body {
    study_script [list --extracted [file join $run_folder nothing.spice] [file join $run_folder out.rst]]
} -result {2 {hold: cannot read the extracted netlist */nothing.spice, run make parts-extracted first}} -match glob

test hold-extracted-no-value {--extracted without a netlist stops the study with exit 2} -body {
    study_script --extracted
} -result {2 {hold: --extracted needs a netlist}}

# Write both tables
test hold-document-two {the document holds one table for each netlist, with its own verdict} -body {
    set rows [list [list fs_rhigh 2.0 vih 0.9942 0.99417 0.99417 0.03 0.0]]
    set missed [list [list fs_rhigh 2.0 vil 0.9700 0.96990 0.96998 0.1 0.08]]
    set path [file join $run_folder two.rst]
    hold::document $path 5 [list schematic $rows 0 "extracted parts" $missed 1] "run of test"
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all {\nOn the schematic\n-+\n} $text] [regexp -all {\nOn the extracted parts\n-+\n} $text] \
        [regexp {schematic and on its extracted parts\.} $text] \
        [regexp {less than 0.05 mV\.\n\nOn the extracted} $text] \
        [regexp {moved 1 trips by 0.05 mV or more\.\n$} $text]
} -result {1 1 1 1 1}

finish
