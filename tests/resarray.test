# Resistor array generator tests

source [file join [file dirname [info script]] setup.tcl]
set generator resarray

test resarray-default-draws {the default array draws} -body {
    attempt {}
} -result ok

# Unit length
test resarray-unit-below-minimum {unit just below 0.51 um fails and names unit} -body {
    attempt {unit 0.505}
} -match glob -result {resarray: parameter unit = 0.505 um is below*0.51*}

test resarray-unit-at-minimum {unit at 0.51 um with one-unit segments draws clean} -body {
    list [attempt {unit 0.51 segments {1 1}}] [drc_count]
} -result {ok 0}

test resarray-unit-off-grid {a unit off the 5 nm grid fails} -body {
    attempt {unit 2.002}
} -match glob -result {resarray: parameter unit = 2.002 um is off the 5 nm grid}

test resarray-unit-garbled {a unit that is not a number fails} -body {
    attempt {unit 2u}
} -match glob -result {resarray: parameter unit = '2u' is not a plain decimal number}

# Segment lengths and count
test resarray-segment-zero {a segment of zero units fails and names segments} -body {
    attempt {segments {4 0}}
} -match glob -result {resarray: parameter segments (segment 1) = 0 is below the minimum of 1}

test resarray-segment-one {a segment of one unit draws} -body {
    attempt {segments {1 4}}
} -result ok

test resarray-segment-fraction {a fractional segment fails} -body {
    attempt {segments {4 2.5}}
} -match glob -result {resarray: parameter segments (segment 1) = '2.5' is not a whole number in decimal digits}

test resarray-segment-garbled {a segment list that is not a list fails} -body {
    attempt [list segments "\{4 4"]
} -match glob -result "resarray: parameter segments = '\\{4 4' is not a list"

test resarray-no-segments {an empty segment list fails} -body {
    attempt {segments {}}
} -match glob -result {resarray: parameter segments (count) = 0 is below the minimum of 1}

test resarray-one-segment {a single segment draws} -body {
    attempt {segments {4} taps {A 0 B 1}}
} -result ok

test resarray-segments-above-maximum {65 segments fail} -body {
    attempt [list unit 1 segments [lrepeat 65 1]]
} -match glob -result {resarray: parameter segments (count) = 65 is above the maximum of 64}

test resarray-segments-at-maximum {64 segments draw} -body {
    attempt [list unit 1 segments [lrepeat 64 1]]
} -result ok

# Dummies
test resarray-dummy-zero {dummies of zero units fail and name dummy_units} -body {
    attempt {dummy_units 0}
} -match glob -result {resarray: parameter dummy_units = 0 is below the minimum of 1}

test resarray-dummy-one {dummies of one unit draw} -body {
    attempt {dummy_units 1}
} -result ok

# Bypass straps
test resarray-bypass-past-end {a bypass of a segment that does not exist fails} -body {
    attempt {segments {4 4 4} bypass {3}}
} -match glob -result {resarray: parameter bypass = 3 is above the maximum of 2}

test resarray-bypass-last {a bypass of the last segment draws} -body {
    attempt {segments {4 4 4} bypass {2}}
} -result ok

test resarray-bypass-negative {a negative bypass index fails} -body {
    attempt {segments {4 4 4} bypass {-1}}
} -match glob -result {resarray: parameter bypass = '-1' is not a whole number in decimal digits}

test resarray-bypass-first {a bypass of segment 0 draws} -body {
    attempt {segments {4 4 4} bypass {0} taps {A 1 B end}}
} -result ok

test resarray-bypass-twice {a segment bypassed twice fails} -body {
    attempt {segments {4 4 4} bypass {1 1}}
} -match glob -result {resarray: parameter bypass = '1 1' names a segment twice}

test resarray-bypass-garbled {a bypass index that is not a number fails} -body {
    attempt {segments {4 4 4} bypass {one}}
} -match glob -result {resarray: parameter bypass = 'one' is not a whole number in decimal digits}

# Taps
test resarray-tap-past-end {a tap on a node that does not exist fails} -body {
    attempt {segments {4 4} taps {A 0 B 3}}
} -match glob -result {resarray: parameter taps (node of B) = 3 is above the maximum of 2}

test resarray-tap-at-end {a tap on the last node draws} -body {
    attempt {segments {4 4} taps {A 0 B 2}}
} -result ok

