# Inverter generator tests

source [file join [file dirname [info script]] setup.tcl]
set generator inverter

test inverter-default-draws {the default inverter draws clean} -body {
    list [attempt {}] [drc_count]
} -result {ok 0}

# Sizes at and past the kit minimum
foreach {key below minimum} {wn 0.415 0.42 wp 0.415 0.42 ln 0.495 0.5 lp 0.495 0.5} {
    test inverter-$key-below-minimum "$key just below $minimum um fails and names $key" -body {
        attempt [list $key $below]
    } -match glob -result "inverter: parameter $key = $below um is below*$minimum*"
}

test inverter-at-minimum {both devices at the kit minimum draw clean} -body {
    list [attempt {wn 0.42 ln 0.5 wp 0.42 lp 0.5}] [drc_count]
} -result {ok 0}

foreach key {nfn nfp} {
    test inverter-$key-zero "zero fingers fail and name $key" -body {
        attempt [list $key 0]
    } -match glob -result "inverter: parameter $key = 0 is below the minimum of 1"

    test inverter-$key-above-maximum "65 fingers fail and name $key" -body {
        attempt [list $key 65]
    } -match glob -result "inverter: parameter $key = 65 is above the maximum of 64"
}

test inverter-off-grid {a length off the 5 nm grid fails} -body {
    attempt {lp 0.502}
} -match glob -result {inverter: parameter lp = 0.502 um is off the 5 nm grid}

test inverter-garbled-width {a width that is not a number fails} -body {
    attempt {wp 2u}
} -match glob -result {inverter: parameter wp = '2u' is not a plain decimal number}

test inverter-garbled-fingers {a finger count that is not a number fails} -body {
    attempt {nfn two}
} -match glob -result {inverter: parameter nfn = 'two' is not a whole number in decimal digits}

test inverter-unknown-key {an unknown key fails and names it} -body {
    attempt {w 2}
} -match glob -result {inverter: unknown parameter 'w'*}

test inverter-unknown-nmos {an NMOS device the kit lacks fails} -body {
    attempt {nmos nokit}
} -match glob -result {inverter: parameter nmos = 'nokit' is not one of*}

test inverter-unknown-pmos {a PMOS device the kit lacks fails} -body {
    attempt {pmos nokit}
} -match glob -result {inverter: parameter pmos = 'nokit' is not one of*}

test inverter-swapped-devices {an NMOS device in place of the PMOS fails} -body {
    attempt {pmos nfet_g5v0d10v5}
} -match glob -result {inverter: parameter pmos = 'nfet_g5v0d10v5' is not one of: pfet_g5v0d10v5}

test inverter-odd-pairs {an odd parameter list fails} -body {
    attempt {wn}
} -match glob -result {inverter: parameters must be key and value pairs}

test inverter-bad-name {a cell name that SPICE would mangle fails} -body {
    catch {olitrip::inverter 2cell {}} message
    set message
} -match glob -result {inverter: cell name '2cell'*}

test inverter-bad-draws-nothing {a bad parameter leaves no cell behind} -body {
    catch {olitrip::inverter test_nothing {wp 0.1 rings {nmos pmos}}}
    set left {}
    foreach cell {test_nothing test_nothing_n test_nothing_p test_nothing_nring test_nothing_pring} {
        if {$cell in [cellname list allcells]} {lappend left $cell}
    }
    set left
} -result {}

# Layout
test inverter-sets-clean {every signed-off set draws clean} -body {
    set counts {}
    foreach {cell params} [signed_off inverter] {
        olitrip::inverter $cell $params
        lappend counts $cell [drc_count]
    }
    set counts
} -result {olitrip_inv_balanced 0 olitrip_inv_skew_high 0 olitrip_inv_strong 0\
    olitrip_inv_ringed_balanced 0 olitrip_inv_ringed_skew_high 0 olitrip_inv_ringed_strong 0}

test inverter-uneven-clean {unequal lengths and odd and even fingers draw clean} -body {
    list [attempt {wn 0.42 ln 2 nfn 3 wp 0.6 lp 0.5 nfp 2}] [drc_count]
} -result {ok 0}

