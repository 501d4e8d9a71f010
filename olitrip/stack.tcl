# Series pair on one diffusion

proc olitrip::stack_defaults {} {
    return {device nfet_g5v0d10v5 w1 1.0 l1 {} w2 {} l2 {} nf 1 gates separate}
}

# Check the parameters and fill in the lengths and the second width
#
# Device 1 sits at the drain and device 2 at the source. An empty l1 takes the
# device minimum, and an empty w2 or l2 takes the value of device 1.
proc olitrip::stack_check {params} {
    variable mos_devices
    set p [merge_params stack [stack_defaults] $params]
    need_choice stack device [dict get $p device] {nfet_g5v0d10v5 pfet_g5v0d10v5}
    set device [dict get $mos_devices [dict get $p device]]
    if {[dict get $p l1] eq ""} {
        dict set p l1 [dict get $device lmin]
    }
    set device_name [dict get $p device]
    set widths [list [dict get $device wmin] [rule mos_width_max] $device_name]
    set lengths [list [dict get $device lmin] [rule mos_length_max] $device_name]
    dict set p w1 [need_length stack w1 [dict get $p w1] {*}$widths]
    dict set p l1 [need_length stack l1 [dict get $p l1] {*}$lengths]
    foreach {key first} {w2 w1 l2 l1} {
        if {[dict get $p $key] eq ""} {
            dict set p $key [dict get $p $first]
        }
    }
    dict set p w2 [need_length stack w2 [dict get $p w2] {*}$widths]
    dict set p l2 [need_length stack l2 [dict get $p l2] {*}$lengths]
    dict set p nf [need_count stack nf [dict get $p nf] 1 [rule mos_fingers_max]]
    need_choice stack gates [dict get $p gates] {separate tied}
    return $p
}

