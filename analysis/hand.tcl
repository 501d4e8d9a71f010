# Receiver hand equations

# Usage: tclsh analysis/hand.tcl fit
#        tclsh analysis/hand.tcl [FIT]
#
# The first form runs analysis/fit.sp through signoff sim at tt, 25 C, 3.7 V
# and writes its figures to build/study/fit.txt. The second reads a fit file
# (build/study/fit.txt by default), prints the trips from 2.0 V to 5.5 V and
# writes them to build/study/hand.txt.
set project [file normalize [file join [file dirname [info script]] ..]]

namespace eval hand {
    # name unit meaning, for every figure that the equations use
    variable parameters {
        vt       V        "thermal voltage at the fit temperature"
        r0       kOhm     "R0, rising-trip pull-up"
        r1       kOhm     "R1, added for the falling trip"
        r2       kOhm     "R2, second-stage source resistor"
        m0_ratio {}       "W/L of M0"
        m3_ratio {}       "W/L of M3"
        kn       uA/V^2   "square-law KN of M0"
        vtn      V        "square-law VTN of M0"
        ekv_kn   uA/V^2   "EKV KN of M0"
        ekv_n    {}       "EKV slope factor of M0"
        ekv_vt0  V        "EKV VT0 of M0"
        kp       uA/V^2   "square-law KP of M3"
        vtp      V        "square-law VTP of M3, as a magnitude"
    }

    # name unit meaning, for the figures that the fit only reports
    variable reported {
        temp           C    "temperature of the fit"
        m0_vds         V    "drain voltage of M0 in its sweep"
        m3_vsd         V    "source-drain voltage of M3 in its sweep"
        square_from    nA   "least current of M0 where its square law is within 10%"
        square_to      nA   "greatest current of M0 where its square law is within 10%"
        ekv_rms        mV   "rms gate-voltage error of the EKV fit"
        ekv_worst      mV   "worst gate-voltage error of the EKV fit"
        m3_square_from nA   "least current of M3 where its square law is within 10%"
        m3_square_to   nA   "greatest current of M3 where its square law is within 10%"
        va_sim_2000mv  V    "node-A trip of the open second stage in ngspice at 2.0 V"
        va_sim_3700mv  V    "node-A trip of the open second stage in ngspice at 3.7 V"
        va_sim_5500mv  V    "node-A trip of the open second stage in ngspice at 5.5 V"
    }

    # Every figure that must be positive
    variable positive {vt r0 r1 r2 m0_ratio m3_ratio kn ekv_kn ekv_n kp}

    variable vdd_least 2.0
    variable vdd_most 5.5
}

# Tell whether a text is a finite decimal number
proc hand::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# Read one figure that a run log prints exactly once, as NAME = VALUE
#
# The errors begin with the caller's prefix and name the log as the caller
# words it.
proc hand::figure_once {text name prefix what} {
    set lines [regexp -all -inline -line "^$name\\s*=\\s*(\\S*)\\s*\$" $text]
    if {[llength $lines] != 2} {
        error "$prefix: $what prints $name [expr {[llength $lines] / 2}] times, not once"
    }
    set value [lindex $lines 1]
    if {![number $value]} {
        error "$prefix: $what prints $name = '$value', which is not a number"
    }
    return $value
}

# Read a fit file into a dict, in the units of the parameter list
#
# Blank lines and lines starting with # are skipped. Every other line must be
# name = number, with an optional comment after a #. Every parameter must be
# there, and a name may neither come twice nor be one that the fit does not
# make.
proc hand::read_fit {path} {
    variable parameters
    variable reported
    variable positive
    if {[catch {open $path} channel]} {
        error "hand: cannot read the fit file $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set known {}
    foreach {name unit meaning} [concat $parameters $reported] {
        lappend known $name
    }
    set fit [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)\s*(#.*)?$} $line -> name value]} {
            error "hand: $path line $line_number is not name = number: $line"
        }
        if {![number $value]} {
            error "hand: $path gives $name = '$value', which is not a number"
        }
        if {[dict exists $fit $name]} {
            error "hand: $path gives $name twice"
        }
        if {$name ni $known} {
            error "hand: $path gives $name, which the fit does not make"
        }
        dict set fit $name [expr {double($value)}]
    }
    foreach {name unit meaning} $parameters {
        if {![dict exists $fit $name]} {
            error "hand: $path gives no $name ($meaning)"
        }
    }
    foreach name $positive {
        if {[dict get $fit $name] <= 0} {
            error "hand: $path gives $name = [dict get $fit $name], which must be positive"
        }
    }
    return $fit
}

# Set local variables from the fit, one for each name
proc hand::take {fit args} {
    foreach name $args {
        upvar 1 $name value
        set value [dict get $fit $name]
    }
}

