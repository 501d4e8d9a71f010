# Thick-oxide inverter

proc olitrip::inverter_defaults {} {
    return {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5
            wn 1.0 ln 0.5 nfn 1 wp 2.0 lp 0.5 nfp 1}
}

# Check the parameters and split them into the two devices
proc olitrip::inverter_check {params} {
    set p [merge_params inverter [inverter_defaults] $params]
    set n [stage_device inverter p nmos wn ln nfn]
    set pmos [stage_device inverter p pmos wp lp nfp]
    dict set p n $n
    dict set p p $pmos
    return $p
}

# Draw the inverter in a new cell and return its netlist
#
# The NMOS sits at the origin with its tap below. The PMOS is turned upside
# down above it, so both gate straps face each other across a channel that
# holds the input, and the PMOS is shifted so that both first drains share one
# x for the metal2 output.
proc olitrip::inverter {name params} {
    set cells [list $name ${name}_n ${name}_p]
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

    # Place the devices and tie their bodies
    set tn [stage_place $name ${name}_n 0 0]
    set tp [stage_place $name ${name}_p $x0 $y0 1]
    stage_tie $tn
    stage_tie $tp

    # Join the gates across the channel
    set half [expr {[rule licon_size] / 2.0 + [rule m1_over_mcon]}]
    set gate_left [expr {min([at $tn G 0], [at $tp G 0]) - $half}]
    set gate_right [expr {max([at $tn G 0], [at $tp G 0]) + $half}]
    rect metal1 $gate_left [at $tn G 1] $gate_right [at $tp G 3]

    # Run the output up the shared drain column
    set pad [expr {[rule via1_pad] / 2.0}]
    set drain [at $tn D 0]
    rect metal2 [expr {$drain - $pad}] [at $tn D 1] [expr {$drain + $pad}] [at $tp D 3]

    # Label the ports
    set channel [ongrid [expr {([at $tn G 3] + [at $tp G 1]) / 2.0}]]
    set port_index 0
    port A metal1 [at $tn G 0] [at $tn G 3] [at $tn G 0] [at $tp G 1]
    port Y metal2 $drain [expr {$channel - $pad}] $drain [expr {$channel + $pad}]
    port VDD metal1 [at $tp S 0] [at $tp B 1] [at $tp S 0] [at $tp B 3]
    port VSS metal1 [at $tn S 0] [at $tn B 1] [at $tn S 0] [at $tn B 3]
    magic::select top cell
}

# Write the subcircuit of an inverter and its two devices
proc olitrip::inverter_netlist {name params} {
    set p [inverter_check $params]
    set text [mos_netlist ${name}_n [dict get $p n]]
    append text [mos_netlist ${name}_p [dict get $p p]]
    append text [subckt $name {A Y VDD VSS} [list \
        "X1 Y A VSS VSS ${name}_n" \
        "X2 Y A VDD VDD ${name}_p"]]
    return $text
}
