# Guard ring

namespace eval olitrip {
    variable guardring_kinds [dict create \
        pplus {tap mvpsubdiff contact mvpsubdiffcont well 0 net VSS} \
        nwell {tap mvnsubdiff contact mvnsubdiffcont well 1 net VDD}]
}

proc olitrip::guardring_defaults {} {
    return {kind pplus box {0 0 2 2} width {} pitch {} net {}}
}

# Narrowest ring that still holds a licon square
proc olitrip::guardring_width_min {} {
    return [expr {max([rule diff_width], [rule licon_size])}]
}

# Smallest pitch of licon and mcon squares in one line
proc olitrip::guardring_pitch_min {} {
    return [expr {max([rule licon_size] + [rule licon_spacing], \
                      [rule mcon_size] + [rule mcon_spacing])}]
}

# Place the contact line and metal1 across the ring
#
# Offsets are measured outward from the box edge. An odd width in grid steps
# puts the contact centre half a step nearer the box, to keep it on the grid.
proc olitrip::guardring_section {width} {
    set half [expr {[rule licon_size] / 2.0}]
    set centre [expr {floor($width / 2.0 / [rule grid] + 1e-6) * [rule grid]}]
    set m1_inner [expr {min(0.0, $centre - $half - [rule m1_over_mcon])}]
    set m1_outer [expr {max($width, $centre + $half + [rule m1_over_mcon])}]
    return [list $centre $m1_inner $m1_outer]
}

# Check the parameters and fill in the minimum width, pitch and net
proc olitrip::guardring_check {params} {
    variable guardring_kinds
    set p [merge_params guardring [guardring_defaults] $params]
    need_choice guardring kind [dict get $p kind] [dict keys $guardring_kinds]
    set kind [dict get $guardring_kinds [dict get $p kind]]

    # Check the ring width and contact pitch
    #
    # A p+ ring takes 0.23 um by default, because Magic widens the marker of a
    # narrower lone ring on only some of its sides, and the KLayout deck then
    # flags hvi.1. A narrower p+ ring is clean where a device's thick-oxide
    # area joins it.
    if {[dict get $p width] eq ""} {
        dict set p width [guardring_width_min]
        if {[dict get $p kind] eq "pplus"} {
            dict set p width [rule ring_width_pplus]
        }
    }
    if {[dict get $p pitch] eq ""} {
        dict set p pitch [guardring_pitch_min]
    }
    dict set p width [need_length guardring width [dict get $p width] \
        [guardring_width_min] [rule ring_width_max]]
    dict set p pitch [need_length guardring pitch [dict get $p pitch] \
        [guardring_pitch_min] [rule ring_pitch_max]]

    # Check the box coordinates
    set box [dict get $p box]
    if {[catch {llength $box} count] || $count != 4} {
        error "guardring: parameter box = '$box' must be four coordinates x0 y0 x1 y1"
    }
    set read {}
    foreach value $box corner {x0 y0 x1 y1} {
        lappend read [need_coordinate guardring "box ($corner)" $value [rule ring_reach_max]]
    }
    dict set p box $read
    lassign $read x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "guardring: parameter box = '$box' must have x0 below x1 and y0 below y1"
    }

    # Check each side, and refuse a box too small for the ring's own hole
    set box_width [spice_um [expr {$x1 - $x0}]]
    set box_height [spice_um [expr {$y1 - $y0}]]
    foreach side {width height} {
        need_length guardring "box ($side)" [set box_$side] [rule diff_spacing] \
            [rule ring_side_max]
    }
    set m1_inner [lindex [guardring_section [dict get $p width]] 1]
    set hole [expr {($box_width + 2 * $m1_inner) * ($box_height + 2 * $m1_inner)}]
    if {$hole < [rule m1_hole_area] - 1e-9} {
        limit_error guardring "box (metal1 hole)" [format %.4f $hole] below \
            [rule m1_hole_area] um2
    }

    # Check the net name
    if {[dict get $p net] eq ""} {
        dict set p net [dict get $kind net]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $p net]]} {
        error "guardring: parameter net = '[dict get $p net]' must be a letter\
            followed by letters, digits or underscores"
    }
    return $p
}