# Refuse a supply outside the plotted range
proc hand::check_vdd {vdd} {
    variable vdd_least
    variable vdd_most
    if {![number $vdd]} {
        error "hand: VDD '$vdd' is not a number"
    }
    if {$vdd < $vdd_least || $vdd > $vdd_most} {
        error "hand: VDD $vdd V is outside $vdd_least V to $vdd_most V"
    }
}

# Node-A trip of the second stage
#
# KP/2 (W/L) (VDD - VA - VTP)^2 = VA / R2, with M5 neglected. With
# u = VDD - VA - VTP this is a u^2 + u / R2 - (VDD - VTP) / R2 = 0, and the
# positive root is taken in the form that does not cancel.
proc hand::node_a {fit vdd} {
    check_vdd $vdd
    take $fit kp vtp m3_ratio r2
    set a [expr {$kp * 1e-6 / 2 * $m3_ratio}]
    set conductance [expr {1 / ($r2 * 1e3)}]
    set drive [expr {($vdd - $vtp) * $conductance}]
    if {$drive <= 0} {
        error "hand: VTP $vtp V leaves M3 off at VDD $vdd V"
    }
    set u [expr {2 * $drive / ($conductance + sqrt($conductance ** 2 + 4 * $a * $drive))}]
    return [expr {$vdd - $vtp - $u}]
}

# Current of the first stage at the trip, in A
proc hand::current {fit vdd node_a trip} {
    take $fit r0 r1
    switch -- $trip {
        rise {set resistance [expr {$r0 * 1e3}]}
        fall {set resistance [expr {($r0 + $r1) * 1e3}]}
        default {error "hand: trip '$trip' is not rise or fall"}
    }
    return [expr {($vdd - $node_a) / $resistance}]
}

# Gate voltage of M0 at a drain current, in either form
#
# Square law: Id = KN/2 (W/L) (VGS - VTN)^2.
# EKV: Id = Is ln^2(1 + exp((VGS - VT0) / (2 n Vt))), Is = 2 n KN (W/L) Vt^2.
proc hand::gate_voltage {fit form current} {
    take $fit vt m0_ratio kn vtn ekv_kn ekv_n ekv_vt0
    if {$current <= 0} {
        error "hand: M0 current $current A is not positive"
    }
    switch -- $form {
        square {
            return [expr {$vtn + sqrt(2 * $current / ($kn * 1e-6 * $m0_ratio))}]
        }
        ekv {
            set specific [expr {2 * $ekv_n * $ekv_kn * 1e-6 * $m0_ratio * $vt ** 2}]
            set root [expr {sqrt($current / $specific)}]
            return [expr {$ekv_vt0 + 2 * $ekv_n * $vt * log(exp($root) - 1)}]
        }
        default {
            error "hand: form '$form' is not square or ekv"
        }
    }
}

# Drain current of M0 at a gate voltage, in either form, for checking
proc hand::drain_current {fit form gate} {
    take $fit vt m0_ratio kn vtn ekv_kn ekv_n ekv_vt0
    switch -- $form {
        square {
            if {$gate <= $vtn} {
                return 0.0
            }
            return [expr {$kn * 1e-6 / 2 * $m0_ratio * ($gate - $vtn) ** 2}]
        }
        ekv {
            set specific [expr {2 * $ekv_n * $ekv_kn * 1e-6 * $m0_ratio * $vt ** 2}]
            set x [expr {($gate - $ekv_vt0) / (2 * $ekv_n * $vt)}]
            return [expr {$specific * log(1 + exp($x)) ** 2}]
        }
        default {
            error "hand: form '$form' is not square or ekv"
        }
    }
}

# Give back a dict of the trips at one supply
#
# va is the node-A trip, i_rise and i_fall the first-stage currents in nA,
# and vi_rise_square, vi_fall_square, vi_rise_ekv and vi_fall_ekv the input
# trips.
proc hand::trips {fit vdd} {
    set node_a [node_a $fit $vdd]
    set result [dict create vdd $vdd va $node_a]
    foreach trip {rise fall} {
        set current [current $fit $vdd $node_a $trip]
        dict set result i_$trip [expr {$current * 1e9}]
        foreach form {square ekv} {
            dict set result vi_${trip}_$form [gate_voltage $fit $form $current]
        }
    }
    return $result
}

# Give back the table rows from 2.0 V to 5.5 V in steps of 0.1 V
#
# The supply is counted in tenths, so that the last row is exactly 5.5 V and
# not refused for a rounding error.
proc hand::table {fit} {
    variable vdd_least
    variable vdd_most
    set columns {vdd va i_rise i_fall vi_rise_square vi_fall_square vi_rise_ekv vi_fall_ekv}
    set rows {}
    for {set tenths [expr {round($vdd_least * 10)}]} {$tenths <= round($vdd_most * 10)} {incr tenths} {
        set trips [trips $fit [expr {$tenths / 10.0}]]
        set row {}
        foreach column $columns {
            set value [dict get $trips $column]
            if {$column in {vdd i_rise i_fall}} {
                lappend row [format %.1f $value]
            } else {
                lappend row [format %.5f $value]
            }
        }
        lappend rows $row
    }
    return [list $columns $rows]
}