test resarray-tap-negative {a negative tap node fails} -body {
    attempt {segments {4 4} taps {A -1 B 2}}
} -match glob -result {resarray: parameter taps (node of A) = '-1' is not a whole number in decimal digits}

test resarray-tap-garbled {a tap node that is not a number fails} -body {
    attempt {segments {4 4} taps {A 0 B two}}
} -match glob -result {resarray: parameter taps (node of B) = 'two' is not a whole number in decimal digits}

test resarray-tap-vss {a tap named VSS fails} -body {
    attempt {taps {A 0 VSS end}}
} -match glob -result {resarray: parameter taps may not name VSS*}

test resarray-tap-vss-lower {a tap named vss fails, since SPICE ignores case} -body {
    attempt {taps {A 0 vss end}}
} -match glob -result {resarray: parameter taps may not name VSS*}

test resarray-tap-name-twice {a tap name used twice fails} -body {
    attempt {segments {4 4} taps {A 0 a 2}}
} -match glob -result {resarray: parameter taps names port a twice}

test resarray-tap-bad-name {a tap name that is no SPICE name fails} -body {
    attempt {taps {1A 0 B end}}
} -match glob -result {resarray: parameter taps names port '1A'*}

test resarray-tap-one {a single tap fails} -body {
    attempt {taps {A 0}}
} -match glob -result {resarray: parameter taps = 'A 0' must name at least two ports}

test resarray-tap-odd {a tap without a node fails} -body {
    attempt {taps {A 0 B}}
} -match glob -result {resarray: parameter taps = 'A 0 B' must be name and node pairs}

test resarray-taps-bypassed-together {two taps joined by a bypass strap fail} -body {
    attempt {segments {4 4} taps {A 0 B 1} bypass {0}}
} -match glob -result {resarray: parameter taps puts A and B on one net*}

test resarray-taps-one-node {two taps on one node fail} -body {
    attempt {segments {4 4} taps {A 2 B end}}
} -match glob -result {resarray: parameter taps puts A and B on one net*}

# Other keys and values
test resarray-unknown-key {an unknown key fails and names it} -body {
    attempt {length 2}
} -match glob -result {resarray: unknown parameter 'length'*}

test resarray-unknown-device {a device the kit lacks fails} -body {
    attempt {device nokit}
} -match glob -result {resarray: parameter device = 'nokit' is not one of*}

test resarray-every-device {every listed device draws} -body {
    set failures {}
    foreach device [dict keys $olitrip::resarray_devices] {
        set result [attempt [list device $device segments {2 2}]]
        if {$result ne "ok"} {lappend failures "$device: $result"}
    }
    list [dict size $olitrip::resarray_devices] $failures
} -result {10 {}}

test resarray-odd-pairs {an odd parameter list fails} -body {
    attempt {unit}
} -match glob -result {resarray: parameters must be key and value pairs}

test resarray-bad-name {a cell name that SPICE would mangle fails} -body {
    catch {olitrip::resarray 2cell {}} message
    set message
} -match glob -result {resarray: cell name '2cell'*}

test resarray-bad-draws-nothing {a bad parameter leaves no cell behind} -body {
    catch {olitrip::resarray test_nothing {unit 0.1}}
    expr {"test_nothing" in [cellname list allcells]}
} -result 0

# Netlist and ports
test resarray-netlist {segments, bypass, dummies and ports appear in the netlist} -body {
    set netlist [olitrip::resarray_netlist test_net \
        {device res_high_po_0p69 unit 1.5 segments {4 2 2} taps {A 0 B end} bypass {1}}]
    set model sky130_fd_pr__res_high_po_0p69
    list [regexp {\.subckt test_net A B VSS\n} $netlist] \
        [regexp "XR1 A n1 VSS $model L=6\n" $netlist] \
        [regexp "XR2 n1 n1 VSS $model L=3\n" $netlist] \
        [regexp "XR3 n1 B VSS $model L=3\n" $netlist] \
        [regexp -all "XD\\d VSS VSS VSS $model L=" $netlist] \
        [regexp -all "XD\\d VSS VSS VSS $model L=6\n" $netlist]
} -result {1 1 1 1 4 2}

test resarray-netlist-dummy-units {dummy_units sets all four dummies} -body {
    set netlist [olitrip::resarray_netlist test_net {unit 2 segments {4 1} dummy_units 3}]
    regexp -all {XD\d VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=6\n} $netlist
} -result 4

