# Stress bench device voltages

# signoff runs this after each run of benches/stress.sp, from the project root
# with SIGNOFF_DIR set to the run folder. A test runs it as
#   tclsh benches/stress.tcl DATA CELLS
namespace eval stress {
    variable top olitrip_receiver
    variable thick_models {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}
    variable levels {5.75 over_5v75_ns 6.0 over_6v0_ns}

    # The deck ties the receiver's VSS to ground, and saves every other net
    variable grounded vss
}

# Stop with an error line, which voids the run
proc stress::fail {message} {
    puts "Error: stress: $message"
    exit 1
}

# Read a netlist into a dict of subcircuits
#
# Each subcircuit holds its ports and its instance lines, with continuation
# lines joined and every name in lower case, since ngspice ignores case.
proc stress::read_subcircuits {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read the cells netlist $path"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim [string tolower $line]]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    set subcircuits {}
    set current {}
    foreach line $lines {
        if {$line eq "" || [string match {[*$]*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            set current [lindex $words 1]
            dict set subcircuits $current [dict create ports $ports lines {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set current {}
        } elseif {$current ne "" && [string match {[xm]*} $line]} {
            dict with subcircuits $current {
                lappend lines $words
            }
        }
    }
    return $subcircuits
}

# Collect the thick-oxide MOS of one subcircuit with their nets at the top
#
# nets maps each port of the subcircuit to a net of the top cell. A piece
# NET__N of an extracted net is read as NET. A net of a part's own gets the
# instance path as a prefix, and cannot be probed.
proc stress::collect {subcircuits name nets path} {
    variable thick_models
    set found {}
    foreach words [dict get $subcircuits $name lines] {
        set fields {}
        foreach word $words {
            if {[string first = $word] < 0} {
                lappend fields $word
            }
        }
        set instance [lindex $fields 0]
        set model [lindex $fields end]
        set mapped {}
        foreach net [lrange $fields 1 end-1] {
            set whole $net
            regexp {^(.+?)__} $net -> whole
            if {[dict exists $nets $net]} {
                lappend mapped [dict get $nets $net]
            } elseif {[dict exists $nets $whole]} {
                lappend mapped [dict get $nets $whole]
            } else {
                lappend mapped $path$whole
            }
        }
        if {$model in $thick_models} {
            if {[llength $mapped] != 4} {
                fail "$path$instance has [llength $mapped] terminals, not drain, gate, source and body"
            }
            lappend found $path$instance $mapped
        } elseif {[dict exists $subcircuits $model]} {
            set ports [dict get $subcircuits $model ports]
            if {[llength $ports] != [llength $mapped]} {
                fail "$path$instance joins [llength $mapped] nets to $model, which has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $mapped {
                dict set inner $port $net
            }
            lappend found {*}[collect $subcircuits $model $inner $path$instance.]
        }
    }
    return $found
}

# Read the saved waveforms into a dict of net and values, with time first
#
# A port is saved as v(NET) and an inner net as v(xdut.NET).
proc stress::read_waveforms {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read the waveforms $path"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        fail "$path does not begin with a time column"
    }
    set names [list time]
    foreach name [lrange $header 1 end] {
        if {![regexp {^v\((?:xdut\.)?([^)]+)\)$} [string tolower $name] -> net]} {
            fail "column $name of $path is no node voltage"
        }
        lappend names $net
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set previous {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            fail "a line of $path has [llength $values] values, not $count: $line"
        }
        foreach value $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "a line of $path holds $value, which is no finite number"
            }
        }
        set time [lindex $values 0]
        if {$previous ne "" && $time <= $previous} {
            fail "time does not rise at $time s in $path"
        }
        set previous $time
        set index 0
        foreach value $values {
            lset columns $index end+1 $value
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        fail "$path holds fewer than two time points"
    }
    set waveforms {}
    foreach name $names column $columns {
        dict set waveforms $name $column
    }
    return $waveforms
}

# Give back the waveform of one net, or stop when it was not saved
proc stress::waveform {waveforms net} {
    variable grounded
    if {$net in $grounded} {
        return [lrepeat [llength [dict get $waveforms time]] 0.0]
    }
    if {![dict exists $waveforms $net]} {
        fail "net $net was not saved"
    }
    return [dict get $waveforms $net]
}

# Give back the largest magnitude of a difference of two nets and its time,
# and the longest time in ns over each level with the time it starts
#
# A crossing of a level is placed by linear interpolation between two points.
proc stress::measure {waveforms first second} {
    variable levels
    set times [dict get $waveforms time]
    set magnitude {}
    foreach one [waveform $waveforms $first] other [waveform $waveforms $second] {
        lappend magnitude [expr {abs($one - $other)}]
    }
    set largest -1.0
    foreach value $magnitude t $times {
        if {$value > $largest} {
            set largest $value
            set at $t
        }
    }
    set result [list $largest $at]
    foreach {level name} $levels {
        set best 0.0
        set best_start {}
        set start {}
        set previous_t {}
        foreach value $magnitude t $times {
            if {$previous_t eq ""} {
                if {$value > $level} {
                    set start $t
                }
            } elseif {$start eq "" && $value > $level} {
                set start [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($value - $previous_v)}]
            } elseif {$start ne "" && $value <= $level} {
                set end [expr {$previous_t + ($previous_v - $level) * ($t - $previous_t) / ($previous_v - $value)}]
                if {$end - $start > $best} {
                    set best [expr {$end - $start}]
                    set best_start $start
                }
                set start {}
            }
            set previous_t $t
            set previous_v $value
        }
        if {$start ne "" && $previous_t - $start > $best} {
            set best [expr {$previous_t - $start}]
            set best_start $start
        }
        lappend result [expr {$best * 1e9}] $best_start
    }
    return $result
}

