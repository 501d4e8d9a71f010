# Worst-point check tests

source [file join [file dirname [info script]] setup.tcl]

set check [file join $project_root checks worstpoint.tcl]
set own_list [file join $project_root checks worst_points.txt]
set cases [file join $project_root tests cases worstpoint]
set built [file join $run_folder cases]
file delete -force $built
file mkdir $built
cd $project_root

# Run the check and give back its exit status and output
proc run_check {arguments} {
    set status 0
    if {[catch {exec tclsh $::check {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Give back the exit status and the verdict of each row and netlist
proc verdicts {values list} {
    lassign [run_check [list $values $list]] status output
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^worstpoint: (\S+ on \w+): .*; (pass|FAIL)[^;]*$} $line -> row verdict]} {
            lappend found "$row $verdict"
        }
    }
    return [list $status $found]
}

# Give back the exit status and the reason for refusing
proc refusal {values list} {
    lassign [run_check [list $values $list]] status output
    regexp {worstpoint: cannot check: ([^\n]*)} $output -> output
    return [list $status $output]
}

# Give back the line of a run that names a row's worst point
proc worst_line {values list} {
    lassign [run_check [list $values $list]] status output
    if {![regexp {worstpoint: \S+ on \w+: (\S+ is [^,]*),} $output -> line]} {
        error "no row line in: $output"
    }
    return $line
}

proc case {name} {
    return [file join $::cases $name.csv]
}

proc case_list {name} {
    return [file join $::cases $name.txt]
}

proc case_text {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Write a derived file into the build folder and give back its path
proc derived {name text} {
    set path [file join $::built $name]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Give back the text of a case with one value line changed
proc with_line {name from to} {
    set text [case_text $name]
    if {[string first $from $text] < 0} {
        error "no '$from' in case $name"
    }
    return [string map [list $from $to] $text]
}

# Give back the spec entries of a signoff file as name, figure and side
proc spec_entries {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set entries {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        regexp -line {^name = "([^"]*)"} $block -> name
        regexp -line {^figure = "([^"]*)"} $block -> figure
        set side [expr {[regexp -line {^max = } $block] ? "max" : "min"}]
        dict set entries $name [list $figure $side]
    }
    return $entries
}

set vih [case_list vih]
set vil [case_list vil]
set hysteresis [case_list hysteresis]

# Rising trip, highest is worst
test worstpoint-vih-pass {a row that samples the highest point passes} -body {
    verdicts [case vih_pass] $vih
} -result {0 {{vih_mismatch_fs_rlow on schematic pass}}}

test worstpoint-vih-place {the worst value and place are printed} -body {
    worst_line [case vih_pass] $vih
} -result {vih is highest at fs_rlow temp=-40 vdd=5.5 (1.02157 V)}

test worstpoint-vih-moved {the highest point moved to 3.7 V, which the row does not sample, fails} -body {
    verdicts [case vih_moved] $vih
} -result {1 {{vih_mismatch_fs_rlow on schematic FAIL}}}

test worstpoint-vih-moved-swapped {the same two values the other way round pass} -body {
    verdicts [case vih_moved_swapped] $vih
} -result {0 {{vih_mismatch_fs_rlow on schematic pass}}}

test worstpoint-vih-tie {a tie of 3.7 V and 5.5 V passes when the row samples 5.5 V} -body {
    verdicts [case vih_tie] $vih
} -result {0 {{vih_mismatch_fs_rlow on schematic pass}}}

test worstpoint-vih-tie-unsampled {a tie of two points that the row does not sample fails} -body {
    set text [with_line vih_tie {vdd=5.5,1.02157} {vdd=5.5,1.02000}]
    set text [string map {{ss_rlow temp=-40 vdd=5.5,1.01003} {ss_rlow temp=-40 vdd=5.5,1.02157}} $text]
    verdicts [derived vih_tie_unsampled.csv $text] $vih
} -result {1 {{vih_mismatch_fs_rlow on schematic FAIL}}}

test worstpoint-vih-past {a point 1.01 mV above the sampled one fails} -body {
    verdicts [case vih_past] $vih
} -result {1 {{vih_mismatch_fs_rlow on schematic FAIL}}}

test worstpoint-vih-inside {a point 0.99 mV above the sampled one passes} -body {
    verdicts [case vih_inside] $vih
} -result {0 {{vih_mismatch_fs_rlow on schematic pass}}}

test worstpoint-vih-at-tolerance {a point exactly 1 mV above the sampled one passes} -body {
    set text [with_line vih_past {vdd=3.7,1.02258} {vdd=3.7,1.02257}]
    verdicts [derived vih_at_tolerance.csv $text] $vih
} -result {0 {{vih_mismatch_fs_rlow on schematic pass}}}

# Falling trip, lowest is worst
test worstpoint-vil-pass {a row that samples the lowest point passes} -body {
    verdicts [case vil_pass] $vil
} -result {0 {{vil_mismatch_sf_rhigh on schematic pass}}}

test worstpoint-vil-place {the lowest value and place are printed} -body {
    worst_line [case vil_pass] $vil
} -result {vil is lowest at sf_rhigh temp=85 vdd=2.0 (0.726415 V)}

test worstpoint-vil-moved {the lowest point moved to 3.7 V fails} -body {
    verdicts [case vil_moved] $vil
} -result {1 {{vil_mismatch_sf_rhigh on schematic FAIL}}}

test worstpoint-vil-moved-swapped {the same two values the other way round pass} -body {
    verdicts [case vil_moved_swapped] $vil
} -result {0 {{vil_mismatch_sf_rhigh on schematic pass}}}

test worstpoint-vil-tie {a tie of 2.0 V and 3.7 V passes when the row samples 2.0 V} -body {
    verdicts [case vil_tie] $vil
} -result {0 {{vil_mismatch_sf_rhigh on schematic pass}}}

test worstpoint-vil-past {a point 1.01 mV below the sampled one fails} -body {
    verdicts [case vil_past] $vil
} -result {1 {{vil_mismatch_sf_rhigh on schematic FAIL}}}

test worstpoint-vil-inside {a point 0.99 mV below the sampled one passes} -body {
    verdicts [case vil_inside] $vil
} -result {0 {{vil_mismatch_sf_rhigh on schematic pass}}}

test worstpoint-vil-at-tolerance {a point exactly 1 mV below the sampled one passes} -body {
    set text [with_line vil_past {vdd=3.7,0.725405} {vdd=3.7,0.725415}]
    verdicts [derived vil_at_tolerance.csv $text] $vil
} -result {0 {{vil_mismatch_sf_rhigh on schematic pass}}}

# Hysteresis in mV
test worstpoint-hysteresis-pass {a near tie across corners passes when the row samples the lowest} -body {
    verdicts [case hysteresis_pass] $hysteresis
} -result {0 {{hysteresis_mismatch_fs_rhigh on schematic pass}}}

test worstpoint-hysteresis-moved {the lowest hysteresis moved to another corner fails} -body {
    verdicts [case hysteresis_moved] $hysteresis
} -result {1 {{hysteresis_mismatch_fs_rhigh on schematic FAIL}}}

# Tolerance units
test worstpoint-tolerance-volts {a tolerance of 0.001 V is read as 1 mV} -body {
    set list [derived volts.txt "vih_mismatch_fs_rlow vih max 0.001 V\n"]
    list [verdicts [case vih_past] $list] [verdicts [case vih_inside] $list]
} -result {{1 {{vih_mismatch_fs_rlow on schematic FAIL}}} {0 {{vih_mismatch_fs_rlow on schematic pass}}}}

test worstpoint-tolerance-microvolts {a tolerance of 500 uV on a row in mV is 0.5 mV} -body {
    set list [derived microvolts.txt "hysteresis_mismatch_fs_rhigh hysteresis min 500 uV\n"]
    verdicts [case hysteresis_pass] $list
} -result {0 {{hysteresis_mismatch_fs_rhigh on schematic pass}}}

test worstpoint-tolerance-unit {a tolerance in another quantity fails} -body {
    set list [derived amperes.txt "vih_mismatch_fs_rlow vih max 1 mA\n"]
    refusal [case vih_pass] $list
} -result {2 {the tolerance unit mA does not fit the unit 'V' of vih}}

# Order and form of the file
test worstpoint-reversed {the lines in reverse order give the same verdicts and worst point} -body {
    set lines [split [string trimright [case_text vih_moved] \n] \n]
    set text [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n
    set path [derived vih_moved_reversed.csv $text]
    list [verdicts $path $vih] [worst_line $path $vih]
} -result {{1 {{vih_mismatch_fs_rlow on schematic FAIL}}} {vih is highest at fs_rlow temp=-40 vdd=3.7 (1.02500 V)}}

test worstpoint-crlf {a file with CRLF line ends, as signoff writes it, is read} -body {
    verdicts [derived vih_pass_crlf.csv [string map {\n \r\n} [case_text vih_pass]]] $vih
} -result {0 {{vih_mismatch_fs_rlow on schematic pass}}}

test worstpoint-columns-moved {the columns are found by name} -body {
    set text ""
    foreach line [split [string trimright [case_text vil_moved] \n] \n] {
        lassign [split $line ,] row where value unit netlist
        append text [join [list $netlist $value $row $unit $where] ,]\n
    }
    verdicts [derived vil_moved_columns.csv $text] $vil
} -result {1 {{vil_mismatch_sf_rhigh on schematic FAIL}}}

# Netlists judged apart
test worstpoint-two-netlists {each netlist is judged on its own values} -body {
    set text [case_text vih_pass]
    foreach line [split [string trimright [case_text vih_moved] \n] \n] {
        if {[string match vih* $line]} {
            append text [string map {,schematic ,layout} $line]\n
        }
    }
    verdicts [derived two_netlists.csv $text] $vih
} -result {1 {{vih_mismatch_fs_rlow on layout FAIL} {vih_mismatch_fs_rlow on schematic pass}}}

test worstpoint-netlist-unsampled {a netlist on which the mismatch row has no values fails} -body {
    set text [case_text vih_pass]
    append text "vih,fs_rlow temp=-40 vdd=5.5,1.02157,V,layout\n"
    refusal [derived layout_corner_only.csv $text] $vih
} -result {2 {mismatch row vih_mismatch_fs_rlow has no values on the layout netlist}}

# Falling delay, highest is worst, with a tolerance in ns
set delay [case_list delay]

test worstpoint-delay-pass {the delay row that samples the longest fall passes} -body {
    verdicts [case delay_pass] $delay
} -result {0 {{delay_fall_mismatch_sf_rhigh on schematic pass}}}

test worstpoint-delay-past {a longest fall 5.01 ns beyond the sampled point fails} -body {
    verdicts [case delay_past] $delay
} -result {1 {{delay_fall_mismatch_sf_rhigh on schematic FAIL}}}

test worstpoint-delay-inside {a longest fall 4.99 ns beyond the sampled point passes} -body {
    verdicts [case delay_inside] $delay
} -result {0 {{delay_fall_mismatch_sf_rhigh on schematic pass}}}

# Noise rows, placed by the least noise margin of their side
set noise [case_list noise]

test worstpoint-noise-pass {each noise row that samples its least margin passes} -body {
    verdicts [case noise_pass] $noise
} -result {0 {{noise_edges_mismatch_sf_rhigh on schematic pass} {noise_edges_mismatch_fs_rlow on schematic pass}}}

test worstpoint-noise-moved {a least high-side margin moved to fs_rhigh fails that row alone} -body {
    verdicts [case noise_moved] $noise
} -result {1 {{noise_edges_mismatch_sf_rhigh on schematic pass} {noise_edges_mismatch_fs_rlow on schematic FAIL}}}

# Project list
test worstpoint-own-list {the list beside the check reads the six measured rows} -body {
    set text [case_text vih_pass]
    foreach name {vil_pass hysteresis_pass delay_pass noise_pass} {
        append text [join [lrange [split [case_text $name] \n] 1 end] \n]
    }
    set path [derived six_rows.csv $text]
    lassign [run_check [list $path]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {worstpoint: 6 rows checked, 0 failed}}

# A noise row follows the margin row of its side, whose least value is worst,
# while its own figure is the edge count
test worstpoint-own-list-sides {each listed row has the figure and side of its corner row in signoff} -body {
    set corner_rows [dict merge [spec_entries [file join $project_root signoff receiver.limits.toml]] \
                         [spec_entries [file join $project_root signoff receiver.toml]]]
    set project_rows [spec_entries [file join $project_root signoff receiver.toml]]
    set found {}
    set channel [open $own_list]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+)\s+(\w+)\s+(max|min)\s} $line -> mismatch corner side]} {
            lassign [dict get $corner_rows $corner] figure corner_side
            lassign [dict get $project_rows $mismatch] mismatch_figure mismatch_side
            if {[string match noise_edges_* $mismatch]} {
                lappend found [expr {$figure eq "trip.$corner" && $side eq $corner_side
                    && $side eq "min" && $mismatch_figure eq "noise.extra_edges"}]
            } else {
                lappend found [expr {$figure eq $mismatch_figure && $side eq $corner_side
                    && $side eq $mismatch_side}]
            }
        }
    }
    close $channel
    set found
} -result {1 1 1 1 1 1}