test resarray-ports-labelled {every port is labelled on metal in the cell} -body {
    olitrip::resarray test_ports {segments {4 4 4 4} taps {A 0 M 2 B end}}
    set found {}
    foreach name {A M B VSS} {
        magic::select top cell
        magic::box values 0 0 0 0
        if {[catch {magic::port $name index} index]} {
            lappend found $name:missing
        } else {
            lappend found $name:$index
        }
    }
    set found
} -result {A:1 M:2 B:3 VSS:4}

# Save a cell and give back its shapes by layer, without labels
proc saved_layers {name folder} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    magic::save $name
    cd $here
    set channel [open [file join $folder $name.mag]]
    set layers {}
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer ni {checkpoint labels properties end} && [string match "rect *" $line]} {
            dict lappend layers $layer [lrange $line 1 end]
        }
    }
    close $channel
    dict for {layer rects} $layers {
        dict set layers $layer [lsort $rects]
    }
    return $layers
}

# Split two layer dicts into the layers that differ
proc changed_layers {first second} {
    set changed {}
    foreach layer [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        set a [expr {[dict exists $first $layer] ? [dict get $first $layer] : {}}]
        set b [expr {[dict exists $second $layer] ? [dict get $second $layer] : {}}]
        if {$a ne $b} {lappend changed $layer}
    }
    return $changed
}

test resarray-trim-metal2-only {a new bypass and tap pattern changes metal2 alone} -body {
    set folder [file join $::run_folder resarray_trim]
    file delete -force $folder
    olitrip::resarray trim_a {segments {8 2 2 2 2} unit 1 taps {A 0 B end}}
    set first [saved_layers trim_a $folder]
    olitrip::resarray trim_b {segments {8 2 2 2 2} unit 1 taps {A 0 B end} bypass {0 3}}
    set second [saved_layers trim_b $folder]
    changed_layers $first $second
} -result metal2

test resarray-trim-length-seen {a new segment length changes more than metal2} -body {
    set folder [file join $::run_folder resarray_trim]
    olitrip::resarray trim_c {segments {8 2 2 2 2} unit 1 taps {A 0 B end}}
    set first [saved_layers trim_c $folder]
    olitrip::resarray trim_d {segments {8 2 3 2 2} unit 1 taps {A 0 B end}}
    set second [saved_layers trim_d $folder]
    expr {[llength [changed_layers $first $second]] > 1}
} -result 1

# Compare ngspice on the generated netlist with the kit model's equations
#
# The constants come from sky130_fd_pr__res_xhigh_po in
# combined/continuous/models_resistors.spice and its sheet resistance in
# parameters_res_nom.spice. At 25 C, the model's tnom, and with 50 mV across
# the chain, the temperature, voltage and substrate terms are 1.
proc hand_xhigh_ohms {w l} {
    set sheet 2000.0
    set head_ohm_um 188.2
    set weff [expr {$w - 0.056}]
    set crowding [expr {0.0672 * max(0.69 - $w, 0)}]
    set head [expr {$head_ohm_um / ($weff - $crowding + 1.41)}]
    set body [expr {$sheet * ($l - 0.0592) / ($weff - $crowding)}]
    return [expr {$body + 2 * $head}]
}

# Give back the hand resistance between two nodes of an res_xhigh_po array
proc hand_between {params first last} {
    set device [dict get $params device]
    if {![regexp {^res_xhigh_po_(\d)p(\d+)$} $device -> whole fraction]} {
        error "no hand formula for $device"
    }
    set width $whole.$fraction
    set bypass [expr {[dict exists $params bypass] ? [dict get $params bypass] : {}}]
    set ohms 0.0
    for {set index $first} {$index < $last} {incr index} {
        if {$index ni $bypass} {
            set length [expr {[lindex [dict get $params segments] $index] * [dict get $params unit]}]
            set ohms [expr {$ohms + [hand_xhigh_ohms $width $length]}]
        }
    }
    return $ohms
}