test inverter-stage-length {the drawn NMOS diffusion is as long as stage_length says} -body {
    set misses {}
    foreach {l nf} {0.5 1 1 4 2.5 3} {
        set params [list device nfet_g5v0d10v5 w 1 l $l nf $nf]
        olitrip::mos test_length $params
        magic::select top cell
        magic::select area mvndiff
        lassign [magic::select bbox] x0 y0 x1 y1
        magic::select clear
        set drawn [expr {($x1 - $x0) * [olitrip::rule grid]}]
        if {abs($drawn - [olitrip::stage_length $params]) > 1e-6} {
            lappend misses "l $l nf $nf: drawn $drawn"
        }
    }
    set misses
} -result {}

test inverter-ports-labelled {every port is labelled on metal in the cell} -body {
    olitrip::inverter test_ports {nfn 2 nfp 3}
    set found {}
    foreach name {A Y VDD VSS} {
        magic::select top cell
        magic::box values 0 0 0 0
        if {[catch {magic::port $name index} index]} {
            lappend found $name:missing
        } else {
            lappend found $name:$index
        }
    }
    set found
} -result {A:1 Y:2 VDD:3 VSS:4}

test inverter-netlist {the netlist joins both devices and their bodies} -body {
    set netlist [olitrip::inverter_netlist test_net {wn 0.6 ln 1 nfn 2 wp 3 lp 0.5 nfp 3}]
    list [regexp {\.subckt test_net A Y VDD VSS\n} $netlist] \
        [regexp {X1 Y A VSS VSS test_net_n\n} $netlist] \
        [regexp {X2 Y A VDD VDD test_net_p\n} $netlist] \
        [regexp -all {sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.6\n} $netlist] \
        [regexp -all {sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3\n} $netlist]
} -result {1 1 1 2 3}

# Rings

foreach {tag rings} {none {} nmos nmos pmos pmos both {nmos pmos}} {
    test inverter-rings-$tag-clean "rings {$rings} draw clean" -body {
        list [attempt [list wn 1 wp 3 rings $rings]] [drc_count]
    } -result {ok 0}
}

test inverter-rings-skewed-clean {both rings round the skewed sizes draw clean} -body {
    list [attempt {wn 0.42 ln 2 wp 4 nfp 2 rings {pmos nmos}}] [drc_count]
} -result {ok 0}

test inverter-rings-long-pmos-clean {a long PMOS far left of the NMOS gate draws clean and ringed} -body {
    list [attempt {wn 0.42 wp 0.6 lp 20 nfp 3 rings {nmos pmos}}] [drc_count] \
        [ring_findings test_inverter]
} -result {ok 0 {}}

test inverter-rings-unknown {a ring name other than nmos or pmos fails} -body {
    attempt {rings {nmos nwell}}
} -result {inverter: parameter rings = 'nwell' is not one of: nmos, pmos}

test inverter-rings-repeated {a ring named twice fails} -body {
    attempt {rings {pmos nmos pmos}}
} -result {inverter: parameter rings = 'pmos nmos pmos' names pmos twice}

test inverter-rings-garbled {a ring list that is not a list fails} -body {
    attempt [list rings "\{nmos"]
} -result "inverter: parameter rings = '\{nmos' is not a list"

test inverter-rings-netlist {the netlist places both rings on their nets} -body {
    set netlist [olitrip::inverter_netlist test_net {wn 0.6 wp 3 rings {pmos nmos}}]
    list [regexp {\.subckt test_net_nring VSS\n\.ends test_net_nring\n} $netlist] \
        [regexp {\.subckt test_net_pring VDD\n\.ends test_net_pring\n} $netlist] \
        [regexp {X2 Y A VDD VDD test_net_p\nX3 VSS test_net_nring\nX4 VDD test_net_pring\n\.ends test_net\n} $netlist]
} -result {1 1 1}

test inverter-rings-netlist-one {one ring takes the next instance number and no other ring appears} -body {
    set netlist [olitrip::inverter_netlist test_net {rings pmos}]
    list [regexp {X3 VDD test_net_pring\n} $netlist] [regexp -all {nring} $netlist]
} -result {1 0}

test inverter-rings-netlist-devices {rings leave every device line as it was} -body {
    set plain [olitrip::inverter_netlist test_net {wn 0.6 nfn 2 wp 3}]
    set ringed [olitrip::inverter_netlist test_net {wn 0.6 nfn 2 wp 3 rings {nmos pmos}}]
    list [regexp -all {ring} $plain] \
        [string equal [regexp -all -inline -line {^X[M12].*$} $plain] \
                      [regexp -all -inline -line {^X[M12].*$} $ringed]]
} -result {0 1}