# Input that cannot be checked
test worstpoint-missing-corner {a missing corner row fails} -body {
    refusal [case missing_corner] $vih
} -result {2 {corner row vih of vih_mismatch_fs_rlow has no values}}

test worstpoint-missing-mismatch {a missing mismatch row fails} -body {
    refusal [case missing_mismatch] $vih
} -result {2 {mismatch row vih_mismatch_fs_rlow has no values}}

test worstpoint-missing-file {a values file that does not exist fails} -body {
    refusal [file join $built nothing.csv] $vih
} -result [list 2 "values file [file join $built nothing.csv] does not exist"]

test worstpoint-missing-column {a file without the netlist column fails} -body {
    refusal [case missing_column] $vih
} -result [list 2 "[case missing_column] has no column netlist (its header is row,where,value,unit)"]

test worstpoint-garbled-value {a value that is not a number fails} -body {
    refusal [case garbled_value] $vih
} -result [list 2 "[case garbled_value] line 4: value '1.02x57' of vih is not a number"]

test worstpoint-nan {a value of nan fails} -body {
    lindex [refusal [derived nan.csv [with_line vih_pass {vdd=2.0,1.01266} {vdd=2.0,nan}]] $vih] 0
} -result 2

test worstpoint-garbled-where {a where that does not parse fails} -body {
    refusal [case garbled_where] $vih
} -result [list 2 "[case garbled_where] line 3: where 'fs_rlow temp -40 vdd=3.7' of vih does not parse: 'temp' is no name=value condition"]