test resarray-hand-resistance {ngspice on the netlist agrees with the hand value within 1%} -body {
    set params {device res_xhigh_po_0p35 unit 2 segments {4 4 4 4 4 4 4 4}
                taps {A 0 B end} bypass {2 5}}
    set hand [hand_between $params 0 8]

    set deck "* resarray hand comparison\n[kit_models tt 25]"
    append deck [olitrip::resarray_netlist test_hand $params]
    append deck "Xdut a 0 0 test_hand\nVdrive a 0 0.05\n"
    append deck ".control\nop\nlet ohms = v(a) / -i(Vdrive)\necho \"ohms = \$&ohms\"\n.endc\n.end\n"
    set output [run_ngspice resarray_hand $deck]
    if {![regexp {ohms = ([0-9.eE+-]+)} $output -> simulated]} {
        error "no resistance in the ngspice output: $output"
    }
    puts "resarray-hand-resistance: ngspice $simulated ohm, hand [format %.1f $hand] ohm"
    expr {abs($simulated / $hand - 1) < 0.01}
} -result 1

# Bench measurement
#
# The bench prints the resistance of every pair of taps at tt, which must
# match the hand value of the segments between them within 0.1%.
test resarray-bench-hand {the bench resistance of every res_xhigh_po pair agrees with the hand value} -body {
    set output [run_bench resarray resarray_bench_hand "resarray bench at tt" \
        "[kit_models tt 25].param vdd=3.7\n[bench_cells resarray]"]
    set found [figures $output]
    set sets [signed_off resarray]
    set result {}
    foreach {cell pair first last} {
        olitrip_res_xhigh_eight xhigh_eight_am 0 4
        olitrip_res_xhigh_eight xhigh_eight_mb 4 8
        olitrip_res_xhigh_eight xhigh_eight_ab 0 8
        olitrip_res_coarse_fine coarse_fine_ac 0 1
        olitrip_res_coarse_fine coarse_fine_cb 1 5
        olitrip_res_coarse_fine coarse_fine_ab 0 5
        olitrip_res_xhigh_notch xhigh_notch_ab 0 3
    } {
        set hand [expr {[hand_between [dict get $sets $cell] $first $last] / 1000}]
        set printed [dict get $found ${pair}_kohm]
        puts [format "resarray-bench-hand: %s %.3f kohm printed, %.3f kohm from the hand formula" $pair $printed $hand]
        lappend result $pair [expr {abs($printed / $hand - 1) < 0.001}]
    }
    set result
} -result {xhigh_eight_am 1 xhigh_eight_mb 1 xhigh_eight_ab 1 coarse_fine_ac 1 coarse_fine_cb 1 coarse_fine_ab 1 xhigh_notch_ab 1}

test resarray-bench-right {every tap pair of every signed-off array reads one at tt} -body {
    figures_ending [bench_figures resarray [bench_cells resarray]] _ratio 3
} -result {coarse_fine_ab_ratio 1.000 coarse_fine_ac_ratio 1.000 coarse_fine_cb_ratio 1.000 high_0p69_ab_ratio 1.000 high_notch_t1b_ratio 1.000 high_notch_t1x_1_ratio 1.000 high_notch_x_1b_ratio 1.000 xhigh_eight_ab_ratio 1.000 xhigh_eight_am_ratio 1.000 xhigh_eight_mb_ratio 1.000 xhigh_notch_ab_ratio 1.000}

# Give back the node of a tap in a parameter set
proc tap_node {params name} {
    set node [dict get [dict get $params taps] $name]
    if {$node eq "end"} {
        set node [llength [dict get $params segments]]
    }
    return $node
}