proc stress::main {argv} {
    variable top
    variable levels

    # Pick the files
    if {[llength $argv] == 2} {
        lassign $argv data_path cells_path
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set data_path [file join $::env(SIGNOFF_DIR) stress.data]
        set cells_path [file join $::env(SIGNOFF_DIR) cells.spice]
    } else {
        fail "usage: tclsh benches/stress.tcl DATA CELLS, or with SIGNOFF_DIR set"
    }

    # Find the devices
    set subcircuits [read_subcircuits $cells_path]
    if {![dict exists $subcircuits $top]} {
        fail "$cells_path holds no subcircuit $top"
    }
    set ports {}
    foreach port [dict get $subcircuits $top ports] {
        dict set ports $port $port
    }
    set devices [collect $subcircuits $top $ports {}]
    if {[llength $devices] == 0} {
        fail "$top holds no thick-oxide MOS"
    }
    set waveforms [read_waveforms $data_path]

    # Pair the nets once, since fingers and parallel devices share them
    set gate_pairs {}
    set ds_pairs {}
    foreach {device nets} $devices {
        foreach net $nets terminal {D G S B} {
            if {![string match *.* $net]} {
                continue
            }
            fail "$device $terminal is on $net, a net inside a part, which the bench cannot probe"
        }
        lassign $nets drain gate source body
        foreach {pair other} [list G-D $drain G-S $source G-B $body] {
            if {![dict exists $gate_pairs [list $gate $other]]} {
                dict set gate_pairs [list $gate $other] "$device $pair"
            }
        }
        if {![dict exists $ds_pairs [list $drain $source]]} {
            dict set ds_pairs [list $drain $source] "$device D-S"
        }
    }

    # Measure every pair and keep the worst of each figure
    set gate_max {-1.0 {} {}}
    set ds_max {-1.0 {} {}}
    set over {}
    foreach {level name} $levels {
        dict set over $name {0.0 {} {}}
    }
    dict for {nets where} $gate_pairs {
        set result [measure $waveforms {*}$nets]
        lassign $result largest at
        if {$largest > [lindex $gate_max 0]} {
            set gate_max [list $largest $where $at]
        }
        foreach {level name} $levels {time start} [lrange $result 2 end] {
            if {$time > [lindex [dict get $over $name] 0]} {
                dict set over $name [list $time $where $start]
            }
        }
    }
    dict for {nets where} $ds_pairs {
        lassign [measure $waveforms {*}$nets] largest at
        if {$largest > [lindex $ds_max 0]} {
            set ds_max [list $largest $where $at]
        }
    }

    # Print the figures, each after the device and time where it was found
    puts "stress: [expr {[llength $devices] / 2}] thick-oxide devices,\
        [dict size $gate_pairs] gate pairs and [dict size $ds_pairs] drain-source pairs,\
        [llength [dict get $waveforms time]] time points"
    lassign $gate_max value where at
    puts [format "stress: largest gate-oxide voltage %.3f V, %s at %.1f ns" $value $where [expr {$at * 1e9}]]
    puts [format "gate_max = %.4f" $value]
    foreach {level name} $levels {
        lassign [dict get $over $name] value where start
        if {$where eq ""} {
            puts [format "stress: no gate-oxide voltage above %.2f V" $level]
        } else {
            puts [format "stress: longest time of a gate-oxide voltage above %.2f V %.2f ns, %s from %.1f ns" \
                $level $value $where [expr {$start * 1e9}]]
        }
        puts [format "gate_%s = %.2f" $name $value]
    }
    lassign $ds_max value where at
    puts [format "stress: largest drain-source voltage %.3f V, %s at %.1f ns" $value $where [expr {$at * 1e9}]]
    puts [format "ds_max = %.4f" $value]
}

stress::main $argv
