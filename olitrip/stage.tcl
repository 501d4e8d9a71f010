# Stage helpers

namespace eval olitrip {
    variable stage_devices {nmos {nfet_g5v0d10v5} pmos {pfet_g5v0d10v5}}
}

# Check one device of a stage and give back its mos parameters
#
# The keys name the stage's own parameters, so an error names the key that the
# caller gave rather than the mos key behind it. The stage's parameters in the
# caller's variable are given back as read, with leading zeros gone.
proc olitrip::stage_device {generator params_name kind w_key l_key nf_key} {
    variable stage_devices
    variable mos_devices
    upvar 1 $params_name p
    need_choice $generator $kind [dict get $p $kind] [dict get $stage_devices $kind]
    set device [dict get $p $kind]
    set limits [dict get $mos_devices $device]
    dict set p $w_key [need_length $generator $w_key [dict get $p $w_key] \
        [dict get $limits wmin] [rule mos_width_max] $device]
    dict set p $l_key [need_length $generator $l_key [dict get $p $l_key] \
        [dict get $limits lmin] [rule mos_length_max] $device]
    dict set p $nf_key [need_count $generator $nf_key [dict get $p $nf_key] \
        1 [rule mos_fingers_max]]
    return [list device $device w [dict get $p $w_key] l [dict get $p $l_key] \
                nf [dict get $p $nf_key]]
}

# Give back the drawn diffusion length of a mos cell
#
# olitrip::mos puts a contact column at each end and one between fingers, each
# held off the gate by licon.11, and the diffusion encloses the end columns by
# licon.5c.
proc olitrip::stage_length {params} {
    set column [expr {[rule licon_size] + 2 * [rule licon_to_gate]}]
    set ends [expr {2 * [rule diff_over_licon] + [rule licon_size]}]
    return [expr {$ends + [dict get $params nf] * ([dict get $params l] + $column)}]
}

# Give back one coordinate of a placed terminal
proc olitrip::at {terminals port index} {
    return [lindex [dict get $terminals $port] $index]
}