# Wrong arrays, each drawn by the generator with one strap or tap moved
#
# Each pair ratio must read the hand resistance of the wrong array between
# the two taps over that of the signed-off one, within 0.5%, and must stand
# more than 5% from one where the pair holds other segments. A to B keeps its
# segments in every case.
foreach {case cell change expected} {
    xhigh_eight_tap_moved    olitrip_res_xhigh_eight {taps {A 0 M 3 B end}}
        {xhigh_eight_am 1 1 xhigh_eight_mb 1 1 xhigh_eight_ab 1 0}
    xhigh_eight_bypass_moved olitrip_res_xhigh_eight {bypass {4 5}}
        {xhigh_eight_am 1 1 xhigh_eight_mb 1 1 xhigh_eight_ab 1 0}
    coarse_fine_tap_moved    olitrip_res_coarse_fine {taps {A 0 C 2 B end}}
        {coarse_fine_ac 1 1 coarse_fine_cb 1 1 coarse_fine_ab 1 0}
} {
    test resarray-bench-$case "each pair of $cell follows the wrong array of $case" -body {
        set right [dict get [signed_off resarray] $cell]
        set wrong [dict merge $right $change]
        set stand_in [file join $::run_folder $case.spice]
        olitrip::write_netlist $stand_in [olitrip::resarray_netlist $cell $wrong]
        set found [bench_figures resarray [bench_cells resarray $stand_in]]

        set prefix [string range $cell [string length olitrip_res_] end]
        lassign [dict keys [dict get $right taps]] first middle last
        set result {}
        foreach {one other} [list $first $middle $middle $last $first $last] {
            set pair ${prefix}_[string tolower $one$other]
            set expected [expr {[hand_between $wrong [tap_node $wrong $one] [tap_node $wrong $other]] \
                / [hand_between $right [tap_node $right $one] [tap_node $right $other]]}]
            set printed [dict get $found ${pair}_ratio]
            puts [format "resarray-bench-%s: %s ratio %.4f printed, %.4f from the hand formula" $case $pair $printed $expected]
            lappend result $pair [expr {abs($printed / $expected - 1) < 0.005}] \
                [expr {abs($printed - 1) > 0.05}]
        }
        set result
    } -result $expected
}

# Read the boxes of one layer from a CIF file that Magic wrote
#
# Each box comes back as x0 y0 x1 y1 in half CIF units, so that a box of odd
# size keeps whole edges. Only one flat cell is read. A polygon, a wire, a
# rotated box, a subcell or any other line that is not understood stops the
# reading, because the shape that it draws would go unchecked.
proc cif_boxes {path layer} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set boxes {}
    set cells 0
    set inside 0
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]

        # Skip comments, names, labels and the top-level call
        if {$line eq "" || $line eq "End" || [regexp {^\(.*\);$} $line]
            || [regexp {^(9|94) [^;]*;$} $line] || (!$inside && [regexp {^C \d+;$} $line])} {
            continue
        }

        # Open and close the cell
        if {[regexp {^DS \d+ \d+ \d+;$} $line]} {
            if {[incr cells] > 1} {
                error "$path line $number starts a second cell"
            }
            set inside 1
            continue
        }
        if {$line eq "DF;"} {
            set inside 0
            continue
        }

        # Follow the layer and keep its boxes
        if {$inside && [regexp {^L (\w+);$} $line -> current]} {
            continue
        }
        if {$inside && [regexp {^B (\d+) (\d+) (-?\d+) (-?\d+);$} $line -> length width x y]} {
            if {$current eq $layer} {
                lappend boxes [list [expr {2 * $x - $length}] [expr {2 * $y - $width}] \
                                   [expr {2 * $x + $length}] [expr {2 * $y + $width}]]
            }
            continue
        }
        error "$path line $number is not understood: '$line'"
    }
    if {[llength $boxes] == 0} {
        error "$path has no $layer box"
    }
    return $boxes
}

# Tell whether boxes cover exactly one rectangle, 1 or 0
#
# The box edges cut their bounding box into a grid, and the union is that box
# only when every grid cell lies inside some box.
proc single_rectangle {boxes} {
    if {[llength $boxes] == 0} {
        error "no boxes to merge"
    }
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "box '$box' has no area"
        }
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set covered 0
            foreach box $boxes {
                lassign $box x0 y0 x1 y1
                if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                return 0
            }
        }
    }
    return 1
}

# Name the implant layer of a resistor device
proc implant_layer {device} {
    if {[string match res_xhigh_po_* $device]} {
        return URPM
    } elseif {[string match res_high_po_* $device]} {
        return RPM
    }
    error "no implant layer for $device"
}

# Write the edit cell as CIF and tell whether its implant is one rectangle
proc implant_rectangle {cell layer} {
    set folder [file join $::run_folder implant]
    file mkdir $folder
    set base [file join $folder $cell]
    file delete -force $base.cif
    magic::select top cell
    magic::cif write $base
    set boxes [cif_boxes $base.cif $layer]
    set result [single_rectangle $boxes]
    puts "resarray implant: $cell has $layer in [llength $boxes] boxes, one rectangle $result"
    return $result
}