# Draw the pair in a new cell and return its subcircuit
#
# Each finger is a drain column, gate 1, a stretch of bare diffusion, gate 2
# and a source column. Fingers alternate in direction, so even columns are
# drains and odd columns are sources, and every finger keeps its own middle
# node. Drains are strapped on metal2 through the middle and sources on metal1
# below, with the body tap under the source strap, as in mos. Each gate carries
# its own poly contact above the diffusion. Tied gates share one strap.
# Separate gates have two, gate 1 on the lower one, and the poly of gate 2
# runs under it up to the upper one.
proc olitrip::stack {name params} {
    variable mos_devices
    need_drawable stack $name
    set p [stack_check $params]
    set d [dict get $mos_devices [dict get $p device]]
    set w1 [dict get $p w1]
    set w2 [dict get $p w2]
    set l1 [dict get $p l1]
    set l2 [dict get $p l2]
    set nf [dict get $p nf]
    set tied [expr {[dict get $p gates] eq "tied"}]
    set widest [expr {max($w1, $w2)}]

    set cs [rule licon_size]
    set half [expr {$cs / 2.0}]
    set enclose [rule diff_over_licon]
    set to_gate [rule licon_to_gate]
    set overhang [expr {max([rule diff_over_gate], [rule poly_spacing])}]

    # Widen the middle node when the widths differ, so the wider diffusion
    # stops poly.4 short of the narrower gate's poly
    set gap $overhang
    if {$w1 != $w2} {
        set gap [expr {$overhang + [rule poly_to_diff]}]
    }
    set pitch [expr {$cs + 2 * $to_gate + $l1 + $l2 + $gap}]
    set first [expr {$enclose + $half}]
    set right [expr {$first + $nf * $pitch + $half + $enclose}]
    set m1_half [expr {$half + [rule m1_over_mcon]}]
    set column_half [expr {max($m1_half, [rule via1_pad] / 2.0)}]

    new_cell $name

    # Draw each finger's diffusion and gates
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set left_x [expr {$first + $i * $pitch}]
        set right_x [expr {$left_x + $pitch}]
        if {$i % 2 == 0} {
            set order [list 1 $l1 $w1 2 $l2 $w2]
        } else {
            set order [list 2 $l2 $w2 1 $l1 $w1]
        }
        lassign $order gate_a length_a width_a gate_b length_b width_b
        set a_left [expr {$left_x + $half + $to_gate}]
        set a_right [expr {$a_left + $length_a}]
        set b_left [expr {$a_right + $gap}]
        set b_right [expr {$b_left + $length_b}]
        set reach_a [expr {$width_a > $width_b ? $overhang : $gap}]
        set reach_b [expr {$width_b > $width_a ? $overhang : $gap}]
        rect [dict get $d diff] [expr {$left_x - $half - $enclose}] 0 \
            [expr {$a_right + $reach_a}] $width_a
        rect [dict get $d diff] [expr {$b_left - $reach_b}] 0 \
            [expr {$right_x + $half + $enclose}] $width_b
        lappend gates [list $gate_a $a_left $a_right] [list $gate_b $b_left $b_right]
    }

    # Place the gate contacts on one or two levels
    set low_bottom [expr {$widest + [rule polycont_to_pdiff]}]
    set low_top [expr {$low_bottom + $cs}]
    set level_gap [expr {max([rule li_spacing], [rule mcon_spacing], \
                             [rule m1_spacing] + 2 * [rule m1_over_mcon])}]
    set high_bottom [expr {$low_top + $level_gap}]
    set high_top [expr {$high_bottom + $cs}]
    set heads {1 {} 2 {}}
    foreach gate $gates {
        lassign $gate which x0 x1
        set centre [ongrid [expr {($x0 + $x1) / 2.0}]]
        if {$tied || $which == 1} {
            set pc_bottom $low_bottom
        } else {
            set pc_bottom $high_bottom
        }
        set pc_top [expr {$pc_bottom + $cs}]
        rect poly $x0 [expr {-[rule poly_over_gate]}] $x1 \
            [expr {$pc_top + [rule poly_over_licon_end]}]
        rect pc [expr {$centre - $half}] $pc_bottom [expr {$centre + $half}] $pc_top
        rect mcon [expr {$centre - $half}] $pc_bottom [expr {$centre + $half}] $pc_top
        dict lappend heads [expr {$tied ? 1 : $which}] $centre
    }

    # Strap the gate contacts on li and metal1
    set straps {}
    foreach {level bottom} [list 1 $low_bottom 2 $high_bottom] {
        set centres [lsort -real [dict get $heads $level]]
        if {[llength $centres] == 0} continue
        set top [expr {$bottom + $cs}]
        set head_first [expr {[lindex $centres 0] - $half}]
        set head_last [expr {[lindex $centres end] + $half}]
        lassign [strap_row $head_first $head_last $bottom $top] m1_left m1_bottom m1_right m1_top
        lappend straps [list [lindex $centres 0] $m1_bottom $m1_top]
    }

    # Contact the drain and source columns
    set strap_top [expr {-[rule m1_spacing]}]
    set strap_bottom [expr {$strap_top - 2 * $m1_half}]
    set middle [ongrid [expr {$w1 / 2.0}]]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$first + $i * $pitch}]
        set width [expr {$i % 2 == 0 ? $w1 : $w2}]
        set contact_top [expr {$width - $enclose}]
        rect [dict get $d contact] [expr {$x - $half}] $enclose \
            [expr {$x + $half}] $contact_top
        contact_column $x $enclose $contact_top $column_half
        if {$i % 2 == 0} {
            via1 $x $middle
            lappend drains $x
        } else {
            rect metal1 [expr {$x - $column_half}] $strap_bottom \
                [expr {$x + $column_half}] 0
            lappend sources $x
        }
    }

    # Strap the sources on metal1 and the drains on metal2
    rect metal1 [expr {[lindex $sources 0] - $column_half}] $strap_bottom \
        [expr {[lindex $sources end] + $column_half}] $strap_top
    set pad [expr {[rule via1_pad] / 2.0}]
    set m2_end [expr {$pad + [rule m2_over_via1_end]}]
    rect metal2 [expr {[lindex $drains 0] - $m2_end}] [expr {$middle - $pad}] \
        [expr {[lindex $drains end] + $m2_end}] [expr {$middle + $pad}]

    # Draw the body tap below the source strap, clear of its metal1
    set tap_height [rule diff_width_mv]
    set tap_y [expr {$strap_bottom - [rule m1_spacing] - $m1_half}]
    set tap_top [expr {min($tap_y + $tap_height / 2.0, \
                           -[rule ndiff_to_ptap_mv], -[rule diff_spacing_mv])}]
    set tap_y [expr {$tap_top - $tap_height / 2.0}]
    set tap_bottom [expr {$tap_top - $tap_height}]
    rect [dict get $d tap] 0 $tap_bottom $right $tap_top
    set tap_in [rule tap_over_licon]
    rect [dict get $d tapcontact] $tap_in [expr {$tap_y - $half}] \
        [expr {$right - $tap_in}] [expr {$tap_y + $half}]
    contact_row $tap_y $tap_in [expr {$right - $tap_in}]

    # Put a p-device pair and its tap in one n-well
    if {[dict get $d kind] eq "p"} {
        set grow [expr {max([rule nwell_over_pdiff_mv], [rule nwell_over_ntap_mv])}]
        rect nwell [expr {-$grow}] [expr {$tap_bottom - $grow}] \
            [expr {$right + $grow}] [expr {$widest + $grow}]
    }

    # Label the ports
    port D metal2 [lindex $drains 0] [expr {$middle - $pad}] \
        [lindex $drains 0] [expr {$middle + $pad}]
    set names [expr {$tied ? {G} : {G1 G2}}]
    foreach gate_name $names strap $straps {
        lassign $strap x y0 y1
        port $gate_name metal1 $x $y0 $x $y1
    }
    port S metal1 [lindex $sources 0] $strap_bottom [lindex $sources 0] $strap_top
    port B metal1 $tap_in [expr {$tap_y - $m1_half}] \
        $tap_in [expr {$tap_y + $m1_half}]

    return [stack_netlist $name $p]
}

# Write the subcircuit of a pair from its parameters, one series pair a finger
proc olitrip::stack_netlist {name params} {
    set p [stack_check $params]
    set model sky130_fd_pr__[dict get $p device]
    set size1 "L=[spice_um [dict get $p l1]] W=[spice_um [dict get $p w1]]"
    set size2 "L=[spice_um [dict get $p l2]] W=[spice_um [dict get $p w2]]"
    if {[dict get $p gates] eq "tied"} {
        set ports {D G S B}
        lassign {G G} gate1 gate2
    } else {
        set ports {D G1 G2 S B}
        lassign {G1 G2} gate1 gate2
    }
    set lines {}
    for {set i 1} {$i <= [dict get $p nf]} {incr i} {
        lappend lines "XM[expr {2 * $i - 1}] D $gate1 N$i B $model $size1"
        lappend lines "XM[expr {2 * $i}] N$i $gate2 S B $model $size2"
    }
    return [subckt $name $ports $lines]
}
