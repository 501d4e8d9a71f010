# Test driver tests

source [file join [file dirname [info script]] setup.tcl]

# Copy one case tree into the run folder and give back its path
#
# The driver makes its run folders inside the tree that it runs, so each case
# runs on a copy to keep tests/cases clean.
proc case_tree {case} {
    set tree [file join $::run_folder trees $case]
    file delete -force $tree
    file mkdir [file dirname $tree]
    file copy [file join $::project_root tests cases driver $case] $tree
    return $tree
}

# Run the driver on one case tree and give back its exit status and output
proc drive {case args} {
    set driver [file join $::project_root tests run.tcl]
    set status 0
    if {[catch {exec {*}$args tclsh $driver [case_tree $case] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }

    # Drop the line that exec adds for a non-zero exit
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end] $output]
}

test driver-listed-miss {a failing case with its miss row passes the run} -body {
    lassign [drive listed] status last output
    list $status $last [string match "*listed miss: case-fails*" $output]
} -result {0 {1 passed, 0 failed} 1}

test driver-unlisted-failure {a failing case without its row fails the run} -body {
    lassign [drive unlisted] status last output
    list $status $last [string match "*failed: case-fails*" $output]
} -result {1 {1 passed, 1 failed} 1}

test driver-mended-miss {a listed miss that passes fails the run} -body {
    lassign [drive mended] status last output
    list $status $last [string match "*remove its row: olitrip:miss:case-fails*" $output]
} -result {1 {1 passed, 1 failed} 1}

test driver-crash {a file that stops before its summary fails} -body {
    lassign [drive crash] status last output
    list $status $last [string match "*did not finish*" $output]
} -result {1 {1 passed, 1 failed} 1}

test driver-named-file {a named file runs alone} -body {
    set driver [file join $::project_root tests run.tcl]
    set status [catch {exec tclsh $driver [case_tree listed] sample 2>@1} output]
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {1 passed, 0 failed}}

test driver-missing-file {a named file that does not exist is a set-up error} -body {
    set driver [file join $::project_root tests run.tcl]
    catch {exec tclsh $driver [case_tree listed] nosuch 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [string match "*no file tests/nosuch.test*" $output] \
        [string match "*passed*" $output]
} -result {2 1 0}

test driver-empty {a tree with no test fails} -body {
    lassign [drive empty] status last output
    list $status $last
} -result {1 {0 passed, 1 failed}}

test driver-no-pending {a tree with no pending list is a set-up error} -body {
    lassign [drive nopending] status last output
    list $status $last
} -result {2 {tests: cannot read signoff/pending: couldn't open "signoff/pending": no such file or directory}}

test driver-no-kit {a run without PDK_ROOT is a set-up error, not a count} -body {
    lassign [drive listed env -u PDK_ROOT] status last output
    list $status $last
} -result {2 {tests: PDK_ROOT is not set, so Magic cannot load the sky130A tech}}

test driver-parallel {files run at once, each in its own run folder} -body {
    set tree [case_tree parallel]
    lassign [drive parallel env OLITRIP_JOBS=2] status last output
    set folders {}
    foreach name {first second} {
        set channel [open [file join $tree build tests $name folder.txt]]
        lappend folders [file tail [string trim [read $channel]]]
        close $channel
    }
    list $status $last $folders
} -result {0 {2 passed, 0 failed} {first second}}

finish
