# Segmented poly-resistor array

namespace eval olitrip {
    variable resarray_devices [dict create]
    foreach {family layer} {res_high_po xhrpoly res_xhigh_po uhrpoly} {
        foreach width [rule hrpoly_widths] {
            set suffix [string map {. p} [format %.2f $width]]
            dict set resarray_devices ${family}_$suffix [list layer $layer w $width]
        }
    }
}

proc olitrip::resarray_defaults {} {
    return {device res_xhigh_po_0p35 unit 2.0 segments {4 4} taps {A 0 B end}
            bypass {} dummy_units {}}
}

# Refuse a value that Tcl cannot read as a list
proc olitrip::resarray_list {key value} {
    if {[catch {llength $value}]} {
        error "resarray: parameter $key = '$value' is not a list"
    }
    return $value
}

# Check the parameters and resolve tap nodes to numbers
#
# Segment i runs from node i to node i + 1, so an array of N segments has
# nodes 0 to N. Bypass indices count segments from 0.
proc olitrip::resarray_check {params} {
    variable resarray_devices
    set p [merge_params resarray [resarray_defaults] $params]
    need_choice resarray device [dict get $p device] [dict keys $resarray_devices]

    # Find the shortest unit. The kit allows l = 0.5 um, but that draws a
    # 0.34 um body, which Magic's poly.1a width rule flags.
    set shortest [expr {max([rule hrpoly_length_min], \
                            [rule hrpoly_body_min] + [rule hrpoly_length_delta])}]
    dict set p unit [need_length resarray unit [dict get $p unit] $shortest \
        [rule hrpoly_unit_max] [dict get $p device]]

    # Check the segment lengths
    set most [rule hrpoly_units_max]
    set segments [resarray_list segments [dict get $p segments]]
    need_count resarray "segments (count)" [llength $segments] 1 \
        [rule hrpoly_segments_max]
    set read {}
    set index 0
    foreach units $segments {
        lappend read [need_count resarray "segments (segment $index)" $units 1 $most]
        incr index
    }
    dict set p segments $read
    set last [llength $segments]

    # Check the dummies
    if {[dict get $p dummy_units] ne ""} {
        dict set p dummy_units [need_count resarray dummy_units \
            [dict get $p dummy_units] 1 $most]
    }

    # Check the bypass straps
    set bypass {}
    foreach index [resarray_list bypass [dict get $p bypass]] {
        lappend bypass [need_count resarray bypass $index 0 [expr {$last - 1}]]
    }
    if {[llength [lsort -unique $bypass]] != [llength $bypass]} {
        error "resarray: parameter bypass = '$bypass' names a segment twice"
    }
    dict set p bypass $bypass

    # Check the taps and resolve end
    set taps [resarray_list taps [dict get $p taps]]
    if {[llength $taps] % 2 != 0} {
        error "resarray: parameter taps = '$taps' must be name and node pairs"
    }
    if {[llength $taps] < 4} {
        error "resarray: parameter taps = '$taps' must name at least two ports"
    }
    set resolved {}
    set seen {}
    foreach {name node} $taps {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "resarray: parameter taps names port '$name', which must be\
                a letter followed by letters, digits or underscores"
        }
        if {[string equal -nocase $name VSS]} {
            error "resarray: parameter taps may not name VSS, the substrate and dummy port"
        }
        if {[string tolower $name] in $seen} {
            error "resarray: parameter taps names port $name twice"
        }
        lappend seen [string tolower $name]
        if {$node eq "end"} {
            set node $last
        }
        lappend resolved $name [need_count resarray "taps (node of $name)" $node 0 $last]
    }
    dict set p taps $resolved

    # Refuse two taps that a bypass strap joins
    set nets [resarray_nets $p]
    set owners {}
    foreach {name node} $resolved {
        set net [lindex $nets $node]
        if {[dict exists $owners $net]} {
            error "resarray: parameter taps puts [dict get $owners $net] and $name\
                on one net, because of the bypass straps or a shared node"
        }
        dict set owners $net $name
    }
    return $p
}

# Name the net of every node, after the bypass straps
proc olitrip::resarray_nets {p} {
    set count [llength [dict get $p segments]]
    for {set node 0} {$node <= $count} {incr node} {
        lappend group $node
    }

    # Merge the two ends of each bypassed segment, lowest node first
    foreach index [lsort -integer [dict get $p bypass]] {
        set low [lindex $group $index]
        set high [lindex $group [expr {$index + 1}]]
        for {set node 0} {$node <= $count} {incr node} {
            if {[lindex $group $node] == $high} {
                lset group $node $low
            }
        }
    }

    # Give tapped groups the tap name
    set names {}
    foreach {name node} [dict get $p taps] {
        if {$node eq "end"} {set node $count}
        dict set names [lindex $group $node] $name
    }
    set nets {}
    foreach root $group {
        if {[dict exists $names $root]} {
            lappend nets [dict get $names $root]
        } else {
            lappend nets n$root
        }
    }
    return $nets
}