# Spread contact centres at the pitch over a span, centred
proc olitrip::guardring_places {start end pitch} {
    set length [expr {$end - $start}]
    if {$length < -1e-9} {
        return {}
    }
    set count [expr {int(floor($length / $pitch + 1e-9)) + 1}]
    set spare [expr {($length - ($count - 1) * $pitch) / 2.0}]
    set margin [expr {floor($spare / [rule grid] + 1e-6) * [rule grid]}]
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        lappend places [expr {$start + $margin + $i * $pitch}]
    }
    return $places
}

# Paint a closed band around a box, from inner to outer offset
#
# The bottom and top sides run over the corners, and the left and right sides
# fill the gap between them, so the band is one closed loop.
proc olitrip::guardring_band {layer x0 y0 x1 y1 inner outer} {
    rect $layer [expr {$x0 - $outer}] [expr {$y0 - $outer}] \
        [expr {$x1 + $outer}] [expr {$y0 - $inner}]
    rect $layer [expr {$x0 - $outer}] [expr {$y1 + $inner}] \
        [expr {$x1 + $outer}] [expr {$y1 + $outer}]
    rect $layer [expr {$x0 - $outer}] [expr {$y0 - $inner}] \
        [expr {$x0 - $inner}] [expr {$y1 + $inner}]
    rect $layer [expr {$x1 + $inner}] [expr {$y0 - $inner}] \
        [expr {$x1 + $outer}] [expr {$y1 + $inner}]
}

# Draw the ring in a new cell and return its subcircuit
#
# A contact needs licon.7 tap on both sides along the ring, so the rows of the
# bottom and top sides stop short of the corners. The columns of the left and
# right sides stay one minimum pitch clear of the rows.
proc olitrip::guardring {name params} {
    variable guardring_kinds
    need_drawable guardring $name
    set p [guardring_check $params]
    set kind [dict get $guardring_kinds [dict get $p kind]]
    set tap [dict get $kind tap]
    set contact [dict get $kind contact]
    lassign [dict get $p box] x0 y0 x1 y1
    set w [dict get $p width]
    set pitch [dict get $p pitch]
    set net [dict get $p net]
    lassign [guardring_section $w] centre m1_inner m1_outer
    set half [expr {[rule licon_size] / 2.0}]
    set clear [guardring_pitch_min]

    new_cell $name

    # Put the ring and the whole box in one n-well
    if {[dict get $kind well]} {
        set grow [expr {$w + [rule nwell_over_ntap_mv]}]
        rect nwell [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }

    # Draw the tap diffusion
    guardring_band $tap $x0 $y0 $x1 $y1 0 $w

    # Find the contact centres, keeping the rows out of the corner squares
    set left [expr {$x0 - $centre}]
    set right [expr {$x1 + $centre}]
    set bottom [expr {$y0 - $centre}]
    set top [expr {$y1 + $centre}]
    set row_end [expr {$w - $half - [rule tap_over_licon]}]
    set points {}
    foreach x [guardring_places [expr {$x0 - $row_end}] [expr {$x1 + $row_end}] $pitch] {
        lappend points $x $bottom $x $top
    }
    foreach y [guardring_places [expr {$bottom + $clear}] [expr {$top - $clear}] $pitch] {
        lappend points $left $y $right $y
    }

    # Draw the licon squares
    foreach {x y} $points {
        rect $contact [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }

    # Cover the ring with li
    guardring_band li $x0 $y0 $x1 $y1 0 $w

    # Draw the mcon squares over the licons
    foreach {x y} $points {
        rect mcon [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }

    # Cover the ring and every mcon with metal1
    guardring_band metal1 $x0 $y0 $x1 $y1 $m1_inner $m1_outer

    # Label the net on the bottom side
    set label_x [ongrid [expr {($x0 + $x1) / 2.0}]]
    port $net metal1 $label_x [expr {$y0 - $m1_outer}] $label_x [expr {$y0 - $m1_inner}]

    return [guardring_netlist $name $p]
}

# Write the subcircuit of a ring, which holds no device
proc olitrip::guardring_netlist {name params} {
    set p [guardring_check $params]
    return [subckt $name [list [dict get $p net]] {}]
}
