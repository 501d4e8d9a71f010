# Threshold study tests

source [file join [file dirname [info script]] setup.tcl]
source [file join $project_root analysis threshold_study.tcl]

set cases [file join $project_root tests cases study]
set fit [hand::read_fit [file join $cases fit.txt]]

# Input trips of the open-loop sweep at tt, 25 C (study run of 2026-12-25)
set sweep [dict create \
    2.0 {vi_rise 0.8857750 vi_fall 0.8545751} \
    3.7 {vi_rise 0.8940697 vi_fall 0.8615785} \
    5.5 {vi_rise 0.8964535 vi_fall 0.8635325}]

proc misses {fit sweep} {
    return [lindex [study::compare $fit $sweep] 1]
}

test study-agree {the hand trips of the committed fit lie within 10 mV of the sweep} -body {
    lassign [study::compare $fit $sweep] rows misses
    list [llength $rows] $misses
} -result {6 0}

test study-double-kn {doubling KN in both forms fails the comparison at every trip} -body {
    set doubled $fit
    dict set doubled kn [expr {2 * [dict get $fit kn]}]
    dict set doubled ekv_kn [expr {2 * [dict get $fit ekv_kn]}]
    misses $doubled $sweep
} -result 12

test study-swap-trips {swapping the rising and falling trips fails the comparison at every trip} -body {
    set swapped {}
    dict for {vdd trips} $sweep {
        dict set swapped $vdd [dict create vi_rise [dict get $trips vi_fall] vi_fall [dict get $trips vi_rise]]
    }
    misses $fit $swapped
} -result 12

# Move one sweep point so that the EKV form lies just inside or past 10 mV
proc moved {fit sweep offset_mv} {
    set ekv [dict get [hand::trips $fit 3.7] vi_fall_ekv]
    dict set sweep 3.7 vi_fall [expr {$ekv - $offset_mv / 1000.0}]
    return [lindex [study::compare $fit $sweep] 0]
}

proc ekv_verdict {rows} {
    foreach row $rows {
        lassign $row vdd trip measured square square_diff ekv ekv_diff
        if {$vdd eq "3.7" && $trip eq "fall"} {
            return [expr {abs($ekv_diff) >= 10.0 ? "miss" : "inside"}]
        }
    }
    return none
}

test study-just-inside {an EKV trip 9.9 mV from the sweep is inside} -body {
    ekv_verdict [moved $fit $sweep 9.9]
} -result inside

test study-just-past {an EKV trip 10.1 mV from the sweep is a miss} -body {
    ekv_verdict [moved $fit $sweep 10.1]
} -result miss

test study-just-past-below {an EKV trip 10.1 mV below the sweep is a miss too} -body {
    ekv_verdict [moved $fit $sweep -10.1]
} -result miss

test study-missing-supply {a sweep without a table supply fails} -body {
    catch {study::compare $fit [dict remove $sweep 5.5]} message
    set message
} -result {study: the sweep has no point at 5.5 V}

test study-open-loop {the open-loop copy breaks the gate of M2 out as FB} -body {
    set channel [open [file join $project_root receiver olitrip_receiver.spice]]
    set text [study::open_loop [read $channel]]
    close $channel
    list [regexp -line {^XM2 B FB VDD VDD olitrip_receiver_m2$} $text] \
        [regexp -line {^\.subckt olitrip_receiver_open IN OUT VDD VSS FB$} $text] \
        [regexp -line {^\.include \.\./\.\./receiver/parts\.spice$} $text]
} -result {1 1 1}

test study-open-loop-missing {a schematic without the M2 line fails} -body {
    catch {study::open_loop ".include parts.spice\n.subckt olitrip_receiver IN OUT VDD VSS\n.ends olitrip_receiver\n"} message
    set message
} -result {study: the schematic must have exactly one line matching ^XM2 B OUT VDD VDD olitrip_receiver_m2$}

# Write one run log of the sweep bench
proc run_log {folder vdd text} {
    set run [file join $folder spec dc_open tt_temp_25.0_vdd_$vdd]
    file mkdir $run
    set channel [open [file join $run run.log] w]
    puts -nonewline $channel $text
    close $channel
}

test study-read-runs {the figures are read from the run logs} -body {
    set folder [file join $::run_folder runs_good]
    file delete -force $folder
    run_log $folder 2.0 "vi_rise             =  8.857750e-01 \nvi_fall             =  8.545751e-01\n"
    study::read_runs $folder dc_open {2.0} {vi_rise vi_fall}
} -result {2.0 {vi_rise 8.857750e-01 vi_fall 8.545751e-01}}

test study-read-missing-log {a supply without its log fails} -body {
    set folder [file join $::run_folder runs_missing]
    file delete -force $folder
    run_log $folder 2.0 "vi_rise = 0.8857\nvi_fall = 0.8545\n"
    catch {study::read_runs $folder dc_open {2.0 3.7} {vi_rise vi_fall}} message
    string match "study: cannot read the log of dc_open at 3.7 V: *" $message
} -result 1

test study-read-garbled {a figure that is not a number fails} -body {
    set folder [file join $::run_folder runs_garbled]
    file delete -force $folder
    run_log $folder 2.0 "vi_rise = failed\nvi_fall = 0.8545\n"
    catch {study::read_runs $folder dc_open {2.0} {vi_rise vi_fall}} message
    string match "study: * prints vi_rise = 'failed', which is not a number" $message
} -result 1

test study-read-twice {a figure printed twice fails} -body {
    set folder [file join $::run_folder runs_twice]
    file delete -force $folder
    run_log $folder 2.0 "vi_rise = 0.8857\nvi_rise = 0.8858\nvi_fall = 0.8545\n"
    catch {study::read_runs $folder dc_open {2.0} {vi_rise vi_fall}} message
    string match "study: * prints vi_rise 2 times, not once" $message
} -result 1

finish
