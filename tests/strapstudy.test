# R0 strap study tests

source [file join [file dirname [info script]] setup.tcl]
source [file join $project_root analysis strap_study.tcl]

set straps [strap::committed [file join $project_root receiver straps.tcl]]
set positions [strap::positions $straps]
set committed [strap::committed_name $straps]
set segments [strap::segments [read [set channel [open [file join $project_root receiver parts.spice]]]]]
close $channel
set limits {vih 1.07 vil 0.68}

# Trips of every position at the three points, close to a real run
set trips {
    fine_0 {1.00998 0.71712 0.727045}
    fine_1 {1.01365 0.72007 0.73008}
    fine_2 {1.01764 0.723165 0.73327}
    fine_3 {1.02198 0.72642 0.73662}
    fine_4 {1.02676 0.72985 0.740155}
    fine_5 {1.03202 0.73346 0.7439}
    fine_6 {1.03792 0.73731 0.74786}
    coarse {1.16325 0.78329 0.79574}
}

# Give back the trips as the study keys them, with some replaced
proc found {{changes {}}} {
    set found [dict create]
    dict for {name values} $::trips {
        set index 0
        foreach value $values {
            dict set found $name $index $value
            incr index
        }
    }
    foreach {name index value} $changes {
        dict set found $name $index $value
    }
    return $found
}

proc judged {{changes {}}} {
    return [strap::judge [found $changes] $::positions $::committed $::segments $::limits]
}

# Give back the state of each judged row, keyed by trip
proc states {{changes {}}} {
    set found {}
    foreach verdict [lindex [judged $changes] 1] {
        lappend found [lindex $verdict 0] [lindex $verdict end]
    }
    lappend found misses [lindex [judged $changes] 2]
    return $found
}