test inverter-rings-ports {a ringed stage labels every port, with A and Y on metal2} -body {
    olitrip::inverter test_ports {nfn 2 nfp 3 rings {nmos pmos}}
    set found {}
    foreach name {A Y VDD VSS} {
        magic::select top cell
        magic::box values 0 0 0 0
        if {[catch {magic::port $name index} index]} {
            lappend found $name:missing
        } else {
            lappend found $name:$index
        }
    }
    list $found [label_layers test_ports]
} -result {{A:1 Y:2 VDD:3 VSS:4} {A metal2 VDD metal1 VSS metal1 Y metal2}}

test inverter-rings-redraw {a redraw with one ring fewer leaves no stale ring cell} -body {
    olitrip::inverter test_redraw {rings {nmos pmos}}
    olitrip::inverter test_redraw {rings nmos}
    list [expr {"test_redraw_pring" in [cellname list allcells]}] \
        [lsort [cellname list children test_redraw]]
} -result {0 {test_redraw_n test_redraw_nring test_redraw_p}}

# Ring check on the flattened stage
foreach {tag rings expected} {
    both {nmos pmos} {}
    nmos nmos {{nwell ring missing around pmos}}
    pmos pmos {{pplus ring missing around nmos}}
    none {} {{nwell ring missing around pmos} {pplus ring missing around nmos}}
} {
    test inverter-ringcheck-$tag "the ring check finds exactly the rings missing from rings {$rings}" -body {
        olitrip::inverter test_flat [list wn 1 wp 3 rings $rings]
        ring_findings test_flat
    } -result $expected
}

test inverter-ringcheck-sets {every signed-off ringed set passes the ring check} -body {
    set found {}
    foreach {cell params} [signed_off inverter] {
        if {![dict exists $params rings]} continue
        olitrip::inverter $cell $params
        lappend found $cell [ring_findings $cell]
    }
    set found
} -result {olitrip_inv_ringed_balanced {} olitrip_inv_ringed_skew_high {} olitrip_inv_ringed_strong {}}

# Run benches/inverter.sp on stand-in cells at one supply
#
# The plain stages come from one case file and the ringed ones from another.
proc inverter_bench {case vdd {ringed ringed}} {
    set folder [file join $::project_root tests cases inverter]
    set header ".param vdd=$vdd\n.include [file join $folder $case.spice]\n"
    append header ".include [file join $folder $ringed.spice]\n"
    return [run_bench inverter inverter_bench "inverter bench on $case and $ringed" $header]
}

# Bench measurement
test inverter-bench-thresholds {the bench gives each stand-in its own known threshold} -body {
    set found [figures [inverter_bench linear 2.0]]
    set result {}
    foreach {name expected tolerance} {
        balanced_vm 0.9 0.001 skew_high_vm 1.3 0.001 strong_vm 1.1 0.001
        balanced_pct 45 0.05 skew_high_pct 65 0.05 strong_pct 55 0.05
        skew_high_shift 400 1
        ringed_balanced_pct 50 0.05 ringed_skew_high_pct 70 0.05 ringed_strong_pct 60 0.05
        ringed_skew_high_shift 400 1
    } {
        lappend result $name [expr {abs([dict get $found $name] - $expected) < $tolerance}]
    }
    set result
} -result {balanced_vm 1 skew_high_vm 1 strong_vm 1 balanced_pct 1 skew_high_pct 1 strong_pct 1\
    skew_high_shift 1 ringed_balanced_pct 1 ringed_skew_high_pct 1 ringed_strong_pct 1\
    ringed_skew_high_shift 1}

test inverter-bench-no-crossing {an output that never meets its input gives no threshold} -body {
    set output [inverter_bench buffer 2.0]
    set found [figures $output]
    list [dict exists $found balanced_vm] [dict exists $found strong_vm] \
        [dict exists $found strong_pct] [regexp -nocase {strong_vm[^\n]*failed} $output]
} -result {1 0 0 1}

