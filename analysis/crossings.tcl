# Crossing corners of a bench

# Usage: tclsh analysis/crossings.tcl [-j JOBS] CONFIG BENCH...
#
# Each bench deck runs on the cells that signoff extracted at its last run of
# CONFIG (build/signoff/CONFIG/spec/BENCH/tt/cells.spice, or the first tt_*
# folder of a bench that runs at several supplies or temperatures), so signoff
# must have run first. The crossings put process, temperature, supply and the
# passive corners against each other, which the signed-off corners do not.
# The receiver's figures are also judged against its limits. Up to JOBS
# ngspice runs go at once (default 1), each on one thread.
set project [file normalize [file join [file dirname [info script]] ..]]
set jobs 1
if {[lindex $argv 0] eq "-j"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        puts stderr "crossings: -j takes a whole number above 0, not '$jobs'"
        exit 2
    }
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh analysis/crossings.tcl \[-j JOBS\] CONFIG BENCH..."
    exit 2
}
set config [lindex $argv 0]
set benches [lrange $argv 1 end]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "crossings: PDK_ROOT is not set"
    exit 1
}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

# Primitive crossings
# name process temperature supply resistors capacitors
set cell_crossings {
    ss_cold_high_rlow ss -40 5.5 low  low
    ss_cold_low_rlow  ss -40 2.0 low  low
    ff_hot_low_rhigh  ff  85 2.0 high high
    ff_hot_high_rhigh ff  85 5.5 high high
    sf_cold_low_rlow  sf -40 2.0 low  high
    fs_hot_high_rhigh fs  85 5.5 high low
    ss_signoff        ss -40 2.0 high high
}

# Receiver crossings
#
# Each skewed process runs with the resistors and capacitors split both ways
# at both ends of the temperature and supply ranges. The ss point that signoff
# also runs comes last, so that its figures can be held against signoff's.
set receiver_crossings {}
foreach process {ss ff sf fs} {
    foreach {res cap} {high low low high} {
        foreach {temp heat} {-40 cold 85 hot} {
            foreach {vdd level} {2.0 low 5.5 high} {
                lappend receiver_crossings ${process}_${heat}_${level}_r${res}_c$cap \
                    $process $temp $vdd $res $cap
            }
        }
    }
}
lappend receiver_crossings ss_signoff ss -40 2.0 high high

# Receiver limits
#
# These repeat the binding rows of the locked signoff/receiver.limits.toml.
# bench figure bound limit unit
set receiver_limits {
    trip  vih         max 1.07 V
    trip  vil         min 0.68 V
    trip  hysteresis  min 20   mV
    iq    iq          max 500  nA
    delay rise        max 1000 ns
    delay fall        max 1000 ns
    noise extra_edges max 0    {}
}

if {$config eq "receiver"} {
    set crossings $receiver_crossings
    set limits $receiver_limits
} else {
    set crossings $cell_crossings
    set limits {}
}

# Write the kit includes of one crossing
proc kit_header {kit process temp vdd res cap} {
    set text "* crossing $process, $temp C, $vdd V, res $res, cap $cap\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $name=0\n"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    set continuous [file join $kit continuous]
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
                      models_global models_fet models_bjt models_diodes \
                      models_resistors models_capacitors] {
        append text ".include [file join $continuous $file.spice]\n"
    }
    append text ".include [file join $kit corners $process.spice]\n"
    append text ".include [file join $kit corners $process specialized_cells.spice]\n"
    append text ".include [file join $kit rescap res_${res}__cap_$cap.spice]\n"
    append text ".include [file join $kit rescap res_${res}__cap_${cap}__lin.spice]\n"
    append text ".temp $temp\n.param vdd=$vdd\n"
    return $text
}

# Tell a finite number from anything else
proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Join a value and its unit
proc quantity {value unit} {
    string trim "$value $unit"
}

# Find every bench's deck and cells
set sources {}
foreach bench $benches {
    set deck [file join $project benches $bench.sp]
    set found [lsort [glob -nocomplain -directory \
        [file join $project build signoff $config spec $bench] tt*/cells.spice]]
    set cells [expr {[llength $found] > 0 ? [lindex $found 0] : \
        [file join $project build signoff $config spec $bench tt cells.spice]}]
    if {![file readable $deck]} {
        puts stderr "crossings: cannot read the bench deck $deck"
        exit 1
    }
    if {![file readable $cells]} {
        puts stderr "crossings: cannot read $cells, which signoff writes\
            when it extracts the cells; run make test first"
        exit 1
    }
    dict set sources $bench [list $deck $cells]
}

