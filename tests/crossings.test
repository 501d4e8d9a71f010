# Crossing run tests

source [file join [file dirname [info script]] setup.tcl]

# Copy the crossing script into a scratch tree with one bench and its cells
proc crossing_tree {deck cells} {
    set tree [file join $::run_folder crossings]
    file delete -force $tree
    file mkdir [file join $tree analysis] [file join $tree benches]
    file copy [file join $::project_root analysis crossings.tcl] [file join $tree analysis]
    set channel [open [file join $tree benches case.sp] w]
    puts -nonewline $channel $deck
    close $channel
    if {$cells ne ""} {
        set folder [file join $tree build signoff case spec case tt]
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

finish
