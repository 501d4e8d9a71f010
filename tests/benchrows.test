# Bench row helper tests

source [file join [file dirname [info script]] setup.tcl]

set cases [file join $project_root tests cases benchrows]
set linear ".include [file join $project_root tests cases inverter linear.spice]\n"

# Reading rows
test benchrows-read {the rows of one cell and bench come back with their keys} -body {
    set result {}
    foreach row [cell_rows [file join $cases rows.toml] olitrip_inv_balanced inverter] {
        lappend result [dict get $row name] [dict get $row min] [dict get $row max]
    }
    set result
} -result {share_held 44.9 45.1 share_low 45.1 50 share_high 40 44.9}

test benchrows-supplies {a row runs at its own supplies, or else at the tt corner's} -body {
    set config [file join $cases rows.toml]
    set result {}
    foreach row [cell_rows $config olitrip_inv_balanced inverter] {
        lappend result [dict get $row name] [row_supplies $config $row]
    }
    foreach row [cell_rows $config olitrip_inv_skew_high inverter] {
        lappend result [dict get $row name] [row_supplies $config $row]
    }
    set result
} -result {share_held {2.0 5.5} share_low {2.0 5.5} share_high 3.7 other_cell 2.0}

test benchrows-no-row {a cell without a row of the bench stops the test} -body {
    cell_rows [file join $cases rows.toml] olitrip_inv_strong inverter
} -returnCodes error -match glob -result {*holds no inverter row for olitrip_inv_strong}

test benchrows-other-bench {a row of another bench is not taken} -body {
    cell_rows [file join $cases rows.toml] olitrip_inv_balanced schmitt
} -returnCodes error -match glob -result {*holds no schmitt row for olitrip_inv_balanced}

test benchrows-garbled {a garbled line in a row stops the test} -body {
    read_config [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml line 6: cannot read 'min 44'}

test benchrows-no-max {a row without a maximum stops the test} -body {
    cell_rows [file join $cases no_max.toml] olitrip_inv_balanced inverter
} -returnCodes error -result {row share_open of olitrip_inv_balanced has no max}

test benchrows-bad-at {a row that sets more than the supply stops the test} -body {
    set config [file join $cases bad_at.toml]
    row_supplies $config [lindex [cell_rows $config olitrip_inv_balanced inverter] 0]
} -returnCodes error -result {row share_cold sets more than vdd in at}

test benchrows-no-tt {a row without supplies in a file without a tt corner stops the test} -body {
    set config [file join $cases no_tt.toml]
    row_supplies $config [lindex [cell_rows $config olitrip_inv_balanced inverter] 0]
} -returnCodes error -match glob -result {*no_tt.toml has no tt corner}

test benchrows-missing-file {a missing configuration stops the test} -body {
    read_config [file join $cases nothing.toml]
} -returnCodes error -match glob -result {cannot read *nothing.toml}

# Judging one figure
set row {name case min 1.0 max 2.0}
foreach {value side} {0.999 below 1.0 inside 1.5 inside 2.0 inside 2.001 above} {
    test benchrows-judge-$value "$value is $side a window of 1.0 to 2.0" -body {
        judge $row $value
    } -result $side
}

test benchrows-judge-garbled {a figure that is not a number stops the test} -body {
    judge $row 1.5x
} -returnCodes error -result {row case: '1.5x' is not a number}

# Running the bench
test benchrows-missed {figures just past each limit miss their rows, in both directions} -body {
    rows_missed olitrip_inv_balanced inverter $linear [file join $cases rows.toml]
} -result {{share_low 2.0 below} {share_low 5.5 below} {share_high 3.7 above}}

test benchrows-unprinted {a row whose figure the bench does not print stops the test} -body {
    rows_missed olitrip_inv_balanced inverter $linear [file join $cases unprinted.toml]
} -returnCodes error -result {the inverter bench printed no balanced_share at 2.0 V}

# Cells for the benches
test benchrows-cells-stand-in {a stand-in takes the place of its own cells alone} -body {
    set stand_in [file join $project_root tests cases inverter skew_as_balanced.spice]
    set cells [bench_cells inverter $stand_in]
    list [regexp -all -line {^\.subckt olitrip_inv_skew_high } $cells] \
        [regexp -all -line {^\.subckt olitrip_inv_balanced } $cells] \
        [regexp -all -line {^\.subckt olitrip_inv_strong } $cells]
} -result {1 1 1}

test benchrows-cells-empty-stand-in {a stand-in without a subcircuit stops the test} -body {
    bench_cells inverter [file join $cases corners.toml]
} -returnCodes error -match glob -result {*corners.toml defines no subcircuit}

test benchrows-bench-untitled {a bench deck without a title line stops the test} -body {
    set saved $::project_root
    set ::project_root [file join $::run_folder untitled]
    file mkdir [file join $::project_root benches]
    set channel [open [file join $::project_root benches case.sp] w]
    puts $channel "V1 a 0 1\n.end"
    close $channel
    catch {run_bench case untitled "untitled" ""} message
    set ::project_root $saved
    set message
} -match glob -result {*case.sp has no title line}

finish