# Write the run logs of every position, with one log garbled by a string map
proc logs {{garble {}} {garbled_name coarse} {garbled_index 1}} {
    set folder [file join $::run_folder logs]
    file delete -force $folder
    dict for {name values} $::trips {
        foreach point $strap::points value $values index {0 1 2} {
            set log [strap::log_path $folder $name $point]
            file mkdir [file dirname $log]
            set text "trip: the ramp crosses at 1.03 V rising and 0.99 V falling\n"
            append text "vih = $value\nvil = $value\nhysteresis = 27.65\n"
            if {$name eq $garbled_name && $index == $garbled_index} {
                set text [string map $garble $text]
            }
            set channel [open $log w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

test strap-positions {the study runs eight positions and keeps the committed pattern} -body {
    list [dict keys $positions] $committed [dict get $positions fine_3 fines] \
        [dict get $positions coarse coarse] [dict get $positions fine_1 fines]
} -result {{fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 coarse} fine_3 {open open open shorted shorted shorted} shorted {open open open open open shorted}}

test strap-committed-shorted-coarse {committed straps with the coarse strap shorted fail} -body {
    set path [file join $::run_folder shorted.tcl]
    set channel [open $path w]
    puts $channel "set r0_straps {coarse shorted fine1 open fine2 open fine3 open fine4 open fine5 open fine6 open}"
    close $channel
    catch {strap::committed $path} message
    string match "strap: * must leave the coarse strap open, since the study shorts it" $message
} -result 1

test strap-committed-missing {a missing strap file fails} -body {
    catch {strap::committed [file join $::run_folder none.tcl]} message
    string match "strap: cannot read the straps: *none.tcl" $message
} -result 1

test strap-committed-garbled {a strap file that does not read as Tcl fails} -body {
    catch {strap::committed [file join $::project_root tests cases parts garbled.tcl]} message
    string match "strap: *garbled.tcl does not read as Tcl: *" $message
} -result 1

test strap-buildable {a shorted coarse segment is written as it is, and a fully shorted fine array is joined in the schematic} -body {
    list [strap::buildable [dict get $positions coarse]] [strap::buildable [dict get $positions fine_6]] \
        [lindex [strap::buildable [dict get $positions fine_3]] 1]
} -result {{{coarse shorted fines {open open open shorted shorted shorted}} {}} {{coarse open fines {shorted open open open open open}} {C B}} {}}

test strap-schematic-joined {a join renames the net on the R0 lines alone} -body {
    set text "XR0C A C VSS olitrip_receiver_r0c\nXR0F C B VSS olitrip_receiver_r0f\nXC C D olitrip_other"
    split [strap::schematic $text {C A}] \n
} -result {{XR0C A A VSS olitrip_receiver_r0c} {XR0F A B VSS olitrip_receiver_r0f} {XC C D olitrip_other}}

test strap-schematic-missing {a schematic without its coarse array fails} -body {
    catch {strap::schematic "XR0F C B VSS olitrip_receiver_r0f\n" {C A}} message
    set message
} -result {strap: the schematic must have exactly one line of XR0C}

test strap-segments-missing {a parts netlist without the fine array fails} -body {
    catch {strap::segments ".subckt olitrip_receiver_r0c A C VSS\nXR1 A n1 VSS res L=136\nXR2 n1 C VSS res L=12\n.ends\n"} message
    set message
} -result {strap: the parts netlist must give olitrip_receiver_r0f 5 segments}

test strap-limits {the vih and vil limits are read from the limits file} -body {
    strap::limits [file join $project_root signoff receiver.limits.toml]
} -result {vih 1.07 vil 0.68}

test strap-limits-garbled {a limit that is not a number fails} -body {
    set path [file join $::run_folder limits.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"vih\"\nmax = high\n\n\[\[spec\]\]\nname = \"vil\"\nmin = 0.68"
    close $channel
    catch {strap::limits $path} message
    string match "strap: the vih row of * gives no max as a number" $message
} -result 1

test strap-limits-missing {a limits file without a vil row fails} -body {
    set path [file join $::run_folder limits.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"vih\"\nmax = 1.07"
    close $channel
    catch {strap::limits $path} message
    string match "strap: * has no vil row" $message
} -result 1

test strap-figures {every log is read, keyed by position and point} -body {
    set found [strap::figures [logs] [dict keys $positions]]
    list [dict get $found coarse 0] [dict get $found fine_3 1] [dict get $found fine_6 2]
} -result {1.16325 0.72642 0.74786}

test strap-missing-log {a position without its log fails} -body {
    set folder [logs]
    file delete -force [file join $folder fine_4 sf_rhigh]
    catch {strap::figures $folder [dict keys $positions]} message
    string match "strap: cannot read the log of fine_4 at sf_rhigh, 85 C, 2.0 V: *" $message
} -result 1

test strap-garbled-figure {a trip that is not a number fails} -body {
    catch {strap::figures [logs {"vil = 0.78329" "vil = 0.78#29"}] [dict keys $positions]} message
    string match "strap: * prints vil = '0.78#29', which is not a number" $message
} -result 1

test strap-missing-figure {a log without its trip fails} -body {
    catch {strap::figures [logs {"vih = 1.16325\n" ""} coarse 0] [dict keys $positions]} message
    string match "strap: * prints vih 0 times, not once" $message
} -result 1

test strap-run {the run's trips meet the rule on the rising trip, and the falling trip moves away} -body {
    states
} -result {vih met vil away misses 0}

test strap-estimates {a trip linear in the log of its pull-up gives estimates equal to its steps} -body {
    set changes {}
    foreach name [dict keys $positions] {
        set length [strap::pull_up $segments [dict get $positions $name] vih]
        lappend changes $name 0 [expr {1.02 + 0.05 * log(172.0 / $length)}]
    }
    set worst 0
    foreach row [lindex [judged $changes] 0 0 2] {
        lassign $row name ratio trip step estimate
        if {$step ne ""} {
            set worst [expr {max($worst, abs($step - $estimate))}]
        }
    }
    list [format %.3f [lindex [judged $changes] 0 0 1]] [expr {$worst < 1e-9}]
} -result {50.000 1}

test strap-rising-just-over {a rising coarse move just over 1.5 times the margin is met} -body {
    states {fine_3 0 1.02 coarse 0 1.09501}
} -result {vih met vil away misses 0}

test strap-rising-just-under {a rising coarse move just under 1.5 times the margin is a miss} -body {
    states {fine_3 0 1.02 coarse 0 1.09499}
} -result {vih short vil away misses 1}

test strap-falling-just-over {a falling coarse move just over 1.5 times the margin is met} -body {
    states {coarse 0 1.0 coarse 1 0.65677}
} -result {vih away vil met misses 0}

test strap-falling-just-under {a falling coarse move just under 1.5 times the margin is a miss} -body {
    states {coarse 0 1.0 coarse 1 0.65681}
} -result {vih away vil short misses 1}

test strap-least-margin-low {the falling row is judged at the supply with the smaller margin} -body {
    lindex [judged {coarse 1 0.70 coarse 2 0.70}] 1 1 1
} -result {sf_rhigh 85 2.0 vil}

test strap-least-margin-high {the same margins swapped move the judged point} -body {
    lindex [judged {fine_3 1 0.73662 fine_3 2 0.72642 coarse 1 0.70 coarse 2 0.70}] 1 1 1
} -result {sf_rhigh 85 5.5 vil}

test strap-no-row-approached {a coarse move away from both limits is a miss} -body {
    states {coarse 0 1.0}
} -result {vih away vil away misses 1}

test strap-document {the document gives every table and the verdict} -body {
    lassign [judged] tables verdicts misses
    set path [file join $::run_folder strap_study.rst]
    strap::document $path $tables $verdicts $misses $committed "test run"
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^\* - (open|shorted)$} [string map {"   *" "*"} $text]] \
        [string match "*Generated by analysis/strap_study.tcl (test run)*" $text] \
        [string match "*more than\n72.0 mV, 1.5 times the margin.*" $text] \
        [string match "*The coarse move met this rule.*" $text] \
        [regexp -all -line { $} $text]
} -result {24 1 1 1 0}

test strap-missing-trip {a position without a trip fails the judgement} -body {
    set found [found]
    dict unset found fine_5 2
    catch {strap::judge $found $positions $committed $segments $limits} message
    set message
} -result {strap: no vil from fine_5 at sf_rhigh 85 5.5}

finish
