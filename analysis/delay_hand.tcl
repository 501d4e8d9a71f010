# Falling delay against the hand estimate

# Usage: tclsh analysis/delay_hand.tcl
#        tclsh analysis/delay_hand.tcl --logs TRIP_LOG DELAY_LOG PARTS_LOG
set project [file normalize [file join [file dirname [info script]] ..]]
source [file join $project analysis hand.tcl]

namespace eval delayhand {
    variable corner ff_rhigh
    variable temp 85
    variable vdd 5.5

    # Input step of the delay bench, in V
    variable step_high 1.07
    variable step_low 0.68

    # Least and greatest ratio of the bench's fall to the hand estimate
    variable band {0.7 1.4}

    # Figures that each run log must print exactly once
    variable needs {
        trip  {vil}
        delay {rise fall}
        parts {vdd vil rf cf pull_up va_low va_trip ca ca_trip gate_m0 stages
               split_filter split_node_a split_stages split_fall split_va_at_vil}
    }
}

# Read the figures of one bench from its run log
#
# Any line that starts with Error or ERROR voids the run, as an ngspice error
# does in signoff.
proc delayhand::read_log {bench path} {
    variable needs
    if {![dict exists $needs $bench]} {
        error "delayhand: no bench '$bench'"
    }
    if {[catch {open $path} channel]} {
        error "delayhand: cannot read the $bench log $path"
    }
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^error.*$} $text line]} {
        error "delayhand: the $bench run voided: $line"
    }
    set figures [dict create]
    foreach name [dict get $needs $bench] {
        set value [hand::figure_once $text $name delayhand "the $bench log"]
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Give back the parts of the hand estimate, in ns
#
# Filter: F falls from 1.07 V towards 0.68 V as 0.68 V + 390 mV exp(-t / RC)
# and so reaches vil after RC ln(390 mV / (vil - 0.68 V)). C is CF with the
# gate of M0 at vil.
#
# Node A: M0 holds node A at its low level until F reaches vil, and then sinks
# nothing. M2 stays off while OUT is high, so node A charges through R0 + R1
# as VDD - (VDD - VA_low) exp(-t / ((R0 + R1) CA)) and reaches the second
# stage's threshold VA_trip after (R0 + R1) CA ln((VDD - VA_low) /
# (VDD - VA_trip)).
#
# Stages 2 to 4 are simulated, from node A at VA_trip to OUT at half the
# supply, with node A driven along that climb.
proc delayhand::estimate {trip parts} {
    variable vdd
    variable step_high
    variable step_low

    # Check the inputs
    set vil [dict get $trip vil]
    if {abs([dict get $parts vil] - $vil) > 1e-9} {
        error "delayhand: the parts run used vil = [dict get $parts vil] V, but the trip bench gives $vil V"
    }
    if {abs([dict get $parts vdd] - $vdd) > 1e-9} {
        error "delayhand: the parts run is at VDD [dict get $parts vdd] V, not $vdd V"
    }
    if {$vil <= $step_low || $vil >= $step_high} {
        error "delayhand: vil = $vil V does not lie inside the input step, between $step_low V and $step_high V"
    }
    foreach name {rf cf gate_m0 pull_up ca stages} {
        if {[dict get $parts $name] <= 0} {
            error "delayhand: the parts run gives $name = [dict get $parts $name], which must be positive"
        }
    }
    set supply [dict get $parts vdd]
    set low [dict get $parts va_low]
    set threshold [dict get $parts va_trip]
    if {!($low < $threshold && $threshold < $supply)} {
        error "delayhand: node A's low level $low V and threshold $threshold V are not in order below VDD $supply V"
    }

    # Filter
    set margin [expr {$vil - $step_low}]
    set filter_c [expr {[dict get $parts cf] + [dict get $parts gate_m0]}]
    set filter_rc [expr {[dict get $parts rf] * $filter_c}]
    set filter_log [expr {log(($step_high - $step_low) / $margin)}]
    set filter [expr {$filter_rc * $filter_log}]

    # Node A
    set node_a_rc [expr {[dict get $parts pull_up] * [dict get $parts ca] / 1000.0}]
    set node_a_log [expr {log(($supply - $low) / ($supply - $threshold))}]
    set node_a [expr {$node_a_rc * $node_a_log}]

    set stages [dict get $parts stages]
    return [dict create margin $margin filter_c $filter_c filter_rc $filter_rc filter_log $filter_log \
                filter $filter node_a_rc $node_a_rc node_a_log $node_a_log node_a $node_a \
                stages $stages total [expr {$filter + $node_a + $stages}]]
}

# Judge the bench's fall against the hand estimate
#
# Gives back the ratio of the fall to the estimate and 1 when it lies inside
# the band, both ends included.
proc delayhand::judge {fall total} {
    variable band
    if {![hand::number $fall] || $fall <= 0} {
        error "delayhand: the bench's fall '$fall' is not a positive number"
    }
    if {![hand::number $total] || $total <= 0} {
        error "delayhand: the hand estimate '$total' is not a positive number"
    }
    set ratio [expr {double($fall) / $total}]
    lassign $band least greatest
    return [list $ratio [expr {$ratio >= $least && $ratio <= $greatest}]]
}

# Give back the report lines and the exit status of one comparison
proc delayhand::compare {trip delay parts} {
    variable band
    variable step_high
    variable step_low
    set hand [estimate $trip $parts]
    set fall [dict get $delay fall]
    lassign [judge $fall [dict get $hand total]] ratio inside
    lassign $band least greatest
    dict with hand {}
    dict with parts {}

    # Print each part
    set window [format %.0f [expr {($step_high - $step_low) * 1000}]]
    set lines {}
    lappend lines [format "delayhand: vil %.5f V from the trip bench, %.2f mV above %.2f V" \
                       $vil [expr {$margin * 1000}] $step_low]
    lappend lines [format "delayhand: filter, RF (CF + M0 gate) ln(%s mV / %.2f mV) = %.3f kOhm x (%.4f pF + %.4f pF) x %.4f = %.1f ns" \
                       $window [expr {$margin * 1000}] $rf $cf $gate_m0 $filter_log $filter]
    lappend lines [format "delayhand: node A, (R0 + R1) CA ln((%.2f V - %.4f V) / (%.2f V - %.4f V)) = %.1f kOhm x %.3f fF x %.4f = %.1f ns" \
                       $vdd $va_low $vdd $va_trip $pull_up $ca $node_a_log $node_a]
    lappend lines [format "delayhand: stages 2 to 4, simulated with node A driven along that climb = %.1f ns" $stages]
    lappend lines [format "delayhand: hand estimate %.1f ns, bench fall %.1f ns, ratio %.3f" \
                       $total $fall $ratio]

    # Print the split of the simulated step and the capacitances left out
    lappend lines [format "delayhand: split of the simulated step: filter %.1f ns, node A %.1f ns from %.3f V, stages %.1f ns, fall %.1f ns" \
                       $split_filter $split_node_a $split_va_at_vil $split_stages $split_fall]
    lappend lines [format "delayhand: node A's capacitance at the trip is %.2f fF, with the second stage's Miller gain, and is not used" \
                       $ca_trip]

    # Give the verdict
    set summary [format "the bench's fall of %.1f ns is %.3f times the hand estimate of %.1f ns" \
                     $fall $ratio $total]
    if {$inside} {
        lappend lines "delayhand: PASS, $summary, inside $least to $greatest"
        return [list 0 $lines]
    }
    lappend lines "delayhand: FAIL, $summary, outside $least to $greatest"
    return [list 1 $lines]
}

# Run one bench at the point with signoff sim and give back its run log
#
# signoff sim exits 1 when a row is missed, so its status is kept in the
# run's output file and the log decides.
proc delayhand::simulate {project config bench folder args} {
    variable corner
    variable temp
    variable vdd
    set out [file join $folder $bench]
    puts "delayhand: running the $bench bench at $corner, $temp C, $vdd V"
    set here [pwd]
    cd $project
    catch {exec signoff sim $config $bench --schematic --corner $corner --samples 0 \
               --out $out --at temp=$temp --at vdd=$vdd {*}$args 2>@1} output
    cd $here
    set channel [open $out.out w]
    puts $channel $output
    close $channel
    set logs [glob -nocomplain [file join $out spec $bench * run.log]]
    if {[llength $logs] != 1} {
        error "delayhand: the $bench run left [llength $logs] logs, not one (see $out.out)"
    }
    return [lindex $logs 0]
}

# Run the trip and delay benches and the parts deck, and give back their logs
proc delayhand::run_point {project} {
    set folder [file join $project build delay_hand]
    file delete -force $folder
    file mkdir $folder

    # Name the parts that the parts deck places as cells of its config
    set config [file join $folder parts.toml]
    set channel [open $config w]
    puts $channel "include = \"signoff/receiver.limits.toml\"\nname = \"delay_parts\""
    puts $channel "\[\[cell\]\]\nname = \"olitrip_receiver\"\nlayout = \"\""
    puts $channel "schematic = \"receiver/olitrip_receiver.spice\""
    puts $channel "\[\[bench\]\]\nname = \"parts\"\ndeck = \"analysis/delay_parts.sp\""
    close $channel

    # Run the trip bench first, since the parts deck needs its vil
    set receiver [file join $project signoff receiver.toml]
    set trip_log [simulate $project $receiver trip $folder]
    set vil [dict get [read_log trip $trip_log] vil]
    set delay_log [simulate $project $receiver delay $folder]
    set parts_log [simulate $project $config parts $folder --at vil=$vil]
    return [list $trip_log $delay_log $parts_log]
}

proc delayhand::main {project arguments} {
    if {[lindex $arguments 0] eq "--logs" && [llength $arguments] == 4} {
        lassign [lrange $arguments 1 end] trip_log delay_log parts_log
    } elseif {[llength $arguments] == 0} {
        if {[catch {exec git -C $project rev-parse --short HEAD} commit]} {
            set commit "unknown"
        }
        puts "delayhand: run at commit $commit"
        if {[catch {run_point $project} logs]} {
            puts $logs
            puts "delayhand: FAIL, the comparison cannot run"
            return 2
        }
        lassign $logs trip_log delay_log parts_log
    } else {
        puts "usage: tclsh analysis/delay_hand.tcl \[--logs TRIP_LOG DELAY_LOG PARTS_LOG\]"
        return 2
    }

    # Read the logs and compare
    if {[catch {
        set trip [read_log trip $trip_log]
        set delay [read_log delay $delay_log]
        set parts [read_log parts $parts_log]
        compare $trip $delay $parts
    } result]} {
        puts $result
        puts "delayhand: FAIL, the comparison cannot run"
        return 2
    }
    lassign $result status lines
    puts [join $lines \n]
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [delayhand::main $project $argv]
}
