# Receiver threshold study

# Usage: tclsh analysis/threshold_study.tcl
#
# Fits M0 and M3, sweeps the receiver's schematic with its feedback held open
# at tt, 25 C over the supply range, runs the trip bench at 2.0, 3.7 and
# 5.5 V, and puts the hand equations beside both. Writes the plot
# doc/threshold_study.svg and the table doc/threshold_table.rst. The hand
# input trips must lie within 10 mV of the sweep at 2.0, 3.7 and 5.5 V, or the
# study exits 1.
set project [file normalize [file join [file dirname [info script]] ..]]
source [file join $project analysis hand.tcl]

namespace eval study {
    variable sweep_supplies {2.0 2.25 2.5 2.75 3.0 3.25 3.5 3.7 4.0 4.25 4.5 4.75 5.0 5.25 5.5}
    variable table_supplies {2.0 3.7 5.5}
    variable tolerance_mv 10.0
}

# Give back the receiver's schematic with the gate of M2 as the port FB
proc study::open_loop {text} {
    set rules {
        {^\.subckt olitrip_receiver IN OUT VDD VSS$} {.subckt olitrip_receiver_open IN OUT VDD VSS FB}
        {^XM2 B OUT VDD VDD olitrip_receiver_m2$}    {XM2 B FB VDD VDD olitrip_receiver_m2}
        {^\.ends olitrip_receiver$}                  {.ends olitrip_receiver_open}
        {^\.include parts\.spice$}                   {.include ../../receiver/parts.spice}
    }
    foreach {pattern replacement} $rules {
        if {[regexp -all -line $pattern $text] != 1} {
            error "study: the schematic must have exactly one line matching $pattern"
        }
        regsub -line $pattern $text $replacement text
    }
    return $text
}

