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
