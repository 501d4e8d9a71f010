# Crossing run tests

source [file join [file dirname [info script]] setup.tcl]

# Copy the crossing script into a scratch tree with one bench and its cells
proc crossing_tree {deck cells {config case} {bench case}} {
    set tree [file join $::run_folder crossings]
    file delete -force $tree
    file mkdir [file join $tree analysis] [file join $tree benches]
    file copy [file join $::project_root analysis crossings.tcl] [file join $tree analysis]
    set channel [open [file join $tree benches $bench.sp] w]
    puts -nonewline $channel $deck
    close $channel
    if {$cells ne ""} {
        set folder [file join $tree build signoff $config spec $bench tt]
        file mkdir $folder
        set channel [open [file join $folder cells.spice] w]
        puts -nonewline $channel $cells
        close $channel
    }
    return $tree
}

# Run the script in a tree and give back its status and output
proc run_crossings {tree args} {
    set status [catch {exec tclsh [file join $tree analysis crossings.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

set divider_deck "* divider\nR1 vdd out 1k\nR2 out 0 1k\nVdd vdd 0 {vdd}\n.control\nop\necho \"half = \$&v(out)\"\n.endc\n.end\n"

test crossings-no-arguments {a run without a bench fails} -body {
    lindex [run_crossings [crossing_tree $divider_deck "* no cells\n"]] 0
} -result 1

test crossings-missing-cells {a bench without extracted cells fails} -body {
    set tree [crossing_tree $divider_deck ""]
    lassign [run_crossings $tree case case] status output
    list $status [string match "*cannot read*cells.spice*run make test first*" $output]
} -result {1 1}

test crossings-missing-deck {a bench without its deck fails and names the deck} -body {
    set tree [crossing_tree $divider_deck "* no cells\n"]
    lassign [run_crossings $tree case nosuch] status output
    list $status [string match "*cannot read the bench deck*nosuch.sp*" $output]
} -result {1 1}

test crossings-divider {a divider prints half the supply at each crossing} -body {
    set tree [crossing_tree $divider_deck "* no cells\n"]
    lassign [run_crossings $tree case case] status output
    list $status [regexp -all {crossings: case ss_cold_high_rlow half=2.75\M} $output] \
        [regexp -all {crossings: case ff_hot_low_rhigh half=1\M} $output]
} -result {0 1 1}

test crossings-garbled-deck {a deck that prints no figure fails} -body {
    set tree [crossing_tree "* garbled\nR1 a 0\n.end\n" "* no cells\n"]
    lassign [run_crossings $tree case case] status output
    list $status [string match "*FAILED*" $output]
} -result {1 1}

test crossings-error-line {a deck that prints an error line beside its figure fails} -body {
    set deck "* flagged\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"error: output never switched\"\necho \"half = 0.5\"\n.endc\n.end\n"
    set tree [crossing_tree $deck "* no cells\n"]
    lassign [run_crossings $tree case case] status output
    list $status [string match "*FAILED*" $output]
} -result {1 1}

test crossings-bad-jobs {a job count that is no whole number above 0 is refused} -body {
    set tree [crossing_tree $divider_deck "* no cells\n"]
    lassign [run_crossings $tree -j 0 case case] status output
    list $status [string match "*-j takes a whole number above 0*" $output]
} -result {1 1}

# Write a stand-in receiver bench that echoes the given lines after an op
proc stand_in {title lines} {
    set deck "* $title\nVdd vdd 0 {vdd}\nR1 vdd 0 1k\n.control\nop\n"
    foreach line $lines {
        append deck "$line\n"
    }
    return "$deck.endc\n.end\n"
}

# Give back the judged lines of a receiver run, without their crossing
proc verdicts {output kind} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^crossings: \\S+ \\S+ $kind (.*)\$" $line -> rest]} {
            lappend found $rest
        }
    }
    return [lsort -unique $found]
}

# Give back the crossing names of the lines that match a pattern
proc crossing_names {output pattern} {
    set names {}
    foreach line [split $output \n] {
        if {[string match $pattern $line]} {
            lappend names [lindex $line 2]
        }
    }
    return [lsort $names]
}

set trip_inside [stand_in "trip inside" {
    {echo "vih = 1.0699"} {echo "vil = 0.6801"} {echo "hysteresis = 20.01"}
}]

test crossings-receiver-list {the receiver runs every split of the passives at both ends of both ranges, two at a time} -body {
    set tree [crossing_tree $trip_inside "* no cells\n" receiver trip]
    lassign [run_crossings $tree -j 2 receiver trip] status output
    set folder [file join $tree build crossings trip]
    set headers {}
    foreach name {ss_cold_low_rhigh_clow fs_hot_high_rlow_chigh ss_signoff} {
        set channel [open [file join $folder $name run.sp]]
        set text [read $channel]
        close $channel
        regexp -line {^\.temp (\S+)$} $text -> temp
        regexp -line {^\.param vdd=(\S+)$} $text -> vdd
        regexp {parameters_fet_(\w+)\.spice} $text -> process
        regexp {parameters_res_(\w+)\.spice} $text -> res
        regexp {parameters_cap_(\w+)\.spice} $text -> cap
        set rescap [regexp -all -inline {rescap/res_\w+?__cap_\w+?(?=\.spice)} $text]
        lappend headers [list $name $process $temp $vdd $res $cap {*}[string map {rescap/ {}} $rescap]]
    }
    list $status [llength [crossing_names $output "crossings: trip * vih=1.0699 vil=0.6801 hysteresis=20.01"]] \
        [llength [glob -directory $folder -type d *]] \
        [string match "*33 runs, 0 misses, 0 failed*" $output] {*}$headers
} -result {0 33 33 1 {ss_cold_low_rhigh_clow ss -40 2.0 high low res_high__cap_low res_high__cap_low__lin} {fs_hot_high_rlow_chigh fs 85 5.5 low high res_low__cap_high res_low__cap_high__lin} {ss_signoff ss -40 2.0 high high res_high__cap_high res_high__cap_high__lin}}

test crossings-receiver-inside {trip figures just inside their limits pass} -body {
    set tree [crossing_tree $trip_inside "* no cells\n" receiver trip]
    lassign [run_crossings $tree receiver trip] status output
    list $status [verdicts $output MISS] [verdicts $output FAILED] \
        [regexp -line -inline {^crossings: trip vih closest .*$} $output]
} -result {0 {} {} {{crossings: trip vih closest to its max of 1.07 V at ss_cold_low_rhigh_clow, 1.0699 V, margin 0.0001 V}}}

test crossings-receiver-past-max {a rising trip just above its max is a miss at every crossing} -body {
    set deck [stand_in "trip past max" {
        {echo "vih = 1.0701"} {echo "vil = 0.6801"} {echo "hysteresis = 20.01"}
    }]
    set tree [crossing_tree $deck "* no cells\n" receiver trip]
    lassign [run_crossings $tree receiver trip] status output
    list $status [llength [crossing_names $output "crossings: trip * MISS *"]] \
        [verdicts $output MISS] [string match "*33 runs, 33 misses, 0 failed*" $output]
} -result {1 33 {{vih = 1.0701 V, above its max of 1.07 V}} 1}

test crossings-receiver-past-min {a falling trip just below its min is a miss at every crossing} -body {
    set deck [stand_in "trip past min" {
        {echo "vih = 1.0699"} {echo "vil = 0.6799"} {echo "hysteresis = 20.01"}
    }]
    set tree [crossing_tree $deck "* no cells\n" receiver trip]
    lassign [run_crossings $tree receiver trip] status output
    list $status [llength [crossing_names $output "crossings: trip * MISS *"]] \
        [verdicts $output MISS]
} -result {1 33 {{vil = 0.6799 V, below its min of 0.68 V}}}

test crossings-receiver-extra-edge {one extra noise edge is a miss against a max of 0} -body {
    set tree [crossing_tree [stand_in "noise" {{echo "extra_edges = 1"}}] "* no cells\n" receiver noise]
    lassign [run_crossings $tree receiver noise] status output
    list $status [verdicts $output MISS]
} -result {1 {{extra_edges = 1, above its max of 0}}}

test crossings-receiver-high-supply {a trip that grows with the supply misses at 5.5 V alone and is closest at the first 5.5 V crossing} -body {
    set deck [stand_in "trip rising with vdd" {
        {let vih = 1.0 + 0.02 * v(vdd)} {echo "vih = $&vih"} {echo "vil = 0.7"} {echo "hysteresis = 30"}
    }]
    set tree [crossing_tree $deck "* no cells\n" receiver trip]
    lassign [run_crossings $tree receiver trip] status output
    set missed [crossing_names $output "crossings: trip * MISS *"]
    list $status [llength $missed] [lsort -unique [regexp -all -inline {_(?:low|high)_} $missed]] \
        [regexp -line -inline {^crossings: trip vih closest .*$} $output]
} -result {1 16 _high_ {{crossings: trip vih closest to its max of 1.07 V at ss_cold_high_rhigh_clow, 1.11 V, margin -0.04 V}}}

test crossings-receiver-low-supply {a trip that falls with the supply is closest at the first 2.0 V crossing} -body {
    set deck [stand_in "trip falling with vdd" {
        {let vih = 1.1 - 0.02 * v(vdd)} {echo "vih = $&vih"} {echo "vil = 0.7"} {echo "hysteresis = 30"}
    }]
    set tree [crossing_tree $deck "* no cells\n" receiver trip]
    lassign [run_crossings $tree receiver trip] status output
    list $status [regexp -line -inline {^crossings: trip vih closest .*$} $output]
} -result {0 {{crossings: trip vih closest to its max of 1.07 V at ss_cold_low_rhigh_clow, 1.06 V, margin 0.01 V}}}

test crossings-receiver-garbled {a garbled figure line fails the run in place of a judgement} -body {
    set deck [stand_in "trip garbled" {
        {echo "vih = 1.06.9"} {echo "vil = 0.6801"} {echo "hysteresis = 20.01"}
    }]
    set tree [crossing_tree $deck "* no cells\n" receiver trip]
    lassign [run_crossings $tree receiver trip] status output
    list $status [verdicts $output FAILED] [string match "*33 runs, 0 misses, 33 failed*" $output]
} -match glob -result {1 {{(garbled line 'vih = 1.06.9', no vih), see *}} 1}

test crossings-receiver-missing-figure {a trip run that leaves out its hysteresis fails} -body {
    set deck [stand_in "trip short" {{echo "vih = 1.0699"} {echo "vil = 0.6801"}}]
    set tree [crossing_tree $deck "* no cells\n" receiver trip]
    lassign [run_crossings $tree receiver trip] status output
    list $status [verdicts $output FAILED]
} -match glob -result {1 {{(no hysteresis), see *}}}

finish
