# Drawing helpers

# Magic's internal unit on sky130A is 5 nm once the grid is scaled to 0.005 um,
# so every coordinate is handed over as a whole count of grid steps with the
# "i" suffix, whatever the snap setting of the session.

# Convert um to grid steps, refusing values off the 5 nm grid
proc olitrip::steps {value} {
    set count [expr {$value / [rule grid]}]
    set whole [expr {round($count)}]
    if {abs($count - $whole) > 1e-6} {
        error "olitrip: coordinate $value um is off the 5 nm grid"
    }
    return $whole
}

# Round a computed value up to the grid
proc olitrip::ongrid {value} {
    set grid [rule grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# Set the box to a rectangle given in um
proc olitrip::box {x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    magic::box values [steps $x0]i [steps $y0]i [steps $x1]i [steps $y1]i
}

# Paint one layer over a rectangle in um
proc olitrip::rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    magic::paint $layer
}

# Erase one layer over a rectangle in um
proc olitrip::unpaint {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    magic::erase $layer
}

# Label a port on metal and give it the next port index
proc olitrip::port {name layer x0 y0 x1 y1} {
    variable port_index
    box $x0 $y0 $x1 $y1
    magic::label $name c $layer
    incr port_index
    magic::port make $port_index
}

# Delete a cell, if there is one
#
# Deleting a cell while Magic's full-rule DRC still has work queued on it
# crashes Magic at the next check, so the queue is emptied first. Magic
# keeps a cell that another cell places, with a message but no error, so the
# cell must be gone afterwards.
proc olitrip::delete_cell {name} {
    if {$name ni [magic::cellname list allcells]} {
        return
    }
    magic::drc catchup
    magic::cellname delete $name
    if {$name in [magic::cellname list allcells]} {
        error "olitrip: cell $name is placed in [join [magic::cellname list parents $name] {, }]\
            and cannot be deleted"
    }
}

# Start a new, empty cell and make it the edit cell
proc olitrip::new_cell {name} {
    variable port_index 0
    delete_cell $name
    magic::cellname create $name
    magic::load $name
    magic::select top cell
}

# Report the cell's bounding box in um
proc olitrip::bbox {} {
    magic::select top cell
    set grid [rule grid]
    lassign [magic::box values] x0 y0 x1 y1
    return [list [expr {$x0 * $grid}] [expr {$y0 * $grid}] \
                [expr {$x1 * $grid}] [expr {$y1 * $grid}]]
}

# Draw an li strip with mcons and a metal1 strip over a contact column
#
# The column runs in y from y0 to y1 (the contact extent) and is centred on x.
# li overhangs the contact ends by li.5, metal1 overhangs the mcon ends by m1.5.
proc olitrip::contact_column {x y0 y1 {m1_half {}}} {
    set half [expr {[rule licon_size] / 2.0}]
    if {$m1_half eq ""} {
        set m1_half [expr {$half + [rule m1_over_mcon]}]
    }
    set li_end [rule li_over_licon_end]
    set m1_end [rule m1_over_mcon_end]
    rect li [expr {$x - $half}] [expr {$y0 - $li_end}] \
        [expr {$x + $half}] [expr {$y1 + $li_end}]
    rect mcon [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    rect metal1 [expr {$x - $m1_half}] [expr {$y0 - $m1_end}] \
        [expr {$x + $m1_half}] [expr {$y1 + $m1_end}]
}

# Draw an li strip with mcons and a metal1 strip over a contact row
proc olitrip::contact_row {y x0 x1 {m1_half {}}} {
    set half [expr {[rule licon_size] / 2.0}]
    if {$m1_half eq ""} {
        set m1_half [expr {$half + [rule m1_over_mcon]}]
    }
    set li_end [rule li_over_licon_end]
    set m1_end [rule m1_over_mcon_end]
    rect li [expr {$x0 - $li_end}] [expr {$y - $half}] \
        [expr {$x1 + $li_end}] [expr {$y + $half}]
    rect mcon $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    rect metal1 [expr {$x0 - $m1_end}] [expr {$y - $m1_half}] \
        [expr {$x1 + $m1_end}] [expr {$y + $m1_half}]
}

# Draw a via1 pad centred on a point
proc olitrip::via1 {x y} {
    set half [expr {[rule via1_pad] / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Draw li and metal1 over a row of contacts from first to last, bottom to top
#
# A short strap is lengthened to the metal1 minimum area. The metal1 extent is
# given back as x0 y0 x1 y1.
proc olitrip::strap_row {first last bottom top} {
    rect li [expr {$first - [rule li_over_licon_end]}] $bottom \
        [expr {$last + [rule li_over_licon_end]}] $top
    set m1_bottom [expr {$bottom - [rule m1_over_mcon]}]
    set m1_top [expr {$top + [rule m1_over_mcon]}]
    set m1_left [expr {$first - [rule m1_over_mcon_end]}]
    set m1_right [expr {$last + [rule m1_over_mcon_end]}]

    # Lengthen a one-contact strap to the metal1 minimum area
    set m1_length [ongrid [expr {[rule m1_area] / ($m1_top - $m1_bottom)}]]
    set short [expr {$m1_length - ($m1_right - $m1_left)}]
    if {$short > 0} {
        set m1_left [expr {$m1_left - [ongrid [expr {$short / 2.0}]]}]
        set m1_right [expr {$m1_right + [ongrid [expr {$short / 2.0}]]}]
    }
    rect metal1 $m1_left $m1_bottom $m1_right $m1_top
    return [list $m1_left $m1_bottom $m1_right $m1_top]
}
