# Hand equation tests

source [file join [file dirname [info script]] setup.tcl]
source [file join $project_root analysis hand.tcl]

set cases [file join $project_root tests cases hand]
set known [hand::read_fit [file join $cases known.txt]]

# Give back the message of a failing fit file, or ok
proc refusal {name} {
    if {[catch {hand::read_fit [file join $::cases $name]} message]} {
        return $message
    }
    return ok
}

# Give back whether two voltages agree within 1 uV
proc near {value expected} {
    expr {abs($value - $expected) < 1e-6}
}

# Known point, from tests/cases/hand/known.txt at VDD = 5.5 V
#
# Second stage: KP/2 (W/L) = 2/2 * 4 = 4 uA/V^2 and R2 = 1 MOhm, so with
# u = VDD - VA - VTP, 4 u^2 = 5.5 - 0.5 - u, or (4 u + 5)(u - 1) = 0. Then
# u = 1 V and VA = 5.5 - 0.5 - 1 = 4.0 V.
#
# First stage: 1.5 V across R0 = 500 kOhm gives 3 uA rising, and across
# R0 + R1 = 1500 kOhm 1 uA falling. Square law with KN/2 (W/L) = 3 uA/V^2 and
# VTN = 0.7 V: VI_rise = 0.7 + sqrt(3/3) = 1.7 V and
# VI_fall = 0.7 + sqrt(1/3) = 1.2773503 V.
#
# EKV: Is = 2 n KN (W/L) Vt^2 = 2 * 2 * 1200u * 0.025^2 = 3 uA, and
# VI = VT0 + 2 n Vt ln(exp(sqrt(I / Is)) - 1) with 2 n Vt = 0.1 V. Rising,
# sqrt(3/3) = 1 gives 0.8 + 0.1 ln(e - 1) = 0.8 + 0.1 * 0.5413249 = 0.8541325 V.
# Falling, sqrt(1/3) = 0.5773503, exp of it is 1.7813122, and
# 0.8 + 0.1 ln(0.7813122) = 0.8 - 0.0246780 = 0.7753220 V.
test hand-known-node-a {the node-A trip of the known point is 4.0 V} -body {
    near [hand::node_a $known 5.5] 4.0
} -result 1

test hand-known-currents {the known point sinks 3000 nA rising and 1000 nA falling} -body {
    set trips [hand::trips $known 5.5]
    list [format %.3f [dict get $trips i_rise]] [format %.3f [dict get $trips i_fall]]
} -result {3000.000 1000.000}

test hand-known-square {the square-law trips of the known point are 1.7 V and 1.2773503 V} -body {
    set trips [hand::trips $known 5.5]
    list [near [dict get $trips vi_rise_square] 1.7] [near [dict get $trips vi_fall_square] 1.2773503]
} -result {1 1}

test hand-known-ekv {the EKV trips of the known point are 0.8541325 V and 0.7753220 V} -body {
    set trips [hand::trips $known 5.5]
    list [near [dict get $trips vi_rise_ekv] 0.8541325] [near [dict get $trips vi_fall_ekv] 0.7753220]
} -result {1 1}

# Check the closed forms against their own balance
test hand-balance-node-a {the node-A trip balances M3 against VA / R2 at every tenth of a volt} -body {
    set worst 0
    for {set tenths 20} {$tenths <= 55} {incr tenths} {
        set vdd [expr {$tenths / 10.0}]
        set va [hand::node_a $known $vdd]
        set pmos [expr {2e-6 / 2 * 4 * ($vdd - $va - 0.5) ** 2}]
        set worst [expr {max($worst, abs($pmos - $va / 1e6) / ($va / 1e6))}]
    }
    expr {$worst < 1e-9}
} -result 1

