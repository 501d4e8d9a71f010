# Thick-oxide inverter

proc olitrip::inverter_defaults {} {
    return {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5
            wn 1.0 ln 0.5 nfn 1 wp 2.0 lp 0.5 nfp 1 rings {}}
}

# Check the parameters and split them into the two devices
proc olitrip::inverter_check {params} {
    set p [merge_params inverter [inverter_defaults] $params]
    set n [stage_device inverter p nmos wn ln nfn]
    set pmos [stage_device inverter p pmos wp lp nfp]
    dict set p rings [need_set inverter rings [dict get $p rings] {nmos pmos}]
    dict set p n $n
    dict set p p $pmos
    return $p
}

# Draw the inverter in a new cell and return its netlist
#
# The NMOS sits at the origin with its tap below. The PMOS is turned upside
# down above it, so both gate straps face each other across a channel that
# holds the input, and the PMOS is shifted so that both first drains share one
# x for the metal2 output. A ringed inverter moves the PMOS up to make room for
# its rings, and takes the input across them on metal2 as well.
proc olitrip::inverter {name params} {
    set cells [list $name ${name}_n ${name}_p ${name}_nring ${name}_pring]
    need_drawable inverter $name [lrange $cells 1 end]
    set p [inverter_check $params]
    if {[catch {inverter_draw $name $p} message options]} {
        stage_discard $cells
        return -options $options $message
    }
    return [inverter_netlist $name $params]
}

proc olitrip::inverter_draw {name p} {
    variable port_index
    set rings [dict get $p rings]
    new_cell $name
    mos ${name}_n [dict get $p n]
    mos ${name}_p [dict get $p p]
    set wn [dict get $p wn]
    set wp [dict get $p wp]
    set child_n [stage_terminals ${name}_n]
    set child_p [stage_terminals ${name}_p]

    # Find the PMOS origin
    #
    # The poly bar of a mos cell reaches past its gate strap by licon.8a less
    # ct.4, so the bars keep poly.2 when the straps are that much further apart.
    set bar [expr {[rule poly_over_licon_end] - [rule m1_over_mcon]}]
    set by_poly [expr {[at $child_n G 3] + [at $child_p G 3] + 2 * $bar + [rule poly_spacing]}]
    set by_well [expr {$wn + $wp + [rule nwell_over_pdiff_mv] + [rule ndiff_to_nwell_mv]}]
    set y0 [ongrid [expr {max($by_poly, $by_well)}]]
    set x0 [expr {[at $child_n D 0] - [at $child_p D 0]}]
    set pad [expr {[rule via1_pad] / 2.0}]
    set m2_end [expr {$pad + [rule m2_over_via1_end]}]
    set drain [at $child_n D 0]

    # Stack the rows round the rings
    #
    # Each gate lands on metal2 m2.2 clear of the output column, so it lands
    # left of its gate when a short gate puts them closer than that.
    if {[llength $rings] > 0} {
        set clear [expr {2 * $pad + [rule m2_spacing]}]
        set gate_x [expr {min([at $child_n G 0], $drain - $clear)}]
        set gate_x_p [expr {min($x0 + [at $child_p G 0], $drain - $clear)}]
        set gate_n [stage_centre $child_n G]
        set gate_p [expr {-[stage_centre $child_p G]}]
        set lower [stage_union [dict get $child_n bbox] [stage_pad $gate_x $gate_n]]
        set upper [stage_union [stage_moved [dict get $child_p bbox] $x0 0 1] \
                       [stage_pad $gate_x_p $gate_p]]
        set rows [stage_ring_rows $lower $upper $rings 0 $y0]
        set y0 [dict get $rows y0]
    }

    # Place the devices and tie their bodies
    set tn [stage_place $name ${name}_n 0 0]
    set tp [stage_place $name ${name}_p $x0 $y0 1]
    stage_tie $tn
    stage_tie $tp

    # Join the gates across the channel
    if {[llength $rings] == 0} {
        set half [expr {[rule licon_size] / 2.0 + [rule m1_over_mcon]}]
        set gate_left [expr {min([at $tn G 0], [at $tp G 0]) - $half}]
        set gate_right [expr {max([at $tn G 0], [at $tp G 0]) + $half}]
        rect metal1 $gate_left [at $tn G 1] $gate_right [at $tp G 3]
        set channel [ongrid [expr {([at $tn G 3] + [at $tp G 1]) / 2.0}]]
        set gate_x [at $tn G 0]
        set input_layer metal1
        set input_low [at $tn G 3]
        set input_high [at $tp G 1]
    } else {
        set channel [dict get $rows middle]
        set low [stage_landing $tn $gate_x]
        set high [stage_landing $tp $gate_x_p]
        rect metal2 [expr {$gate_x - $pad}] [expr {$low - $m2_end}] \
            [expr {$gate_x + $pad}] [expr {$channel + $pad}]
        rect metal2 [expr {min($gate_x, $gate_x_p) - $pad}] [expr {$channel - $pad}] \
            [expr {max($gate_x, $gate_x_p) + $pad}] [expr {$channel + $pad}]
        rect metal2 [expr {$gate_x_p - $pad}] [expr {$channel - $pad}] \
            [expr {$gate_x_p + $pad}] [expr {$high + $m2_end}]
        set input_layer metal2
        set input_low [expr {$channel - $pad}]
        set input_high [expr {$channel + $pad}]
    }

    # Run the output up the shared drain column
    rect metal2 [expr {$drain - $pad}] [at $tn D 1] [expr {$drain + $pad}] [at $tp D 3]

    # Ring the devices and strap their taps to the rings
    if {[llength $rings] > 0} {
        stage_rings $name $rings $rows
        if {"nmos" in $rings} {
            stage_strap $tn [expr {[lindex [dict get $rows nbox] 1] - [stage_ring_width pplus]}]
        }
        if {"pmos" in $rings} {
            stage_strap $tp [expr {[lindex [dict get $rows pbox] 3] + [stage_ring_width nwell]}]
        }
    } else {
        stage_rings $name {} {}
    }

    # Label the ports
    set port_index 0
    port A $input_layer $gate_x $input_low $gate_x $input_high
    port Y metal2 $drain [expr {$channel - $pad}] $drain [expr {$channel + $pad}]
    port VDD metal1 [at $tp S 0] [at $tp B 1] [at $tp S 0] [at $tp B 3]
    port VSS metal1 [at $tn S 0] [at $tn B 1] [at $tn S 0] [at $tn B 3]
    magic::select top cell
}

# Write the subcircuit of an inverter, its two devices and its rings
proc olitrip::inverter_netlist {name params} {
    set p [inverter_check $params]
    set text [mos_netlist ${name}_n [dict get $p n]]
    append text [mos_netlist ${name}_p [dict get $p p]]
    lassign [stage_ring_netlist $name [dict get $p rings] X 3] ring_text ring_lines
    append text $ring_text
    append text [subckt $name {A Y VDD VSS} [concat [list \
        "X1 Y A VSS VSS ${name}_n" \
        "X2 Y A VDD VDD ${name}_p"] $ring_lines]]
    return $text
}
