# Ringed device

# A mos cell stands in the middle of a guard ring whose net is its body: a p+
# ring on VSS round an NMOS, or an n-well ring on VDD or VCCD round a PMOS
# whose well joins the ring's well. The device's own tap is strapped to the
# ring on metal1, and its drain, gate and source are the block's other ports.

proc ringed_device {name params} {
    upvar #0 block_state state
    olitrip::need_name ringed_device $name
    if {[catch {dict size $params}] || [lsort [dict keys $params]] ne {device ring}} {
        error "ringed_device: parameters must be a ring dict and a device dict, not '$params'"
    }
    set ring [olitrip::guardring_check [dict get $params ring]]
    set device [olitrip::mos_check [dict get $params device]]
    set kind [dict get $olitrip::mos_devices [dict get $device device] kind]
    set wanted [dict get {pplus n nwell p} [dict get $ring kind]]
    if {$kind ne $wanted} {
        error "ringed_device: a [dict get $ring kind] ring guards an\
            [expr {$wanted eq "n" ? "NMOS" : "PMOS"}], not [dict get $device device]"
    }
    set net [dict get $ring net]
    set state [dict create cells {} count 0 instances {} places {}]
    set mos ${name}_mos
    olitrip::new_cell $name

    # Grow the box to hold the device and centre the device in it
    dict set state cells $mos [olitrip::mos $mos $device]
    set own [olitrip::stage_terminals $mos]
    set bbox [dict get $own bbox]
    set box [olitrip::stage_ring_box $bbox [dict get $ring box]]
    dict set ring box $box
    lassign $box left bottom right top
    lassign $bbox x0 y0 x1 y1
    set x [olitrip::ongrid [expr {($left + $right - $x0 - $x1) / 2.0}]]
    set y [olitrip::ongrid [expr {($bottom + $top - $y0 - $y1) / 2.0}]]
    block_part $name mos $mos $device $x $y [list D G S $net]
    block_part $name guardring ${name}_ring $ring 0 0 [list $net]
    magic::load $name
    set terminals {}
    dict for {key place} $own {
        lassign $place a b c d
        dict set terminals $key [list [expr {$x + $a}] [expr {$y + $b}] \
                                     [expr {$x + $c}] [expr {$y + $d}]]
    }

    # Strap the body tap down to the ring
    set strap [expr {[olitrip::rule licon_size] / 2.0 + [olitrip::rule m1_over_mcon]}]
    set body_x [olitrip::at $terminals B 0]
    olitrip::rect metal1 [expr {$body_x - $strap}] [expr {$bottom - [dict get $ring width]}] \
        [expr {$body_x + $strap}] [olitrip::at $terminals B 3]

    # Label the ports over the device and ring metal
    set olitrip::port_index 0
    foreach {port layer} {D metal2 G metal1 S metal1} {
        block_port $port $layer {*}[dict get $terminals $port]
    }
    set label_x [olitrip::ongrid [expr {($left + $right) / 2.0}]]
    block_port $net metal1 $label_x [expr {$bottom - [dict get $ring width]}] $label_x $bottom

    set text ""
    dict for {cell netlist} [dict get $state cells] {
        append text $netlist
    }
    append text [olitrip::subckt $name [list D G S $net] [dict get $state instances]]
    return $text
}
