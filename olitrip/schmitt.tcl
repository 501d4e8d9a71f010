# Thick-oxide Schmitt trigger

proc olitrip::schmitt_defaults {} {
    return {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5
            wn 1.0 ln 0.5 nfn 1 wp 2.0 lp 0.5 nfp 1
            wn_fb 1.0 ln_fb 0.5 nfn_fb 1 wp_fb 1.0 lp_fb 0.5 nfp_fb 1 rings {}}
}

# Check the parameters and split them into the four device cells
proc olitrip::schmitt_check {params} {
    set p [merge_params schmitt [schmitt_defaults] $params]
    set devices {}
    foreach {key kind w l nf} {
        n_in nmos wn ln nfn
        p_in pmos wp lp nfp
        n_fb nmos wn_fb ln_fb nfn_fb
        p_fb pmos wp_fb lp_fb nfp_fb
    } {
        dict set devices $key [stage_device schmitt p $kind $w $l $nf]
    }
    dict set p rings [need_set schmitt rings [dict get $p rings] {nmos pmos}]
    return [dict merge $p $devices]
}

# Draw the Schmitt trigger in a new cell and return its netlist
#
# Three NMOS cells stand in a row with their taps on VSS below, and three PMOS
# cells are turned upside down above them with their taps on VDD on top. Slot
# by slot the NMOS are the lower input device, the upper input device and the
# feedback device, and the PMOS the other way round, so that each feedback
# drain leaves at an outer edge of the cell and the gates of the output net
# meet the input net only at slot 2. The output crosses the channel between
# the rows on metal2. In a ringed trigger both nets cross the rings on metal2,
# so the output runs along the channel on metal1 instead, under the input.
proc olitrip::schmitt {name params} {
    set cells [list $name ${name}_nin ${name}_nfb ${name}_pin ${name}_pfb \
                   ${name}_nring ${name}_pring]
    need_drawable schmitt $name [lrange $cells 1 end]
    set p [schmitt_check $params]
    if {[catch {schmitt_draw $name $p} message options]} {
        stage_discard $cells
        return -options $options $message
    }
    return [schmitt_netlist $name $params]
}

