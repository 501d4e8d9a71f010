# MIM capacitor

namespace eval olitrip {
    variable mimcap_devices [dict create \
        cap_mim_m3_1 {plate mimcap contact mimcc bottom metal3 top metal4}]
}

proc olitrip::mimcap_defaults {} {
    return {device cap_mim_m3_1 w 2.0 l 2.0}
}

# Check the parameters against the kit's plate limits
proc olitrip::mimcap_check {params} {
    variable mimcap_devices
    set p [merge_params mimcap [mimcap_defaults] $params]
    need_choice mimcap device [dict get $p device] [dict keys $mimcap_devices]
    foreach key {w l} {
        dict set p $key [need_length mimcap $key [dict get $p $key] [rule mim_size_min] \
            [rule mim_size_max] [dict get $p device]]
    }
    return $p
}

# Draw the plate in a new cell and return its subcircuit
#
# The plate is w wide in x and l long in y. Its met3 bottom plate reaches
# capm.3 past it, and the met4 top plate covers it, with one mimcc inset by
# capm.4 that Magic writes as a via3 array. The abutment box lies the capm.11
# distance outside the plate on every side and is written to GDS as the
# boundary layer, so other met3 may come up to the box.
proc olitrip::mimcap {name params} {
    variable mimcap_devices
    need_drawable mimcap $name
    set p [mimcap_check $params]
    set d [dict get $mimcap_devices [dict get $p device]]
    set w [dict get $p w]
    set l [dict get $p l]

    set keep [rule mim_to_m3]
    set x0 $keep
    set y0 $keep
    set x1 [expr {$keep + $w}]
    set y1 [expr {$keep + $l}]
    set bottom [rule m3_over_mim]
    set inset [rule mim_over_mimcc]

    new_cell $name

    # Draw the plates, then the contact over the top plate
    rect [dict get $d bottom] [expr {$x0 - $bottom}] [expr {$y0 - $bottom}] \
        [expr {$x1 + $bottom}] [expr {$y1 + $bottom}]
    rect [dict get $d plate] $x0 $y0 $x1 $y1
    rect [dict get $d top] $x0 $y0 $x1 $y1
    rect [dict get $d contact] [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}]

    # Set the abutment box around the keep-out
    #
    # The property takes plain integers in lambda (10 nm), so the box is given
    # in grid steps with the "i" suffix, which also holds an odd step.
    set width [expr {$w + 2 * $keep}]
    set height [expr {$l + 2 * $keep}]
    magic::property FIXED_BBOX "0i 0i [steps $width]i [steps $height]i"

    # Label the top plate on its met4 rim and the bottom plate on its met3 rim
    set middle [ongrid [expr {$keep + $l / 2.0}]]
    set top_x [expr {$x0 + [ongrid [expr {$inset / 2.0}]]}]
    set bottom_x [expr {$x0 - [ongrid [expr {$bottom / 2.0}]]}]
    port TOP [dict get $d top] $top_x $middle $top_x $middle
    port BOT [dict get $d bottom] $bottom_x $middle $bottom_x $middle

    return [mimcap_netlist $name $p]
}

# Write the subcircuit of a plate from its parameters, top plate first
proc olitrip::mimcap_netlist {name params} {
    set p [mimcap_check $params]
    set model sky130_fd_pr__[dict get $p device]
    set line "XC1 TOP BOT $model W=[spice_um [dict get $p w]] L=[spice_um [dict get $p l]]"
    return [subckt $name {TOP BOT} [list $line]]
}