test inverter-bench-ringed-no-crossing {a ringed output that never meets its input gives no threshold} -body {
    set output [inverter_bench linear 2.0 ringed_buffer]
    set found [figures $output]
    list [dict exists $found strong_pct] [dict exists $found ringed_balanced_pct] \
        [dict exists $found ringed_strong_vm] [dict exists $found ringed_strong_pct] \
        [regexp -nocase {ringed_strong_vm[^\n]*failed} $output]
} -result {1 1 0 0 1}

# Skew of the signed-off stages and of a balanced stand-in
#
# The skewed stage switches well above the balanced one at both supplies at
# tt. A balanced stage in its place shows no shift at all, which the old
# window of 0.9 V to 4.675 V on the threshold alone could not see.
test inverter-bench-right {the signed-off skewed stage switches above the balanced one at tt} -body {
    set result {}
    foreach vdd {2.0 5.5} {
        set found [bench_figures inverter [bench_cells inverter] $vdd]
        lappend result $vdd [expr {[dict get $found skew_high_shift] > 0.02 * $vdd * 1000}] \
            [expr {[dict get $found skew_high_pct] - [dict get $found balanced_pct] > 2}]
    }
    set result
} -result {2.0 1 1 5.5 1 1}

test inverter-bench-skew-as-balanced {a balanced stage in place of the skewed one shows no shift} -body {
    set stand_in [file join $::project_root tests cases inverter skew_as_balanced.spice]
    set result {}
    foreach vdd {2.0 5.5} {
        set found [bench_figures inverter [bench_cells inverter $stand_in] $vdd]
        lappend result $vdd [expr {abs([dict get $found skew_high_shift]) < 1}] \
            [expr {abs([dict get $found skew_high_pct] - [dict get $found balanced_pct]) < 0.05}]
    }
    set result
} -result {2.0 1 1 5.5 1 1}

# Compare the threshold with a square-law hand calculation at tt
#
# Each device of a set is swept diode-connected on its own, since at the
# threshold the NMOS has VDS = VGS = VM and the PMOS VSD = VSG = VDD - VM.
# The square-law K and VT of each device are fitted from its currents 0.25 V
# either side of the voltage that it sees at the threshold, and the fit is
# repeated at the VM that the formula gives until VM moves by less than
# 0.1 mV. The devices come from mos_netlist with the set's own sizes, so a
# wrong size or a swapped pair in the inverter netlist is not copied into
# the hand value.
set hand_vdd 3.7
set hand_tolerance 0.02
set hand_sets {
    balanced  {wn 1 wp 3}
    skew_high {wn 0.42 ln 2 wp 4 nfp 2}
}
set hand_swapped {wn 4 nfn 2 wp 0.42 lp 2}

