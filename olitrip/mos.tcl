# Multi-finger MOS device

namespace eval olitrip {
    set thick [rule gate_length_mv]
    set core [rule poly_width]
    set wmin [rule mos_width_min]
    variable mos_devices [dict create \
        nfet_g5v0d10v5 [list kind n lmin $thick wmin $wmin gate mvnfet diff mvndiff \
                        contact mvndc tap mvpsd tapcontact mvpsc] \
        pfet_g5v0d10v5 [list kind p lmin $thick wmin $wmin gate mvpfet diff mvpdiff \
                        contact mvpdc tap mvnsd tapcontact mvnsc \
                        well_over_diff [rule nwell_over_pdiff_mv] \
                        well_over_tap [rule nwell_over_ntap_mv]] \
        nfet_01v8      [list kind n lmin $core wmin $wmin gate nfet diff ndiff \
                        contact ndc tap psd tapcontact psc] \
        pfet_01v8      [list kind p lmin $core wmin $wmin gate pfet diff pdiff \
                        contact pdc tap nsd tapcontact nsc \
                        well_over_diff [rule nwell_over_pdiff] \
                        well_over_tap [rule nwell_over_ntap]]]
    unset thick core wmin
}

proc olitrip::mos_defaults {} {
    return {device nfet_g5v0d10v5 w 1.0 l {} nf 1}
}

# Check the parameters and fill in the device minimum length
proc olitrip::mos_check {params} {
    variable mos_devices
    set p [merge_params mos [mos_defaults] $params]
    need_choice mos device [dict get $p device] [dict keys $mos_devices]
    set device [dict get $mos_devices [dict get $p device]]
    if {[dict get $p l] eq ""} {
        dict set p l [dict get $device lmin]
    }
    set device_name [dict get $p device]
    dict set p w [need_length mos w [dict get $p w] [dict get $device wmin] \
        [rule mos_width_max] $device_name]
    dict set p l [need_length mos l [dict get $p l] [dict get $device lmin] \
        [rule mos_length_max] $device_name]
    dict set p nf [need_count mos nf [dict get $p nf] 1 [rule mos_fingers_max]]
    return $p
}