# Model length of each column, dummies included, in um
proc olitrip::resarray_lengths {p} {
    set unit [dict get $p unit]
    set segments [dict get $p segments]
    set dummy [dict get $p dummy_units]
    set left [expr {$dummy eq "" ? [lindex $segments 0] : $dummy}]
    set right [expr {$dummy eq "" ? [lindex $segments end] : $dummy}]
    set lengths {}
    foreach units [concat $left $left $segments $right $right] {
        lappend lengths [expr {round($units * $unit / [rule grid]) * [rule grid]}]
    }
    return $lengths
}

# Draw the array in a new cell and return its subcircuit
#
# The segments stand upright side by side, with their bottom heads on one line,
# two dummies at each end, and a p+ substrate tap below. Every top head runs up
# to one line as well. Each head carries a metal1 pad and a via1 beside its
# body. The series chain zigzags, so its links alternate between the top and
# bottom heads. Every link, bypass strap and tap port is on metal2. The
# dummies reach the tap on metal1.
proc olitrip::resarray {name params} {
    variable resarray_devices
    need_drawable resarray $name
    set p [resarray_check $params]
    set device [dict get $resarray_devices [dict get $p device]]
    set layer [dict get $device layer]
    set w [dict get $device w]
    set lengths [resarray_lengths $p]
    set count [llength [dict get $p segments]]
    set columns [llength $lengths]

    set head [rule hrpoly_end_contact]
    set pitch [expr {$w + [rule hrpoly_spacing]}]
    set right [expr {$columns * $pitch - [rule hrpoly_spacing]}]
    set inset [rule li_over_licon_end]
    set mcon_half [expr {[rule licon_size] / 2.0}]
    set pad_half [expr {[rule via1_pad] / 2.0}]
    set m1_half [expr {max($mcon_half + [rule m1_over_mcon], $pad_half)}]
    set m1_end [rule m1_over_mcon_end]
    set m2_half [expr {$pad_half + [rule m2_over_via1_end]}]

    new_cell $name

    # Run every top head up to the top of the tallest column. Magic has no
    # layer for RPM or URPM and grows them from the resistor bodies and their
    # heads alone, so columns of unequal height leave steps in the implant,
    # and a step can come out narrower than the 1.27 um of rpm.1a and
    # urpm.1a. Equal columns give one rectangle. A longer head holds more
    # contact slots, while the body alone still sets the model length.
    set tallest [expr {[tcl::mathfunc::max {*}$lengths] - [rule hrpoly_length_delta]}]
    set top [expr {2 * $head + $tallest}]

    # Draw each column with its heads and pads
    set centres {}
    set bottom_pads {}
    set top_pads {}
    set top_edges {}
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $pitch}]
        set x [expr {$x0 + $w / 2.0}]
        set body [expr {[lindex $lengths $column] - [rule hrpoly_length_delta]}]
        set body_top [expr {$head + $body}]
        rect xpc $x0 0 [expr {$x0 + $w}] $head
        rect $layer $x0 $head [expr {$x0 + $w}] $body_top
        rect xpc $x0 $body_top [expr {$x0 + $w}] $top

        foreach y0 [list 0 $body_top] {
            set y1 [expr {$y0 + $head}]
            rect mcon [expr {$x - $mcon_half}] [expr {$y0 + $inset}] \
                [expr {$x + $mcon_half}] [expr {$y1 - $inset}]
            rect metal1 [expr {$x - $m1_half}] [expr {$y0 + $inset - $m1_end}] \
                [expr {$x + $m1_half}] [expr {$y1 - $inset + $m1_end}]
        }
        lappend centres $x
        lappend bottom_pads [expr {$head / 2.0}]
        lappend top_pads [expr {$body_top + $head / 2.0}]
        lappend top_edges [expr {$body_top + $head - $inset + $m1_end}]
    }

    # Draw the substrate tap below the bottom heads
    set tap_top [expr {-[rule hrpoly_to_diff]}]
    set tap_bottom [expr {$tap_top - [rule licon_size] - 2 * [rule diff_over_licon]}]
    set tap_y [expr {($tap_top + $tap_bottom) / 2.0}]
    set tap_in [rule tap_over_licon]
    rect mvpsd 0 $tap_bottom $right $tap_top
    rect mvpsc $tap_in [expr {$tap_y - $mcon_half}] \
        [expr {$right - $tap_in}] [expr {$tap_y + $mcon_half}]
    contact_row $tap_y $tap_in [expr {$right - $tap_in}]

    # Tie the dummies to the tap on metal1
    set dummies [list 0 1 [expr {$columns - 2}] [expr {$columns - 1}]]
    foreach column $dummies {
        set x [lindex $centres $column]
        rect metal1 [expr {$x - $m1_half}] $tap_y \
            [expr {$x + $m1_half}] [lindex $top_edges $column]
    }

    # Put a via1 and metal2 landing on every segment head
    for {set column 2} {$column < $columns - 2} {incr column} {
        set x [lindex $centres $column]
        foreach y [list [lindex $bottom_pads $column] [lindex $top_pads $column]] {
            via1 $x $y
            rect metal2 [expr {$x - $pad_half}] [expr {$y - $m2_half}] \
                [expr {$x + $pad_half}] [expr {$y + $m2_half}]
        }
    }

    # Link the segments on metal2, alternating top and bottom
    for {set index 0} {$index < $count - 1} {incr index} {
        set left [expr {$index + 2}]
        set xl [lindex $centres $left]
        set xr [lindex $centres [expr {$left + 1}]]
        if {$index % 2 == 1} {
            set y [lindex $bottom_pads $left]
            rect metal2 [expr {$xl - $m2_half}] [expr {$y - $pad_half}] \
                [expr {$xr + $m2_half}] [expr {$y + $pad_half}]
            continue
        }

        # Run across at the lower top head, then up over the taller segment
        set yl [lindex $top_pads $left]
        set yr [lindex $top_pads [expr {$left + 1}]]
        set y [expr {min($yl, $yr)}]
        rect metal2 [expr {$xl - $m2_half}] [expr {$y - $pad_half}] \
            [expr {$xr + $m2_half}] [expr {$y + $pad_half}]
        set riser [expr {$yl > $yr ? $xl : $xr}]
        rect metal2 [expr {$riser - $pad_half}] [expr {$y - $pad_half}] \
            [expr {$riser + $pad_half}] [expr {max($yl, $yr) + $m2_half}]
    }

    # Strap the bypassed segments on metal2
    foreach index [dict get $p bypass] {
        set column [expr {$index + 2}]
        set x [lindex $centres $column]
        rect metal2 [expr {$x - $pad_half}] [expr {[lindex $bottom_pads $column] - $m2_half}] \
            [expr {$x + $pad_half}] [expr {[lindex $top_pads $column] + $m2_half}]
    }

    # Label the taps on metal2 and VSS on the tap
    foreach {port node} [dict get $p taps] {
        lassign [resarray_node_place $node $count] index end
        set column [expr {$index + 2}]
        set x [lindex $centres $column]
        set y [lindex [expr {$end eq "top" ? $top_pads : $bottom_pads}] $column]
        port $port metal2 [expr {$x - $pad_half}] [expr {$y + $pad_half}] \
            [expr {$x + $pad_half}] [expr {$y + $m2_half}]
    }
    set vss_x [expr {$tap_in - $m1_end / 2.0}]
    port VSS metal1 $vss_x $tap_y $vss_x $tap_y

    return [resarray_netlist $name $p]
}

# Find the segment and end that carry a node
proc olitrip::resarray_node_place {node count} {
    if {$node < $count} {
        return [list $node [expr {$node % 2 == 0 ? "bottom" : "top"}]]
    }
    set index [expr {$count - 1}]
    return [list $index [expr {$index % 2 == 0 ? "top" : "bottom"}]]
}

# Write the subcircuit of an array from its parameters
proc olitrip::resarray_netlist {name params} {
    set p [resarray_check $params]
    set model sky130_fd_pr__[dict get $p device]
    set nets [resarray_nets $p]
    set lengths [resarray_lengths $p]
    set lines {}
    set index 0
    foreach length [lrange $lengths 2 end-2] {
        lappend lines "XR[expr {$index + 1}] [lindex $nets $index]\
            [lindex $nets [expr {$index + 1}]] VSS $model L=[spice_um $length]"
        incr index
    }
    set number 0
    foreach length [concat [lrange $lengths 0 1] [lrange $lengths end-1 end]] {
        lappend lines "XD[incr number] VSS VSS VSS $model L=[spice_um $length]"
    }
    set ports {}
    foreach {port node} [dict get $p taps] {
        lappend ports $port
    }
    lappend ports VSS
    return [subckt $name $ports $lines]
}