test hand-balance-gate {both forms of M0 give back the current at their gate voltage} -body {
    set worst 0
    foreach form {square ekv} {
        foreach current {1e-9 1e-8 4e-7 1e-6 2e-5} {
            set gate [hand::gate_voltage $known $form $current]
            set back [hand::drain_current $known $form $gate]
            set worst [expr {max($worst, abs($back - $current) / $current)}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test hand-ekv-weak {the EKV form gains n Vt ln 10 per decade deep in weak inversion} -body {
    set low [hand::gate_voltage $known ekv 1e-18]
    set high [hand::gate_voltage $known ekv 1e-17]
    near [expr {$high - $low}] [expr {2 * 0.025 * log(10)}]
} -result 1

# Supply range
test hand-vdd-low-end {VDD of exactly 2.0 V is taken} -body {
    near [dict get [hand::trips $known 2.0] vdd] 2.0
} -result 1

test hand-vdd-high-end {VDD of exactly 5.5 V is taken} -body {
    near [dict get [hand::trips $known 5.5] vdd] 5.5
} -result 1

test hand-vdd-below {VDD of 1.999 V is refused} -body {
    catch {hand::trips $known 1.999} message
    set message
} -result {hand: VDD 1.999 V is outside 2.0 V to 5.5 V}

test hand-vdd-above {VDD of 5.501 V is refused} -body {
    catch {hand::trips $known 5.501} message
    set message
} -result {hand: VDD 5.501 V is outside 2.0 V to 5.5 V}

test hand-vdd-garbled {a VDD that is not a number is refused} -body {
    catch {hand::trips $known 3.7V} message
    set message
} -result {hand: VDD '3.7V' is not a number}

test hand-table-range {the table runs from 2.0 V to 5.5 V in 36 rows} -body {
    lassign [hand::table $known] columns rows
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] [llength $columns]
} -result {36 2.0 5.5 8}

# Fit files
test hand-fit-known {the known fit file is read with every parameter} -body {
    list [dict size $known] [dict get $known kp] [dict get $known m3_ratio]
} -result {13 2.0 4.0}

test hand-fit-missing-file {a missing fit file fails} -body {
    string match "hand: cannot read the fit file */nofile.txt" [refusal nofile.txt]
} -result 1

test hand-fit-missing-parameter {a fit file without KP fails} -body {
    string match "hand: * gives no kp (square-law KP of M3)" [refusal missing_kp.txt]
} -result 1

test hand-fit-garbled-value {a fit file with a garbled VTN fails} -body {
    string match "hand: * gives vtn = '0.7O', which is not a number" [refusal garbled_vtn.txt]
} -result 1

test hand-fit-nan {a fit file with R1 = nan fails} -body {
    string match "hand: * gives r1 = 'nan', which is not a number" [refusal nan_r1.txt]
} -result 1

test hand-fit-garbled-line {a fit file line without its equals sign fails} -body {
    string match "hand: * line 5 is not name = number: r2       1000" [refusal garbled_line.txt]
} -result 1

test hand-fit-twice {a fit file that gives KN twice fails} -body {
    string match "hand: * gives kn twice" [refusal twice_kn.txt]
} -result 1

test hand-fit-zero {a fit file with a KN of zero fails} -body {
    string match "hand: * gives kn = 0.0, which must be positive" [refusal zero_kn.txt]
} -result 1

test hand-fit-unknown {a fit file with a name that the fit does not make fails} -body {
    string match "hand: * gives vdd, which the fit does not make" [refusal unknown_vdd.txt]
} -result 1

# Fit logs
#
# The deck's measures print name = number lines as well, with other spacing,
# so a measure that shares a figure's name shows as a figure printed twice.
proc fit_log {{drop {}} {extra {}}} {
    set text "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
    foreach {name unit meaning} [concat $hand::parameters $hand::reported] {
        if {$name ne $drop} {
            append text "$name = 1.5\n"
        }
    }
    return "$text$extra"
}

test hand-log-figures {a log that prints every figure once gives all of them} -body {
    llength [hand::log_figures [fit_log]]
} -result 50

test hand-log-missing {a log without VTP fails} -body {
    catch {hand::log_figures [fit_log vtp]} message
    set message
} -result {hand: the fit log prints vtp 0 times, not once}

test hand-log-twice {a log that prints a figure again from a measure fails} -body {
    catch {hand::log_figures [fit_log {} "square_from         =  2.550030e-07\n"]} message
    set message
} -result {hand: the fit log prints square_from 2 times, not once}

test hand-log-garbled {a log that prints a figure with no value fails} -body {
    catch {hand::log_figures [fit_log kn "kn = \n"]} message
    set message
} -result {hand: the fit log prints kn = '', which is not a number}

test hand-deck-figures {the fit deck echoes every figure of the fit file once} -body {
    set channel [open [file join $project_root analysis fit.sp]]
    set deck [read $channel]
    close $channel
    set counts {}
    foreach {name unit meaning} [concat $hand::parameters $hand::reported] {
        set found [llength [regexp -all -inline "echo \"$name = " $deck]]
        if {$name in {va_sim_2000mv va_sim_3700mv va_sim_5500mv}} {
            set found [llength [regexp -all -inline {echo "va_sim_\{\$mv\}mv = } $deck]]
        }
        if {$found != 1} {
            lappend counts $name $found
        }
    }
    set counts
} -result {}

finish