proc olitrip::schmitt_draw {name p} {
    variable port_index
    set rings [dict get $p rings]
    set ring_n [expr {"nmos" in $rings}]
    set ring_p [expr {"pmos" in $rings}]
    new_cell $name
    foreach part {nin nfb pin pfb} key {n_in n_fb p_in p_fb} {
        mos ${name}_$part [dict get $p $key]
    }
    set lower [list ${name}_nin ${name}_nin ${name}_nfb]
    set upper [list ${name}_pfb ${name}_pin ${name}_pin]
    set lower_params [list [dict get $p n_in] [dict get $p n_in] [dict get $p n_fb]]
    set upper_params [list [dict get $p p_fb] [dict get $p p_in] [dict get $p p_in]]

    # Size the slots
    #
    # The gap between slots holds one via1 with its metal2 extension and m2.2
    # on each side, clear of a drain strap that reaches past its diffusion.
    set pad [expr {[rule via1_pad] / 2.0}]
    set reach [expr {$pad + [rule m2_over_via1_end] - [rule diff_over_licon] \
                         - [rule licon_size] / 2.0}]
    set gap [ongrid [expr {2 * ($reach + [rule m2_spacing] + [rule m2_over_via1_end] + $pad)}]]
    set m2_end [expr {$pad + [rule m2_over_via1_end]}]
    set m1_end [expr {$pad + [rule m1_over_via1_end]}]
    set steps {}
    foreach n_params $lower_params p_params $upper_params {
        lappend steps [expr {max([stage_length $n_params], [stage_length $p_params]) + $gap}]
    }

    # Widen the gaps of a ringed row for its bars
    #
    # A ring round a whole row would leave the outer devices more than 5 um
    # from its far side, so a bar of tap joins the ring's sides between every
    # two slots. Each bar keeps ring_to_device clear of the cells and the
    # landings beside it, and a p+ bar keeps the NMOS diffusions far enough
    # apart that their tip implants stay apart. The input lands in slot 2
    # m2.2 clear of both output columns, so it sits left of its gates when a
    # short gate puts them closer than that. In a ringed PMOS row the input
    # passes under the output column on metal1 and crosses the bar on metal2.
    if {[llength $rings] > 0} {
        foreach part {nin nfb pin pfb} {
            set own($part) [stage_terminals ${name}_$part]
        }
        set clear [expr {2 * $pad + [rule m2_spacing]}]
        set gate_x [expr {min([at $own(nin) G 0], [at $own(pin) G 0], \
            [at $own(nin) D 0] - $clear, [at $own(pin) D 0] - $clear)}]
        set cross_x [expr {[at $own(pin) D 0] + $pad + [rule m2_spacing] + $m2_end}]
        set source_x [at $own(nin) S 0]
        set landings(n) [list [list [at $own(nin) G 0] G] [list $gate_x G $source_x S] \
                             [list [at $own(nfb) G 0] G $source_x S]]
        set landings(p) [list [list [at $own(pfb) G 0] G $source_x S] \
                             [list $gate_x G $cross_x G $source_x S] [list [at $own(pin) G 0] G]]
        set parts(n) {nin nin nfb}
        set parts(p) {pfb pin pin}
        set spans {}
        foreach row {n p} kind {pplus nwell} ringed [list $ring_n $ring_p] {
            set extents {}
            foreach part $parts($row) xs $landings($row) {
                lassign [dict get $own($part) bbox] left - right
                foreach {x port} $xs {
                    set left [expr {min($left, $x - $m1_end)}]
                    set right [expr {max($right, $x + $m1_end)}]
                }
                lappend extents [list $left $right]
            }
            dict set spans $row $extents
            if {!$ringed} continue
            set bar [expr {2 * [rule ring_to_device] + [stage_ring_width $kind]}]
            foreach index {0 1} {
                set right [lindex $extents $index 1]
                set left [lindex $extents [expr {$index + 1}] 0]
                set step [expr {max([lindex $steps $index], $right + $bar - $left)}]
                if {$row eq "n"} {
                    set right [lindex [dict get $own([lindex $parts(n) $index]) bbox] 2]
                    set left [lindex [dict get $own([lindex $parts(n) [expr {$index + 1}]]) bbox] 0]
                    set step [expr {max($step, $right + [rule ndiff_to_ndiff_bar] - $left)}]
                }
                lset steps $index $step
            }
        }
    }
    set lefts {}
    set x 0.0
    foreach step $steps {
        lappend lefts $x
        set x [expr {$x + $step}]
    }
    set right_edge [expr {$x - $gap}]

    # Find the PMOS row origin
    #
    # The channel between the gate straps takes a via1 pad with its metal1
    # extensions and m1.2 to the straps on both sides.
    set gate_top 0.0
    set wn_max 0.0
    foreach cell $lower n_params $lower_params {
        set gate_top [expr {max($gate_top, [at [stage_terminals $cell] G 3])}]
        set wn_max [expr {max($wn_max, [dict get $n_params w])}]
    }
    set gate_reach 0.0
    set wp_max 0.0
    foreach cell $upper p_params $upper_params {
        set gate_reach [expr {max($gate_reach, [at [stage_terminals $cell] G 3])}]
        set wp_max [expr {max($wp_max, [dict get $p_params w])}]
    }
    set channel [expr {[rule via1_pad] + 2 * [rule m1_over_via1_end] + 2 * [rule m1_spacing]}]
    set by_metal [expr {$gate_top + $channel + $gate_reach}]
    set by_well [expr {$wn_max + $wp_max + [rule nwell_over_pdiff_mv] + [rule ndiff_to_nwell_mv]}]
    set y0 [ongrid [expr {max($by_metal, $by_well)}]]
    set middle [ongrid [expr {$gate_top + $channel / 2.0}]]
    set gap_half [expr {$gap / 2.0}]
    set vss_x [expr {[lindex $lefts 0] - $gap_half}]
    set vdd_x [expr {$right_edge + $gap_half}]

    # Stack the rows round the rings
    #
    # Each group holds its cells and landings and its rail landing, and the
    # output runs on metal1 between the groups.
    if {[llength $rings] > 0} {
        set gate_x [expr {[lindex $lefts 1] + $gate_x}]
        set cross_x [expr {[lindex $lefts 1] + $cross_x}]
        set n_boxes {}
        set p_boxes {}
        foreach n_part $parts(n) p_part $parts(p) left $lefts {
            lappend n_boxes [stage_moved [dict get $own($n_part) bbox] $left 0]
            lappend p_boxes [stage_moved [dict get $own($p_part) bbox] $left 0 1]
        }
        foreach part $parts(n) left $lefts xs $landings(n) {
            foreach {x port} $xs {
                lappend n_boxes [stage_pad [expr {$left + $x}] [stage_centre $own($part) $port]]
            }
        }
        foreach part $parts(p) left $lefts xs $landings(p) {
            foreach {x port} $xs {
                lappend p_boxes [stage_pad [expr {$left + $x}] [expr {-[stage_centre $own($part) $port]}]]
            }
        }
        lappend n_boxes [stage_pad $vss_x [stage_centre $own(nin) B]]
        lappend p_boxes [stage_pad $vdd_x [expr {-[stage_centre $own(pin) B]}]]
        set rows [stage_ring_rows [stage_union {*}$n_boxes] [stage_union {*}$p_boxes] \
                      $rings [rule via1_pad] $y0]
        set y0 [dict get $rows y0]
        set middle [dict get $rows middle]
    }

    # Place the devices
    set n1 [stage_place $name [lindex $lower 0] [lindex $lefts 0] 0]
    set n2 [stage_place $name [lindex $lower 1] [lindex $lefts 1] 0]
    set n3 [stage_place $name [lindex $lower 2] [lindex $lefts 2] 0]
    set p3 [stage_place $name [lindex $upper 0] [lindex $lefts 0] $y0 1]
    set p2 [stage_place $name [lindex $upper 1] [lindex $lefts 1] $y0 1]
    set p1 [stage_place $name [lindex $upper 2] [lindex $lefts 2] $y0 1]

    # Cover the PMOS row with one n-well
    set well_left [at $p3 bbox 0]
    set well_right [at $p1 bbox 2]
    foreach terminals [list $p3 $p2 $p1] {
        set well_left [expr {min($well_left, [at $terminals bbox 0])}]
        set well_right [expr {max($well_right, [at $terminals bbox 2])}]
    }
    set well_bottom [expr {$y0 - $wp_max - [rule nwell_over_pdiff_mv]}]
    rect nwell $well_left $well_bottom $well_right [at $p1 bbox 3]

    # Tie the rail-side sources to their taps
    stage_tie $n1
    stage_tie $p1

    # Join the taps into the supply rails
    rect metal1 [expr {$vss_x - $m1_end}] [at $n1 B 1] [at $n3 B 0] [at $n1 B 3]
    rect metal1 [at $p3 B 0] [at $p1 B 1] [expr {$vdd_x + $m1_end}] [at $p1 B 3]

    # Take the feedback drains out to the rails on metal2
    set vss_y [expr {([at $n1 B 1] + [at $n1 B 3]) / 2.0}]
    set vdd_y [expr {([at $p1 B 1] + [at $p1 B 3]) / 2.0}]
    rect metal2 [expr {$vss_x - $m2_end}] [at $p3 D 1] [expr {[at $p3 D 0] + $pad}] [at $p3 D 3]
    rect metal2 [expr {$vss_x - $pad}] [expr {$vss_y - $m2_end}] [expr {$vss_x + $pad}] [at $p3 D 3]
    via1 $vss_x $vss_y
    rect metal1 [expr {$vss_x - $m1_end}] [expr {$vss_y - $pad}] \
        [expr {$vss_x + $m1_end}] [expr {$vss_y + $pad}]
    rect metal2 [expr {[at $n3 D 0] - $pad}] [at $n3 D 1] [expr {$vdd_x + $m2_end}] [at $n3 D 3]
    rect metal2 [expr {$vdd_x - $pad}] [at $n3 D 1] [expr {$vdd_x + $pad}] [expr {$vdd_y + $m2_end}]
    via1 $vdd_x $vdd_y
    rect metal1 [expr {$vdd_x - $m1_end}] [expr {$vdd_y - $pad}] \
        [expr {$vdd_x + $m1_end}] [expr {$vdd_y + $pad}]

    # Join the NMOS stack node
    #
    # Across the bars of a ringed row the node runs on metal2 beside the
    # source straps, and the first drain drops to it.
    set stack_y [expr {([at $n1 D 1] + [at $n1 D 3]) / 2.0}]
    if {$ring_n} {
        set source_y [stage_centre $n2 S]
        set drop [at $n1 D 0]
        rect metal2 [expr {$drop - $pad}] [expr {$source_y - $pad}] [expr {$drop + $pad}] $stack_y
        rect metal2 [expr {$drop - $pad}] [expr {$source_y - $pad}] \
            [expr {[at $n3 S 0] + $m2_end}] [expr {$source_y + $pad}]
        foreach terminals [list $n2 $n3] {
            set x [at $terminals S 0]
            rect metal1 {*}[stage_pad $x $source_y]
            via1 $x $source_y
        }
    } else {
        set gap_12 [expr {[lindex $lefts 1] - $gap_half}]
        rect metal2 [expr {[at $n1 D 0] - $pad}] [at $n1 D 1] [expr {$gap_12 + $m2_end}] [at $n1 D 3]
        via1 $gap_12 $stack_y
        rect metal1 [expr {$gap_12 - $pad}] [at $n2 S 1] [expr {$gap_12 + $pad}] [expr {$stack_y + $m1_end}]
        rect metal1 [expr {$gap_12 - $pad}] [at $n2 S 1] [at $n3 S 0] [at $n2 S 3]
    }

    # Join the PMOS stack node
    set stack_y [expr {([at $p1 D 1] + [at $p1 D 3]) / 2.0}]
    if {$ring_p} {
        set source_y [stage_centre $p2 S]
        set drop [at $p1 D 0]
        rect metal2 [expr {$drop - $pad}] $stack_y [expr {$drop + $pad}] [expr {$source_y + $pad}]
        rect metal2 [expr {[at $p3 S 0] - $m2_end}] [expr {$source_y - $pad}] \
            [expr {$drop + $pad}] [expr {$source_y + $pad}]
        foreach terminals [list $p3 $p2] {
            set x [at $terminals S 0]
            rect metal1 {*}[stage_pad $x $source_y]
            via1 $x $source_y
        }
    } else {
        set gap_23 [expr {[lindex $lefts 2] - $gap_half}]
        rect metal2 [expr {$gap_23 - $m2_end}] [at $p1 D 1] [expr {[at $p1 D 0] + $pad}] [at $p1 D 3]
        via1 $gap_23 $stack_y
        rect metal1 [expr {$gap_23 - $pad}] [expr {$stack_y - $m1_end}] [expr {$gap_23 + $pad}] [at $p2 S 3]
        rect metal1 [at $p3 S 0] [at $p2 S 1] [expr {$gap_23 + $pad}] [at $p2 S 3]
    }

    # Join the input gates
    set half [expr {[rule licon_size] / 2.0 + [rule m1_over_mcon]}]
    if {$ring_n} {
        set gate_y [stage_landing $n1 [at $n1 G 0]]
        rect metal2 [expr {[at $n1 G 0] - $m2_end}] [expr {$gate_y - $pad}] \
            [expr {$gate_x + $pad}] [expr {$gate_y + $pad}]
    } else {
        rect metal1 [at $n1 G 0] [at $n1 G 1] [at $n2 G 0] [at $n1 G 3]
    }
    if {$ring_p} {
        set gate_y [stage_centre $p2 G]
        rect metal1 [at $p2 G 0] [at $p2 G 1] [expr {$cross_x + $m1_end}] [at $p2 G 3]
        rect metal1 {*}[stage_pad $cross_x $gate_y]
        via1 $cross_x $gate_y
        stage_landing $p1 [at $p1 G 0]
        rect metal2 [expr {$cross_x - $m2_end}] [expr {$gate_y - $pad}] \
            [expr {[at $p1 G 0] + $m2_end}] [expr {$gate_y + $pad}]
    } else {
        rect metal1 [at $p2 G 0] [at $p2 G 1] [at $p1 G 0] [at $p2 G 3]
    }
    if {[llength $rings] == 0} {
        set input_left [expr {min([at $n2 G 0], [at $p2 G 0]) - $half}]
        set input_right [expr {max([at $n2 G 0], [at $p2 G 0]) + $half}]
        rect metal1 $input_left [at $n2 G 1] $input_right [at $p2 G 3]
        set gate_x [at $n2 G 0]
        set input_layer metal1
        set input_low [at $n2 G 3]
        set input_high [at $p2 G 1]
    } else {
        set low [stage_landing $n2 $gate_x]
        set high [stage_landing $p2 $gate_x]
        rect metal2 [expr {$gate_x - $pad}] [expr {$low - $m2_end}] \
            [expr {$gate_x + $pad}] [expr {$high + $m2_end}]
        set input_layer metal2
        set input_low [expr {$middle - $pad}]
        set input_high [expr {$middle + $pad}]
    }

    # Run the output across the channel to the feedback gates
    set left_via [at $p3 G 0]
    set right_via [at $n3 G 0]
    set output [at $n2 D 0]
    set output_p [at $p2 D 0]
    if {[llength $rings] == 0} {
        via1 $left_via $middle
        via1 $right_via $middle
        rect metal1 [expr {$left_via - $pad}] [expr {$middle - $m1_end}] \
            [expr {$left_via + $pad}] [at $p3 G 3]
        rect metal1 [expr {$right_via - $pad}] [at $n3 G 1] \
            [expr {$right_via + $pad}] [expr {$middle + $m1_end}]
        rect metal2 [expr {$left_via - $m2_end}] [expr {$middle - $pad}] \
            [expr {$right_via + $m2_end}] [expr {$middle + $pad}]
    } else {
        set left_gate [stage_landing $p3 $left_via]
        set right_gate [stage_landing $n3 $right_via]
        foreach x [list $left_via $right_via $output] {
            via1 $x $middle
        }
        rect metal1 [expr {$left_via - $m1_end}] [expr {$middle - $pad}] \
            [expr {$right_via + $m1_end}] [expr {$middle + $pad}]
        rect metal2 [expr {$left_via - $pad}] [expr {$middle - $m2_end}] \
            [expr {$left_via + $pad}] [expr {$left_gate + $m2_end}]
        rect metal2 [expr {$right_via - $pad}] [expr {$right_gate - $m2_end}] \
            [expr {$right_via + $pad}] [expr {$middle + $m2_end}]
        rect metal2 [expr {min($output, $output_p) - $pad}] [expr {$middle - $pad}] \
            [expr {max($output, $output_p) + $pad}] [expr {$middle + $pad}]
        rect metal2 [expr {$output - $pad}] [expr {$middle - $m2_end}] \
            [expr {$output + $pad}] [expr {$middle + $m2_end}]
    }
    rect metal2 [expr {$output - $pad}] [at $n2 D 1] [expr {$output + $pad}] $middle
    rect metal2 [expr {$output_p - $pad}] $middle [expr {$output_p + $pad}] [at $p2 D 3]

    # Ring the devices and strap their taps to the rings
    if {[llength $rings] > 0} {
        stage_rings $name $rings $rows
        foreach row {n p} kind {pplus nwell} ringed [list $ring_n $ring_p] \
                box [list [dict get $rows nbox] [dict get $rows pbox]] {
            if {!$ringed} continue
            foreach index {0 1} left [lrange $lefts 0 1] {
                set x [expr {$left + [lindex [dict get $spans $row] $index 1] + [rule ring_to_device]}]
                stage_bar $kind $box $x
            }
        }
        if {$ring_n} {
            set edge [expr {[lindex [dict get $rows nbox] 1] - [stage_ring_width pplus]}]
            foreach terminals [list $n1 $n2 $n3] {
                stage_strap $terminals $edge
            }
        }
        if {$ring_p} {
            set edge [expr {[lindex [dict get $rows pbox] 3] + [stage_ring_width nwell]}]
            foreach terminals [list $p3 $p2 $p1] {
                stage_strap $terminals $edge
            }
        }
    } else {
        stage_rings $name {} {}
    }

    # Label the ports
    set port_index 0
    port A $input_layer $gate_x $input_low $gate_x $input_high
    port Y metal2 $output [expr {$middle - $pad}] $output [expr {$middle + $pad}]
    port VDD metal1 [at $p1 S 0] [at $p1 B 1] [at $p1 S 0] [at $p1 B 3]
    port VSS metal1 [at $n1 S 0] [at $n1 B 1] [at $n1 S 0] [at $n1 B 3]
    magic::select top cell
}

# Write the subcircuit of a Schmitt trigger, its device cells and its rings
#
# MN1 and MN2 form the NMOS input stack from VSS to Y with mid_n between them,
# and MN3 pulls mid_n towards VDD while Y is high. The PMOS side mirrors it
# with mid_p, and MP3 pulls mid_p towards VSS while Y is low.
proc olitrip::schmitt_netlist {name params} {
    set p [schmitt_check $params]
    set text ""
    foreach part {nin nfb pin pfb} key {n_in n_fb p_in p_fb} {
        append text [mos_netlist ${name}_$part [dict get $p $key]]
    }
    lassign [stage_ring_netlist $name [dict get $p rings] XR 1] ring_text ring_lines
    append text $ring_text
    append text [subckt $name {A Y VDD VSS} [concat [list \
        "XMN1 mid_n A VSS VSS ${name}_nin" \
        "XMN2 Y A mid_n VSS ${name}_nin" \
        "XMN3 VDD Y mid_n VSS ${name}_nfb" \
        "XMP1 mid_p A VDD VDD ${name}_pin" \
        "XMP2 Y A mid_p VDD ${name}_pin" \
        "XMP3 VSS Y mid_p VDD ${name}_pfb"] $ring_lines]]
    return $text
}