test worstpoint-sample-word {a sample without its number fails} -body {
    set text [with_line vih_pass {vdd=5.5 sample 2} {vdd=5.5 sample}]
    lindex [refusal [derived sample_word.csv $text] $vih] 0
} -result 2

test worstpoint-field-count {a line with a field too many fails} -body {
    set text [with_line vih_pass {vdd=2.0,1.01266,V,schematic} {vdd=2.0,1.01266,V,schematic,extra}]
    refusal [derived field_count.csv $text] $vih
} -result [list 2 "[file join $built field_count.csv] line 2 has 6 fields, not 5"]

test worstpoint-no-header {an empty values file fails} -body {
    refusal [derived empty.csv ""] $vih
} -result [list 2 "[file join $built empty.csv] has no header line"]

test worstpoint-empty-list {a list that names no row fails} -body {
    refusal [case vih_pass] [case_list empty]
} -result [list 2 "[case_list empty] names no row"]

test worstpoint-missing-list {a list that does not exist fails} -body {
    lindex [refusal [case vih_pass] [file join $built nothing.txt]] 0
} -result 2

test worstpoint-list-side {a list line with a side other than max or min fails} -body {
    set list [derived side.txt "vih_mismatch_fs_rlow vih top 1 mV\n"]
    lindex [refusal [case vih_pass] $list] 0
} -result 2

test worstpoint-list-words {a list line without its unit fails} -body {
    set list [derived words.txt "vih_mismatch_fs_rlow vih max 1\n"]
    lindex [refusal [case vih_pass] $list] 0
} -result 2

test worstpoint-list-twice {a list that names a row twice fails} -body {
    set list [derived twice.txt "vih_mismatch_fs_rlow vih max 1 mV\nvih_mismatch_fs_rlow vih max 2 mV\n"]
    lindex [refusal [case vih_pass] $list] 0
} -result 2

test worstpoint-make-missing {make worstpoint fails when the values file is missing} -body {
    set missing [file join $built nothing.csv]
    set status [catch {exec make --no-print-directory -C $project_root worstpoint \
        RECEIVER_VALUES=$missing 2>@1} output]
    list $status [string match "*values file $missing does not exist*" $output]
} -result {1 1}

test worstpoint-no-argument {a run without a file fails} -body {
    lindex [run_check {}] 0
} -result 2

finish