# Give back one diode current in A, read off a 10 mV sweep table
proc table_current {table volts} {
    set step 0.01
    set index [expr {int(floor($volts / $step))}]
    set fraction [expr {$volts / $step - $index}]
    set low [lindex $table $index]
    set high [lindex $table [expr {$index + 1}]]
    if {$low eq "" || $high eq ""} {
        error "no current at $volts V in the sweep table"
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

# Fit the square law at one voltage and give back the slope of sqrt(I) and VT
proc square_law {table volts} {
    set delta 0.25
    set low [expr {sqrt([table_current $table [expr {$volts - $delta}]])}]
    set high [expr {sqrt([table_current $table [expr {$volts + $delta}]])}]
    set slope [expr {($high - $low) / (2 * $delta)}]
    set vt [expr {$volts - sqrt([table_current $table $volts]) / $slope}]
    return [list $slope $vt]
}

# Give back VM from the formula for a ratio kn/kp
proc hand_vm {vdd vtn vtp ratio} {
    set root [expr {sqrt($ratio)}]
    return [expr {($vdd - $vtp + $vtn * $root) / (1 + $root)}]
}

# Run the sweeps and the inverters once, and give back the figures
proc hand_run {} {
    global hand_vdd hand_sets hand_swapped hand_results
    if {[info exists hand_results]} {
        return $hand_results
    }
    set deck "* inverter hand comparison\n[kit_models tt 25]"
    append deck "Vdd vdd 0 $hand_vdd\nVfit fn 0 0\nEfit fp 0 vdd fn 1\nVa a 0 0\n"
    set columns {}
    dict for {set params} $hand_sets {
        set p [olitrip::inverter_check $params]
        append deck [olitrip::inverter_netlist hand_$set $params]
        append deck [olitrip::mos_netlist fit_${set}_n [dict get $p n]]
        append deck [olitrip::mos_netlist fit_${set}_p [dict get $p p]]
        append deck "Vn_$set fn dn_$set 0\nXn_$set dn_$set dn_$set 0 0 fit_${set}_n\n"
        append deck "Vp_$set dp_$set fp 0\nXp_$set dp_$set dp_$set vdd vdd fit_${set}_p\n"
        append deck "Xinv_$set a y_$set vdd 0 hand_$set\n"
        lappend columns "i(Vn_$set)" "i(Vp_$set)"
    }

    append deck [olitrip::inverter_netlist hand_swapped $hand_swapped]
    append deck "Xinv_swapped a y_swapped vdd 0 hand_swapped\n"

    append deck ".control\ndc Vfit 0 $hand_vdd 10m\nwrdata sweep.dat [join $columns]\n"
    append deck "dc Va 0 $hand_vdd 1m\n"
    foreach set [concat [dict keys $hand_sets] swapped] {
        append deck "meas dc vm_$set when v(y_$set)=v(a)\n"
    }
    append deck ".endc\n.end\n"
    set folder [file join $::run_folder inverter_hand]
    set output [run_ngspice $folder $deck]
    set results [figures $output]

    # Read the sweep table, one scale and one current column per device
    set channel [open [file join $folder sweep.dat]]
    set tables {}
    foreach line [split [string trim [read $channel]] \n] {
        foreach {scale current} $line name $columns {
            dict lappend tables $name [expr {abs($current)}]
        }
    }
    close $channel
    if {[llength [dict get $tables [lindex $columns 0]]] != round($hand_vdd / 0.01) + 1} {
        error "the sweep table is short: $output"
    }

    # Iterate the hand value of each set
    dict for {set params} $hand_sets {
        set vm [expr {$hand_vdd / 2.0}]
        for {set pass 0} {$pass < 50} {incr pass} {
            lassign [square_law [dict get $tables "i(Vn_$set)"] $vm] slope_n vtn
            lassign [square_law [dict get $tables "i(Vp_$set)"] [expr {$hand_vdd - $vm}]] slope_p vtp
            set ratio [expr {($slope_n / $slope_p) ** 2}]
            set next [hand_vm $hand_vdd $vtn $vtp $ratio]
            set moved [expr {abs($next - $vm)}]
            set vm $next
            if {$moved < 1e-4} break
        }
        if {$moved >= 1e-4} {
            error "the hand value of $set did not settle"
        }
        dict set results hand_$set $vm
        dict set results double_$set [hand_vm $hand_vdd $vtn $vtp [expr {2 * $ratio}]]
        dict set results half_$set [hand_vm $hand_vdd $vtn $vtp [expr {$ratio / 2}]]
        puts [format "inverter-hand: %s VTN %.3f V, |VTP| %.3f V, kn/kp %.4f, hand %.4f V, ngspice %.4f V" \
            $set $vtn $vtp $ratio $vm [dict get $results vm_$set]]
    }
    puts [format "inverter-hand: skew_high swapped, ngspice %.4f V" [dict get $results vm_swapped]]
    set hand_results $results
    return $results
}

foreach set {balanced skew_high} {
    test inverter-hand-$set "the $set threshold agrees with the hand value within 20 mV" -body {
        set results [hand_run]
        expr {abs([dict get $results vm_$set] - [dict get $results hand_$set]) < $hand_tolerance}
    } -result 1

    test inverter-hand-$set-factor-two "a factor of 2 in kn/kp on $set leaves the tolerance" -body {
        set results [hand_run]
        set simulated [dict get $results vm_$set]
        list [expr {abs([dict get $results double_$set] - $simulated) > $hand_tolerance}] \
            [expr {abs([dict get $results half_$set] - $simulated) > $hand_tolerance}]
    } -result {1 1}
}

test inverter-hand-swap {a swapped pair in the skewed set leaves the tolerance} -body {
    set results [hand_run]
    expr {abs([dict get $results vm_swapped] - [dict get $results hand_skew_high]) > $hand_tolerance}
} -result 1

finish