# Write the run folder of every crossing
set queue {}
foreach bench $benches {
    lassign [dict get $sources $bench] deck cells
    puts "crossings: $bench, [expr {[llength $crossings] / 6}] crossings on\
        [file join {*}[lrange [file split $cells] [llength [file split $project]] end]]"

    # Drop the title line, since the header brings its own
    set channel [open $deck]
    set body [join [lrange [split [read $channel] \n] 1 end] \n]
    close $channel

    foreach {name process temp vdd res cap} $crossings {
        set folder [file join $project build crossings $bench $name]
        file delete -force $folder
        file mkdir $folder
        file copy $cells [file join $folder cells.spice]
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset num_threads=1\nset rndseed=1"
        close $channel
        set channel [open [file join $folder run.sp] w]
        puts -nonewline $channel [kit_header $kit $process $temp $vdd $res $cap]
        puts $channel ".include cells.spice"
        puts $channel $body
        close $channel
        lappend queue [list $bench $name $folder]
    }
}

# Judge one finished run and print its figures
#
# A line NAME = VALUE whose value is no number, or a judged figure that is
# missing, fails the run, because either can hide a miss.
proc judge {run output status} {
    global limits values
    lassign $run bench name folder
    set figures {}
    set problems {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> figure value]} {
            if {[is_number $value]} {
                lappend figures $figure $value
            } else {
                lappend problems "garbled line '$line'"
            }
        } elseif {[regexp -nocase {^error} $line]} {
            lappend problems "an error line"
        }
    }
    if {$status} {
        lappend problems "ngspice failed"
    }
    if {[llength $figures] == 0} {
        lappend problems "no figure"
    }
    foreach {limit_bench figure bound limit unit} $limits {
        if {$limit_bench eq $bench && $figure ni [dict keys $figures]} {
            lappend problems "no $figure"
        }
    }
    if {[llength $problems] > 0} {
        puts "crossings: $bench $name FAILED ([join [lsort -unique $problems] {, }]),\
            see $folder"
        incr ::failures
        return
    }
    set shown {}
    foreach {figure value} $figures {
        lappend shown "$figure=[format %.6g $value]"
    }
    puts "crossings: $bench $name [join $shown { }]"

    # Hold each judged figure to its limit
    foreach {limit_bench figure bound limit unit} $limits {
        if {$limit_bench ne $bench} {
            continue
        }
        foreach {printed value} $figures {
            if {$printed ne $figure} {
                continue
            }
            lappend values($bench,$figure,$name) $value
            if {($bound eq "max" && $value > $limit) || ($bound eq "min" && $value < $limit)} {
                set side [expr {$bound eq "max" ? "above" : "below"}]
                puts "crossings: $bench $name MISS $figure = [quantity $value $unit],\
                    $side its $bound of [quantity $limit $unit]"
                incr ::misses
            }
        }
    }
}

# Start one run in its folder
proc start {run} {
    global running output
    set folder [lindex $run 2]
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b run.sp < /dev/null 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set output($run) ""
    dict set running $channel $run
    fileevent $channel readable [list collect $channel]
}

# Gather a run's output and judge it at its end
proc collect {channel} {
    global running output
    set run [dict get $running $channel]
    append output($run) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict unset running $channel
    judge $run $output($run) $status
    unset output($run)
    set ::changed 1
}

# Run every crossing
set env(OMP_NUM_THREADS) 1
set failures 0
set misses 0
set running {}
set waiting $queue
while {[llength $waiting] > 0 || [dict size $running] > 0} {
    while {[llength $waiting] > 0 && [dict size $running] < $jobs} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait changed
}

# Name the crossing closest to each limit
#
# A tie goes to the crossing that comes first in the list.
foreach {bench figure bound limit unit} $limits {
    if {$bench ni $benches} {
        continue
    }
    set closest {}
    foreach {name process temp vdd res cap} $crossings {
        if {![info exists values($bench,$figure,$name)]} {
            continue
        }
        foreach value $values($bench,$figure,$name) {
            set margin [expr {$bound eq "max" ? $limit - $value : $value - $limit}]
            if {$closest eq "" || $margin < [lindex $closest 0]} {
                set closest [list $margin $name $value]
            }
        }
    }
    if {$closest eq ""} {
        puts "crossings: $bench $figure has no figure to judge"
        continue
    }
    lassign $closest margin name value
    puts "crossings: $bench $figure closest to its $bound of [quantity $limit $unit]\
        at $name, [quantity $value $unit], margin [quantity [format %.4g $margin] $unit]"
}

puts "crossings: [llength $queue] runs, $misses misses, $failures failed"
exit [expr {$failures > 0 || $misses > 0}]