# Read one figure that a run log prints once, as NAME = VALUE
proc study::figure {text name log} {
    set lines [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
    if {[llength $lines] != 2} {
        error "study: $log prints $name [expr {[llength $lines] / 2}] times, not once"
    }
    set value [lindex $lines 1]
    if {![hand::number $value]} {
        error "study: $log prints $name = '$value', which is not a number"
    }
    return $value
}

# Read the figures of every supply from the run logs of one bench
proc study::read_runs {folder bench supplies names} {
    set found [dict create]
    foreach vdd $supplies {
        set log [file join $folder spec $bench tt_temp_25.0_vdd_$vdd run.log]
        if {[catch {open $log} channel]} {
            error "study: cannot read the log of $bench at $vdd V: $log"
        }
        set text [read $channel]
        close $channel
        foreach name $names {
            dict set found $vdd $name [figure $text $name $log]
        }
    }
    return $found
}

# Compare the hand input trips with the sweep at the table supplies
#
# Each row gives the supply, the trip, the sweep, both hand forms and their
# differences in mV. A difference of the tolerance or more in either form is
# a miss.
proc study::compare {fit sweep} {
    variable table_supplies
    variable tolerance_mv
    set rows {}
    set misses 0
    foreach vdd $table_supplies {
        if {![dict exists $sweep $vdd]} {
            error "study: the sweep has no point at $vdd V"
        }
        set hand [hand::trips $fit $vdd]
        foreach trip {rise fall} {
            set measured [dict get $sweep $vdd vi_$trip]
            set row [list $vdd $trip $measured]
            foreach form {square ekv} {
                set value [dict get $hand vi_${trip}_$form]
                set difference [expr {($value - $measured) * 1000}]
                if {abs($difference) >= $tolerance_mv} {
                    incr misses
                }
                lappend row $value $difference
            }
            lappend rows $row
        }
    }
    return [list $rows $misses]
}

# Write the curves and points for gnuplot
proc study::write_data {folder fit sweep trips} {
    set channel [open [file join $folder hand.dat] w]
    puts $channel "# vdd va vi_rise_square vi_fall_square vi_rise_ekv vi_fall_ekv"
    for {set tenths 200} {$tenths <= 550} {incr tenths 5} {
        set vdd [expr {$tenths / 100.0}]
        set hand [hand::trips $fit $vdd]
        puts $channel [join [list $vdd [dict get $hand va] \
            [dict get $hand vi_rise_square] [dict get $hand vi_fall_square] \
            [dict get $hand vi_rise_ekv] [dict get $hand vi_fall_ekv]]]
    }
    close $channel
    set channel [open [file join $folder sweep.dat] w]
    puts $channel "# vdd vi_rise vi_fall va_rise va_fall"
    foreach vdd [lsort -real [dict keys $sweep]] {
        puts $channel [join [list $vdd [dict get $sweep $vdd vi_rise] [dict get $sweep $vdd vi_fall] \
                                 [dict get $sweep $vdd va_rise] [dict get $sweep $vdd va_fall]]]
    }
    close $channel
    set channel [open [file join $folder trip.dat] w]
    puts $channel "# vdd vih vil"
    foreach vdd [lsort -real [dict keys $trips]] {
        puts $channel [join [list $vdd [dict get $trips $vdd vih] [dict get $trips $vdd vil]]]
    }
    close $channel
}

# Write the comparison table as a generated document
proc study::document {path rows misses stamp} {
    variable tolerance_mv
    set text "Hand equations against ngspice\n==============================\n\n"
    append text ".. Generated by analysis/threshold_study.tcl ($stamp). Do not edit.\n\n"
    append text "The input trips at tt, 25 C, from the sweep of the schematic with its\n"
    append text "feedback held open and from both forms of the hand equations, in V, with\n"
    append text "each form's difference from the sweep in mV.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    set first 1
    foreach cell {VDD trip sweep "square law" difference EKV difference} {
        append text [expr {$first ? "   * - " : "     - "}] $cell \n
        set first 0
    }
    foreach row $rows {
        lassign $row vdd trip measured square square_diff ekv ekv_diff
        append text "   * - $vdd\n     - $trip\n     - [format %.5f $measured]\n"
        append text "     - [format %.5f $square]\n     - [format %+.1f $square_diff]\n"
        append text "     - [format %.5f $ekv]\n     - [format %+.1f $ekv_diff]\n"
    }
    if {$misses == 0} {
        append text "\nEvery hand trip lies within [format %.0f $tolerance_mv] mV of the sweep.\n"
    } else {
        append text "\n$misses hand trips lie [format %.0f $tolerance_mv] mV or more from the sweep.\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc study::main {project} {
    variable sweep_supplies
    variable table_supplies
    cd $project
    set folder [file join build study]
    file mkdir $folder

    # Fit the devices
    set fit_path [file join $folder fit.txt]
    if {[catch {hand::run_fit $project $fit_path} message]} {
        puts $message
        return 1
    }
    set fit [hand::read_fit $fit_path]

    # Write the open-loop schematic and the config
    set channel [open receiver/olitrip_receiver.spice]
    set text [read $channel]
    close $channel
    if {[catch {open_loop $text} open_text]} {
        puts $open_text
        return 1
    }
    set channel [open [file join $folder olitrip_receiver_open.spice] w]
    puts -nonewline $channel $open_text
    close $channel
    set config [file join $folder study.toml]
    set channel [open $config w]
    puts $channel "include = \"signoff/receiver.limits.toml\"\nname = \"study\""
    puts $channel "\[\[cell\]\]\nname = \"olitrip_receiver\"\nlayout = \"\""
    puts $channel "schematic = \"receiver/olitrip_receiver.spice\""
    puts $channel "\[\[cell\]\]\nname = \"olitrip_receiver_open\"\nlayout = \"\""
    puts $channel "schematic = \"$folder/olitrip_receiver_open.spice\""
    puts $channel "\[\[bench\]\]\nname = \"dc_open\"\ndeck = \"analysis/dc_open.sp\""
    puts $channel "\[\[bench\]\]\nname = \"trip\"\ndeck = \"benches/trip.sp\""
    close $channel

    # Sweep the open loop and run the trip bench
    puts "study: sweeping the open loop at tt, 25 C, [llength $sweep_supplies] supplies"
    set runs [file join $folder runs]
    if {[catch {exec signoff sim $config dc_open --schematic --corner tt --samples 0 -j 2 \
                    --out $runs/dc --at temp=25 --at vdd=[join $sweep_supplies ,] 2>@1} result]} {
        puts "study: signoff sim failed: $result"
        return 1
    }
    puts "study: running the trip bench at [join $table_supplies {, }] V"
    if {[catch {exec signoff sim $config trip --schematic --corner tt --samples 0 -j 2 \
                    --out $runs/trip --at temp=25 --at vdd=[join $table_supplies ,] 2>@1} result]} {
        puts "study: signoff sim failed: $result"
        return 1
    }
    if {[catch {
        set sweep [read_runs $runs/dc dc_open $sweep_supplies {vi_rise vi_fall va_rise va_fall}]
        set trips [read_runs $runs/trip trip $table_supplies {vih vil}]
        lassign [compare $fit $sweep] rows misses
    } message]} {
        puts $message
        return 1
    }

    # Print the table
    foreach row $rows {
        lassign $row vdd trip measured square square_diff ekv ekv_diff
        puts [format "study: %s V %-4s sweep %.5f  square %.5f (%+.1f mV)  EKV %.5f (%+.1f mV)" \
                  $vdd $trip $measured $square $square_diff $ekv $ekv_diff]
    }
    foreach vdd $table_supplies {
        puts [format "study: %s V trip bench vih %.5f vil %.5f" $vdd \
                  [dict get $trips $vdd vih] [dict get $trips $vdd vil]]
    }

    # Write the data, the plot and the table
    write_data $folder $fit $sweep $trips
    set svg [file join $project doc threshold_study.svg]
    if {[catch {exec gnuplot -e "folder='$folder'; output='$svg'" analysis/threshold_plot.gp 2>@1} result]} {
        puts "study: gnuplot failed: $result"
        return 1
    }
    set commit [string trim [exec git -C $project rev-parse --short HEAD]]
    set stamp "run of [clock format [clock seconds] -format %Y-%m-%d] at commit $commit"
    set channel [open $svg]
    set picture [read $channel]
    close $channel
    set note "<!-- Generated by analysis/threshold_study.tcl with analysis/threshold_plot.gp ($stamp). Do not edit. -->"
    if {![regsub {^(<\?xml[^>]*\?>)\n} $picture "\\1\n$note\n" picture]} {
        puts "study: gnuplot wrote no XML declaration to $svg"
        return 1
    }
    set channel [open $svg w]
    puts -nonewline $channel $picture
    close $channel
    document [file join $project doc threshold_table.rst] $rows $misses $stamp
    puts "study: wrote $svg and doc/threshold_table.rst"
    if {$misses > 0} {
        puts "study: $misses hand trips lie 10 mV or more from the sweep"
        return 1
    }
    puts "study: every hand trip lies within 10 mV of the sweep"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [study::main $project]
}