# Tie a placed device's source strap to its body tap on metal1
proc olitrip::stage_tie {terminals} {
    set half [expr {[rule licon_size] / 2.0 + [rule m1_over_mcon]}]
    set x [at $terminals S 0]
    set low [expr {min([at $terminals S 1], [at $terminals B 1])}]
    set high [expr {max([at $terminals S 3], [at $terminals B 3])}]
    rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# Delete a stage and its device cells after a failed drawing
proc olitrip::stage_discard {cells} {
    foreach cell $cells {
        delete_cell $cell
    }
}

# Give back the port label boxes and bounding box of a cell, in um
#
# findlabel needs a window, which batch Magic lacks, so each label is picked
# out of a selection of every label in the cell.
proc olitrip::stage_terminals {cell} {
    set grid [rule grid]
    magic::load $cell
    magic::select top cell
    set place {}
    foreach value [magic::box values] {
        lappend place [expr {$value * $grid}]
    }
    set terminals [dict create bbox $place]
    magic::select area labels
    foreach text [magic::setlabel text] box [magic::setlabel box] {
        set place {}
        foreach value $box {
            lappend place [expr {$value * $grid}]
        }
        dict set terminals $text $place
    }
    magic::select clear
    return $terminals
}

# Place a drawn cell in the edit cell and give back its terminals there
#
# A flipped cell is turned upside down about its origin, so a child point
# (x, y) lands at (x0 + x, y0 - y).
proc olitrip::stage_place {parent cell x y {flip 0}} {
    set terminals [stage_terminals $cell]
    magic::load $parent
    box $x $y $x $y
    if {$flip} {
        magic::getcell $cell child 0 0 v
    } else {
        magic::getcell $cell child 0 0
    }
    set placed {}
    dict for {key place} $terminals {
        lassign $place x0 y0 x1 y1
        if {$flip} {
            set place [list [expr {$x + $x0}] [expr {$y - $y1}] \
                           [expr {$x + $x1}] [expr {$y - $y0}]]
        } else {
            set place [list [expr {$x + $x0}] [expr {$y + $y0}] \
                           [expr {$x + $x1}] [expr {$y + $y1}]]
        }
        dict set placed $key $place
    }
    return $placed
}

# Give back a ring box that holds a device bounding box
#
# The box keeps ring_to_device clear of the bounding box on every side, and a
# box given as the start grows from its lower left corner only where it is too
# small, so its corner and any larger side stay as they were.
proc olitrip::stage_ring_box {bbox {box {}}} {
    set clear [rule ring_to_device]
    lassign $bbox x0 y0 x1 y1
    set need_x [expr {$x1 - $x0 + 2 * $clear}]
    set need_y [expr {$y1 - $y0 + 2 * $clear}]
    if {$box eq ""} {
        return [list [expr {$x0 - $clear}] [expr {$y0 - $clear}] \
                    [expr {$x1 + $clear}] [expr {$y1 + $clear}]]
    }
    lassign $box left bottom right top
    set right [expr {max($right, [ongrid [expr {$left + $need_x}]])}]
    set top [expr {max($top, [ongrid [expr {$bottom + $need_y}]])}]
    return [list $left $bottom $right $top]
}

# Give back the bounding box of some boxes
proc olitrip::stage_union {args} {
    lassign [lindex $args 0] x0 y0 x1 y1
    foreach item [lrange $args 1 end] {
        lassign $item a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Give back a child box as placed at x, y, turned upside down if flipped
proc olitrip::stage_moved {place x y {flip 0}} {
    lassign $place x0 y0 x1 y1
    if {$flip} {
        return [list [expr {$x + $x0}] [expr {$y - $y1}] [expr {$x + $x1}] [expr {$y - $y0}]]
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Give back the box of a metal1 pad under a via1 at x, y
proc olitrip::stage_pad {x y} {
    set half [expr {[rule via1_pad] / 2.0}]
    set end [expr {$half + [rule m1_over_via1_end]}]
    return [list [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]]
}

# Give back the middle height of a terminal
proc olitrip::stage_centre {terminals port} {
    return [expr {([at $terminals $port 1] + [at $terminals $port 3]) / 2.0}]
}

# Land a gate strap on metal2 through a via1 at x, left of or on the strap
proc olitrip::stage_landing {terminals x} {
    set y [stage_centre $terminals G]
    rect metal1 [lindex [stage_pad $x $y] 0] [at $terminals G 1] [at $terminals G 0] [at $terminals G 3]
    rect metal1 {*}[stage_pad $x $y]
    via1 $x $y
    return $y
}

# Give back the default width of a ring of one kind
proc olitrip::stage_ring_width {kind} {
    return [dict get [guardring_check [list kind $kind]] width]
}

# Stack the PMOS row over the NMOS row of a ringed stage
#
# lower is the bounding box of everything in the NMOS group, and upper that of
# the PMOS group with its row origin at y = 0. A band of metal1 of the given
# height may run between the groups, m1.2 clear of the metal1 on both sides.
# A device group stays ring_to_device clear of the outer edge of the other
# group's ring, and the n-tap of the n-well ring keeps the MV spacing to the
# p+ ring. Gives back the row origin y0 (at least y0_min), the middle of the
# gap or band, and the box of each ring asked for.
proc olitrip::stage_ring_rows {lower upper rings band y0_min} {
    set clear [rule ring_to_device]
    set spacing [rule m1_spacing]
    set rows [dict create nbox {} pbox {}]

    # Find the top of the NMOS side
    set below [lindex $lower 3]
    set metal $below
    set gap [expr {$clear + [rule nwell_over_ntap_mv]}]
    if {"nmos" in $rings} {
        set width [stage_ring_width pplus]
        set nbox [stage_ring_box $lower]
        dict set rows nbox $nbox
        set below [expr {[lindex $nbox 3] + $width}]
        set metal [expr {[lindex $nbox 3] + [lindex [guardring_section $width] 2]}]
        set gap [expr {"pmos" in $rings ? [rule ntap_to_ptap_mv] : $clear}]
    }

    # Leave room for the metal1 band
    set floor $metal
    set middle {}
    if {$band > 0} {
        set middle [ongrid [expr {$metal + $spacing + $band / 2.0}]]
        set floor [expr {$middle + $band / 2.0 + $spacing}]
    }

    # Find the bottom of the PMOS group
    if {"pmos" in $rings} {
        set width [stage_ring_width nwell]
        set outer [lindex [guardring_section $width] 2]
        set ring_bottom [expr {max($below + $gap + $width, $floor + $outer)}]
        set bottom [expr {$ring_bottom + $clear}]
    } else {
        set bottom [expr {max($below + $clear, $floor)}]
    }
    set y0 [ongrid [expr {max($y0_min, $bottom - [lindex $upper 1])}]]
    set top [expr {$y0 + [lindex $upper 1]}]
    if {"pmos" in $rings} {
        set pbox [stage_ring_box [stage_moved $upper 0 $y0]]
        dict set rows pbox $pbox
        set top [expr {[lindex $pbox 1] - $outer}]
    }
    if {$middle eq ""} {
        set middle [ongrid [expr {($below + $top) / 2.0}]]
    }
    dict set rows y0 $y0
    dict set rows middle $middle
    return $rows
}

# Draw the rings of a stage and place them at its origin
#
# A ring cell left from an earlier drawing with other rings is deleted, so it
# cannot be saved with the stage.
proc olitrip::stage_rings {name rings boxes} {
    foreach ring {nmos pmos} kind {pplus nwell} suffix {nring pring} key {nbox pbox} {
        set cell ${name}_$suffix
        if {$ring ni $rings} {
            delete_cell $cell
            continue
        }
        guardring $cell [list kind $kind box [dict get $boxes $key]]
        stage_place $name $cell 0 0
    }
    magic::load $name
}

# Draw a bar of ring tap across a ring box, with its left edge at x
#
# The bar overlaps the ring's bottom and top sides, so both are one tap. Its
# contacts stay one minimum pitch clear of the ring's rows, as the ring's own
# side columns do.
proc olitrip::stage_bar {kind box x} {
    variable guardring_kinds
    set p [guardring_check [list kind $kind]]
    set width [dict get $p width]
    set pitch [dict get $p pitch]
    set type [dict get $guardring_kinds $kind]
    lassign $box - y0 - y1
    lassign [guardring_section $width] centre m1_inner m1_outer
    set half [expr {[rule licon_size] / 2.0}]
    set clear [guardring_pitch_min]
    set middle [expr {$x + $width - $centre}]
    set bottom [expr {$y0 - $width}]
    set top [expr {$y1 + $width}]

    rect [dict get $type tap] $x $bottom [expr {$x + $width}] $top
    rect li $x $bottom [expr {$x + $width}] $top
    foreach y [guardring_places [expr {$y0 - $centre + $clear}] [expr {$y1 + $centre - $clear}] $pitch] {
        rect [dict get $type contact] [expr {$middle - $half}] [expr {$y - $half}] \
            [expr {$middle + $half}] [expr {$y + $half}]
        rect mcon [expr {$middle - $half}] [expr {$y - $half}] \
            [expr {$middle + $half}] [expr {$y + $half}]
    }
    rect metal1 [expr {$x + $width - $m1_outer}] $bottom [expr {$x + $width - $m1_inner}] $top
}

# Strap a placed device's body tap to the ring side beyond it
proc olitrip::stage_strap {terminals edge} {
    set half [expr {[rule licon_size] / 2.0 + [rule m1_over_mcon]}]
    set x [at $terminals B 0]
    set low [expr {min($edge, [at $terminals B 1])}]
    set high [expr {max($edge, [at $terminals B 3])}]
    rect metal1 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# Give back the subcircuits and instance lines of a stage's rings
proc olitrip::stage_ring_netlist {name rings prefix first} {
    set text ""
    set lines {}
    set index $first
    foreach ring {nmos pmos} net {VSS VDD} suffix {nring pring} kind {pplus nwell} {
        if {$ring ni $rings} continue
        append text [guardring_netlist ${name}_$suffix [list kind $kind net $net]]
        lappend lines "$prefix$index $net ${name}_$suffix"
        incr index
    }
    return [list $text $lines]
}
