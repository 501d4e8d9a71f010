# Test driver

# Every tests/*.test file under the project root (or under the root given as
# the first argument) runs in its own Magic process, in its own run folder
# build/tests/NAME, several at once. Further arguments name the files to run,
# without .test. A failing test whose name has an olitrip:miss: row in
# signoff/pending is a listed miss: it is printed but does not fail the run. A
# listed miss that passes fails the run, so the row is removed once its case
# is mended. A set-up error is no test result, so it exits 2 without a count.
if {[llength $argv] > 0} {
    set root [file normalize [lindex $argv 0]]
} else {
    set root [file normalize [file join [file dirname [info script]] ..]]
}
set only [lrange $argv 1 end]
cd $root

# Stop on a set-up error
proc refuse {message} {
    puts "tests: $message"
    exit 2
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    refuse "PDK_ROOT is not set, so Magic cannot load the sky130A tech"
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file readable $rcfile]} {
    refuse "cannot read the Magic rc file $rcfile"
}

# Read the listed misses
if {[catch {open signoff/pending} pending]} {
    refuse "cannot read signoff/pending: $pending"
}
set misses {}
foreach line [split [read $pending] \n] {
    if {[regexp {^olitrip:miss:(\S+)} $line -> name] && $name ne "*"} {
        lappend misses $name
    }
}
close $pending

# Pick the files
set files [lsort [glob -nocomplain -directory tests *.test]]
foreach name $only {
    if {[file join tests $name.test] ni $files} {
        refuse "no file tests/$name.test"
    }
}
if {[llength $only] > 0} {
    set files {}
    foreach name $only {
        lappend files [file join tests $name.test]
    }
}

# Choose how many files run at once
if {[info exists ::env(OLITRIP_JOBS)]} {
    set jobs $::env(OLITRIP_JOBS)
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        refuse "OLITRIP_JOBS = '$jobs' is not a whole number above 0"
    }
} elseif {[catch {exec nproc} jobs] || ![regexp {^[1-9][0-9]*$} $jobs]} {
    set jobs 1
}

# Start one file in its run folder
proc start {file} {
    global root rcfile output running started
    set name [file rootname [file tail $file]]
    set folder [file join $root build tests $name]
    file mkdir $folder
    set ::env(OLITRIP_RUN_FOLDER) $folder
    set script "source [list [file join $root $file]]\nquit -noprompt\n"
    cd $folder
    set channel [open [list |magic -dnull -noconsole -rcfile $rcfile << $script 2>@1] r]
    cd $root
    fconfigure $channel -blocking 0
    set output($file) ""
    set started($file) [clock milliseconds]
    dict set running $channel $file
    fileevent $channel readable [list collect $channel]
    puts "tests: [file tail $file] started"
}

# Gather the output of a file and note its exit status at the end
proc collect {channel} {
    global output running status started
    set file [dict get $running $channel]
    append output($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($file) [catch {close $channel}]
    dict unset running $channel
    set seconds [expr {([clock milliseconds] - $started($file)) / 1000.0}]
    puts "tests: [file tail $file] finished in [format %.0f $seconds] s"
    set ::changed 1
}

set running {}
set waiting $files
while {[llength $waiting] > 0 || [dict size $running] > 0} {
    while {[llength $waiting] > 0 && [dict size $running] < $jobs} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait changed
}

set passed 0
set failed 0
set missed {}
set unlisted {}
set mended {}

foreach file $files {

    # Count each reported test
    set file_passed 0
    set file_failed {}
    foreach line [split $output($file) \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr file_passed
            if {$name in $misses} {lappend mended $name}
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend file_failed $name
        }
    }
    set summary [regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+(\d+)\s+Failed\s+\d+} \
        $output($file) -> skipped]

    # Fail a file as a whole when it crashed or skipped a case
    if {!$summary || $status($file) != 0} {
        puts "tests: [file tail $file] did not finish"
        lappend file_failed [file rootname [file tail $file]]
    } elseif {$skipped > 0} {
        puts "tests: [file tail $file] skipped $skipped cases"
        lappend file_failed [file rootname [file tail $file]]:skipped
    }

    incr passed $file_passed
    set show 0
    foreach name $file_failed {
        if {$name in $misses} {
            lappend missed $name
        } else {
            lappend unlisted $name
            set show 1
        }
    }
    if {$show} {
        puts "tests: output of [file tail $file]"
        puts $output($file)
    }
}

foreach name $missed {
    puts "listed miss: $name"
}
foreach name $mended {
    puts "listed miss now passes, remove its row: olitrip:miss:$name"
    incr failed
}
foreach name $unlisted {
    puts "failed: $name"
    incr failed
}
if {$passed + $failed + [llength $missed] == 0} {
    puts "tests: no test ran"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