# Implant outline
#
# Magic grows RPM and URPM from the resistor bodies and their heads. The
# implant of every array must be one rectangle, so that no step of it can
# come under the 1.27 um width of rpm.1a and urpm.1a. The first three sets
# were flagged by the kit's KLayout deck before every head reached the top of
# the tallest column.
set implant_cases [file join $project_root tests cases resarray]

foreach {case params} {
    high_0p69_unit_2  {device res_high_po_0p69 unit 2 segments {1 4 2} taps {A 0 B end}}
    xhigh_0p69_unit_2 {device res_xhigh_po_0p69 unit 2 segments {1 4 2} taps {A 0 B end}}
    high_0p69_unit_1  {device res_high_po_0p69 unit 1 segments {1 5 3} taps {A 0 B end}}
    xhigh_0p35_spread {device res_xhigh_po_0p35 unit 0.51 segments {64 1 64 1 2 1}
                       taps {A 0 B end} dummy_units 1}
    high_5p73_descending {device res_high_po_5p73 unit 1 segments {9 7 5 3 1}
                          taps {A 0 B end}}
} {
    test resarray-implant-$case "the implant of the $case array is one rectangle" -body {
        olitrip::resarray test_implant $params
        implant_rectangle test_implant [implant_layer [dict get $params device]]
    } -result 1
}

test resarray-implant-signed-off {the implant of every signed-off array is one rectangle} -body {
    set result {}
    foreach {cell params} [signed_off resarray] {
        olitrip::resarray $cell $params
        lappend result $cell [implant_rectangle $cell [implant_layer [dict get $params device]]]
    }
    set result
} -result {olitrip_res_xhigh_eight 1 olitrip_res_high_0p69 1 olitrip_res_coarse_fine 1 olitrip_res_high_notch 1 olitrip_res_xhigh_notch 1}

test resarray-implant-every-device {the implant of every listed device is one rectangle} -body {
    set failures {}
    foreach device [dict keys $olitrip::resarray_devices] {
        olitrip::resarray test_implant [list device $device unit 2 segments {1 4 2}]
        if {[implant_rectangle test_implant [implant_layer $device]] != 1} {
            lappend failures $device
        }
    }
    set failures
} -result {}

# Implant measurement on planted shapes
test resarray-implant-notched {columns of unequal height give no rectangle} -body {
    source [file join $implant_cases notched.tcl]
    implant_rectangle notched_implant RPM
} -result 0

test resarray-implant-split {a rectangle written as abutting and overlapping boxes is one rectangle} -body {
    single_rectangle [cif_boxes [file join $implant_cases split.cif] RPM]
} -result 1

test resarray-implant-gap {two boxes 5 nm apart are no rectangle} -body {
    single_rectangle [cif_boxes [file join $implant_cases gap.cif] RPM]
} -result 0

test resarray-implant-step {a half 5 nm narrower than the other is no rectangle} -body {
    single_rectangle [cif_boxes [file join $implant_cases step.cif] RPM]
} -result 0

test resarray-implant-no-layer {a file without the layer fails} -body {
    cif_boxes [file join $implant_cases split.cif] URPM
} -returnCodes error -match glob -result {*split.cif has no URPM box}

test resarray-implant-garbled {a box with a missing number fails and names its line} -body {
    cif_boxes [file join $implant_cases garbled.cif] RPM
} -returnCodes error -match glob -result {*garbled.cif line 5 is not understood: 'B 4000 4000 2000;'}

test resarray-implant-polygon {a polygon fails, since it is not merged} -body {
    cif_boxes [file join $implant_cases polygon.cif] RPM
} -returnCodes error -match glob -result {*polygon.cif line 5 is not understood: 'P 0 0 4000 0 4000 8000 0 8000;'}

test resarray-implant-subcell {a second cell fails} -body {
    cif_boxes [file join $implant_cases subcell.cif] RPM
} -returnCodes error -match glob -result {*subcell.cif line 7 starts a second cell}

test resarray-implant-missing {a missing file fails} -body {
    cif_boxes [file join $implant_cases nosuch.cif] RPM
} -returnCodes error -match glob -result {cannot read *nosuch.cif}

test resarray-implant-empty-box {a box without area fails} -body {
    single_rectangle {{0 0 0 10}}
} -returnCodes error -result {box '0 0 0 10' has no area}

test resarray-implant-no-boxes {no boxes fail} -body {
    single_rectangle {}
} -returnCodes error -result {no boxes to merge}

finish