# Draw the device in a new cell and return its subcircuit
#
# The gates run vertically over one diffusion strip. Even contact columns are
# sources, strapped on metal1 below the strip; odd columns are drains, strapped
# on metal2 through the middle. The gates are joined by a poly bar above the
# strip, and the body tap runs below the source strap.
proc olitrip::mos {name params} {
    variable mos_devices
    need_drawable mos $name
    set p [mos_check $params]
    set device [dict get $p device]
    set d [dict get $mos_devices $device]
    set w [dict get $p w]
    set l [dict get $p l]
    set nf [dict get $p nf]

    set cs [rule licon_size]
    set half [expr {$cs / 2.0}]
    set enclose [rule diff_over_licon]
    set pitch [expr {$l + $cs + 2 * [rule licon_to_gate]}]
    set first [expr {$enclose + $half}]
    set right [expr {$first + $nf * $pitch + $half + $enclose}]
    set column_half [rule mos_column_half]

    new_cell $name

    # Draw diffusion and gates
    rect [dict get $d diff] 0 0 $right $w
    set bar_bottom [expr {$w + [rule mos_bar_gap]}]
    set bar_top [expr {$bar_bottom + $cs + 2 * [rule poly_over_licon_end]}]
    set gate_centres {}
    for {set i 0} {$i < $nf} {incr i} {
        set gate_left [expr {$first + $half + [rule licon_to_gate] + $i * $pitch}]
        lappend gate_centres [ongrid [expr {$gate_left + $l / 2.0}]]
        rect poly $gate_left [expr {-[rule poly_over_gate]}] \
            [expr {$gate_left + $l}] $bar_top
    }

    # Join the gates with a poly bar and contact it
    set pc_bottom [expr {$bar_bottom + [rule poly_over_licon_end]}]
    set pc_top [expr {$pc_bottom + $cs}]
    set bar_margin [expr {$half + [rule poly_over_licon_end]}]
    set bar_left [expr {min($first + $half + [rule licon_to_gate], \
                            [lindex $gate_centres 0] - $bar_margin)}]
    set bar_right [expr {max($gate_left + $l, \
                             [lindex $gate_centres end] + $bar_margin)}]
    rect poly $bar_left $bar_bottom $bar_right $bar_top
    foreach centre $gate_centres {
        rect pc [expr {$centre - $half}] $pc_bottom [expr {$centre + $half}] $pc_top
        rect mcon [expr {$centre - $half}] $pc_bottom [expr {$centre + $half}] $pc_top
    }
    set gate_first [expr {[lindex $gate_centres 0] - $half}]
    set gate_last [expr {[lindex $gate_centres end] + $half}]
    lassign [strap_row $gate_first $gate_last $pc_bottom $pc_top] \
        gate_m1_left gate_m1_bottom gate_m1_right gate_m1_top

    # Contact the source and drain columns
    set contact_bottom $enclose
    set contact_top [expr {$w - $enclose}]
    set strap_top [expr {-[rule mos_strap_gap]}]
    set strap_bottom [expr {$strap_top - $cs - 2 * [rule m1_over_mcon]}]
    set middle [ongrid [expr {$w / 2.0}]]
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$first + $i * $pitch}]
        rect [dict get $d contact] [expr {$x - $half}] $contact_bottom \
            [expr {$x + $half}] $contact_top
        contact_column $x $contact_bottom $contact_top $column_half
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - $column_half}] $strap_bottom \
                [expr {$x + $column_half}] 0
        } else {
            via1 $x $middle
            lappend drains $x
        }
    }

    # Strap the sources on metal1 and the drains on metal2
    set source_last [expr {$first + ($nf - $nf % 2) * $pitch}]
    rect metal1 [expr {$first - $column_half}] $strap_bottom \
        [expr {$source_last + $column_half}] $strap_top
    set pad [expr {[rule via1_pad] / 2.0}]
    set m2_end [expr {$pad + [rule m2_over_via1_end]}]
    rect metal2 [expr {[lindex $drains 0] - $m2_end}] [expr {$middle - $pad}] \
        [expr {[lindex $drains end] + $m2_end}] [expr {$middle + $pad}]

    # Draw the body tap below the source strap
    set tap_top [expr {-[rule mos_tap_gap]}]
    set tap_bottom [expr {$tap_top - $cs - 2 * [rule diff_over_licon]}]
    rect [dict get $d tap] 0 $tap_bottom $right $tap_top
    set tap_in [rule tap_over_licon]
    set tap_y [expr {($tap_top + $tap_bottom) / 2.0}]
    rect [dict get $d tapcontact] $tap_in [expr {$tap_y - $half}] \
        [expr {$right - $tap_in}] [expr {$tap_y + $half}]
    contact_row $tap_y $tap_in [expr {$right - $tap_in}]

    # Put a p-device and its tap in one n-well
    if {[dict get $d kind] eq "p"} {
        set grow [expr {max([dict get $d well_over_diff], [dict get $d well_over_tap])}]
        rect nwell [expr {-$grow}] [expr {$tap_bottom - $grow}] \
            [expr {$right + $grow}] [expr {$w + $grow}]
    }

    # Label the ports
    set m1_half [expr {$half + [rule m1_over_mcon]}]
    port D metal2 [lindex $drains 0] [expr {$middle - $pad}] \
        [lindex $drains 0] [expr {$middle + $pad}]
    port G metal1 [lindex $gate_centres 0] $gate_m1_bottom \
        [lindex $gate_centres 0] $gate_m1_top
    port S metal1 $first $strap_bottom $first $strap_top
    port B metal1 $tap_in [expr {$tap_y - $m1_half}] \
        $tap_in [expr {$tap_y + $m1_half}]

    return [mos_netlist $name $p]
}

# Write the subcircuit of a device from its parameters
proc olitrip::mos_netlist {name params} {
    set p [mos_check $params]
    set model sky130_fd_pr__[dict get $p device]
    set lines {}
    for {set i 0} {$i < [dict get $p nf]} {incr i} {
        lappend lines "XM[expr {$i + 1}] D G S B $model\
            L=[spice_um [dict get $p l]] W=[spice_um [dict get $p w]]"
    }
    return [subckt $name {D G S B} $lines]
}
