# Thick-oxide Schmitt trigger

proc olitrip::schmitt_defaults {} {
    return {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5
            wn 1.0 ln 0.5 nfn 1 wp 2.0 lp 0.5 nfp 1
            wn_fb 1.0 ln_fb 0.5 nfn_fb 1 wp_fb 1.0 lp_fb 0.5 nfp_fb 1}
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
# the rows on metal2.
proc olitrip::schmitt {name params} {
    set cells [list $name ${name}_nin ${name}_nfb ${name}_pin ${name}_pfb]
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
    set lefts {}
    set x 0.0
    foreach n_params $lower_params p_params $upper_params {
        lappend lefts $x
        set width [expr {max([stage_length $n_params], [stage_length $p_params])}]
        set x [expr {$x + $width + $gap}]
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
    set gap_half [expr {$gap / 2.0}]
    set vss_x [expr {[lindex $lefts 0] - $gap_half}]
    set vdd_x [expr {$right_edge + $gap_half}]
    set m2_end [expr {$pad + [rule m2_over_via1_end]}]
    set m1_end [expr {$pad + [rule m1_over_via1_end]}]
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
    set gap_12 [expr {[lindex $lefts 1] - $gap_half}]
    set stack_y [expr {([at $n1 D 1] + [at $n1 D 3]) / 2.0}]
    rect metal2 [expr {[at $n1 D 0] - $pad}] [at $n1 D 1] [expr {$gap_12 + $m2_end}] [at $n1 D 3]
    via1 $gap_12 $stack_y
    rect metal1 [expr {$gap_12 - $pad}] [at $n2 S 1] [expr {$gap_12 + $pad}] [expr {$stack_y + $m1_end}]
    rect metal1 [expr {$gap_12 - $pad}] [at $n2 S 1] [at $n3 S 0] [at $n2 S 3]

    # Join the PMOS stack node
    set gap_23 [expr {[lindex $lefts 2] - $gap_half}]
    set stack_y [expr {([at $p1 D 1] + [at $p1 D 3]) / 2.0}]
    rect metal2 [expr {$gap_23 - $m2_end}] [at $p1 D 1] [expr {[at $p1 D 0] + $pad}] [at $p1 D 3]
    via1 $gap_23 $stack_y
    rect metal1 [expr {$gap_23 - $pad}] [expr {$stack_y - $m1_end}] [expr {$gap_23 + $pad}] [at $p2 S 3]
    rect metal1 [at $p3 S 0] [at $p2 S 1] [expr {$gap_23 + $pad}] [at $p2 S 3]

    # Join the input gates
    set half [expr {[rule licon_size] / 2.0 + [rule m1_over_mcon]}]
    rect metal1 [at $n1 G 0] [at $n1 G 1] [at $n2 G 0] [at $n1 G 3]
    rect metal1 [at $p2 G 0] [at $p2 G 1] [at $p1 G 0] [at $p2 G 3]
    set input_left [expr {min([at $n2 G 0], [at $p2 G 0]) - $half}]
    set input_right [expr {max([at $n2 G 0], [at $p2 G 0]) + $half}]
    rect metal1 $input_left [at $n2 G 1] $input_right [at $p2 G 3]

    # Run the output across the channel to the feedback gates
    set left_via [at $p3 G 0]
    set right_via [at $n3 G 0]
    via1 $left_via $middle
    via1 $right_via $middle
    rect metal1 [expr {$left_via - $pad}] [expr {$middle - $m1_end}] \
        [expr {$left_via + $pad}] [at $p3 G 3]
    rect metal1 [expr {$right_via - $pad}] [at $n3 G 1] \
        [expr {$right_via + $pad}] [expr {$middle + $m1_end}]
    rect metal2 [expr {$left_via - $m2_end}] [expr {$middle - $pad}] \
        [expr {$right_via + $m2_end}] [expr {$middle + $pad}]
    set output [at $n2 D 0]
    rect metal2 [expr {$output - $pad}] [at $n2 D 1] [expr {$output + $pad}] $middle
    set output_p [at $p2 D 0]
    rect metal2 [expr {$output_p - $pad}] $middle [expr {$output_p + $pad}] [at $p2 D 3]

    # Label the ports
    set port_index 0
    port A metal1 [at $n2 G 0] [at $n2 G 3] [at $n2 G 0] [at $p2 G 1]
    port Y metal2 $output [expr {$middle - $pad}] $output [expr {$middle + $pad}]
    port VDD metal1 [at $p1 S 0] [at $p1 B 1] [at $p1 S 0] [at $p1 B 3]
    port VSS metal1 [at $n1 S 0] [at $n1 B 1] [at $n1 S 0] [at $n1 B 3]
    magic::select top cell
}

# Write the subcircuit of a Schmitt trigger and its device cells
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
    append text [subckt $name {A Y VDD VSS} [list \
        "XMN1 mid_n A VSS VSS ${name}_nin" \
        "XMN2 Y A mid_n VSS ${name}_nin" \
        "XMN3 VDD Y mid_n VSS ${name}_nfb" \
        "XMP1 mid_p A VDD VDD ${name}_pin" \
        "XMP2 Y A mid_p VDD ${name}_pin" \
        "XMP3 VSS Y mid_p VDD ${name}_pfb"]]
    return $text
}