# Take the fit's figures from the run log of the deck
#
# signoff sim prints five digits, so the log is read, which holds six. Every
# parameter and reported figure must be printed exactly once.
proc hand::log_figures {text} {
    variable parameters
    variable reported
    set figures {}
    foreach {name unit meaning} [concat $parameters $reported] {
        lappend figures $name [figure_once $text $name hand "the fit log"]
    }
    return $figures
}

# Run the fit deck through signoff and write the fit file
proc hand::run_fit {project path} {
    variable parameters
    variable reported
    set folder [file join $project build study]
    file mkdir $folder
    set deck [file join $project analysis fit.sp]
    set channel [open $deck]
    set text [read $channel]
    close $channel

    # Name every part that the deck places as a cell of the config
    set cells {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*\s.*\s(olitrip_receiver_\w+)\s*$} $line -> cell]} {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    set config [file join $folder fit.toml]
    set channel [open $config w]
    puts $channel "include = \"signoff/receiver.limits.toml\"\nname = \"fit\""
    foreach cell $cells {
        puts $channel "\[\[cell\]\]\nname = \"$cell\"\nlayout = \"\""
        puts $channel "schematic = \"receiver/olitrip_receiver.spice\""
    }
    puts $channel "\[\[bench\]\]\nname = \"fit\"\ndeck = \"analysis/fit.sp\""
    close $channel

    # Run the deck at tt, 25 C, 3.7 V
    puts "hand: fitting [join $cells {, }] at tt, 25 C, 3.7 V"
    set runs [file join $folder sim]
    set here [pwd]
    cd $project
    set status [catch {exec signoff sim $config fit --schematic --corner tt --samples 0 \
                           --out $runs --at temp=25 --at vdd=3.7 2>@1} result]
    cd $here
    if {$status} {
        error "hand: signoff sim failed: $result"
    }
    set log [file join $runs spec fit tt_temp_25.0_vdd_3.7 run.log]
    if {[catch {open $log} channel]} {
        error "hand: cannot read the fit log $log"
    }
    set figures [log_figures [read $channel]]
    close $channel

    # Write the fit file
    set commit [string trim [exec git -C $project rev-parse --short HEAD]]
    set stamp "[clock format [clock seconds] -format %Y-%m-%d] at commit $commit"
    set channel [open $path w]
    puts $channel "# Written by analysis/hand.tcl from analysis/fit.sp, run of $stamp"
    puts $channel "# at tt, 25 C, 3.7 V. Do not edit."
    foreach {name unit meaning} [concat $parameters $reported] {
        puts $channel [format "%-15s = %-12s # %s%s" $name [dict get $figures $name] $meaning \
                           [expr {$unit eq "" ? "" : ", $unit"}]]
    }
    close $channel
}

proc hand::main {project arguments} {
    set fit_path [file join $project build study fit.txt]
    if {[lindex $arguments 0] eq "fit"} {
        if {[catch {run_fit $project $fit_path} message]} {
            puts $message
            return 1
        }
        puts "hand: wrote $fit_path"
        return 0
    }
    if {[llength $arguments] > 0} {
        set fit_path [file normalize [lindex $arguments 0]]
    }
    if {[catch {read_fit $fit_path} fit]} {
        puts $fit
        return 1
    }
    puts "hand: read the fit from $fit_path"

    # Print what the fit reports beside the equations
    if {[dict exists $fit square_from] && [dict exists $fit square_to]} {
        puts [format "hand: the square law of M0 is within 10%% from %.0f nA to %.0f nA" \
                  [dict get $fit square_from] [dict get $fit square_to]]
    }
    if {[dict exists $fit ekv_rms] && [dict exists $fit ekv_worst]} {
        puts [format "hand: the EKV form of M0 is within %.1f mV rms and %.1f mV worst from 10 nA to 20 uA" \
                  [dict get $fit ekv_rms] [dict get $fit ekv_worst]]
    }
    foreach {name vdd} {va_sim_2000mv 2.0 va_sim_3700mv 3.7 va_sim_5500mv 5.5} {
        if {[dict exists $fit $name]} {
            puts [format "hand: node-A trip at %.1f V is %.5f V by hand and %.5f V in ngspice" \
                      $vdd [node_a $fit $vdd] [dict get $fit $name]]
        }
    }

    # Print and write the table
    lassign [table $fit] columns rows
    set text "# [join $columns { }]\n"
    foreach row $rows {
        append text [join $row { }] \n
    }
    puts -nonewline $text
    set output [file join $project build study hand.txt]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "hand: wrote $output"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [hand::main $project $argv]
}
