# Ring-check case helpers

# Each case script runs inside Magic from any folder and saves a flattened
# text .mag named after the case, in the cases folder of the test run or, run
# alone, under build/tests/ringcheck.
set case_root [file normalize [file join [file dirname [info script]] .. .. ..]]
if {[info exists ::run_folder]} {
    set case_folder [file join $::run_folder cases]
} else {
    set case_folder [file join $case_root build tests ringcheck]
}
if {$case_root ni $auto_path} {
    lappend auto_path $case_root
}
package require olitrip

# Start the top cell of a case
proc case_start {name} {
    olitrip::new_cell ${name}_top
}

# Place a cell in the case top with its origin at x, y
proc case_place {name cell x y} {
    magic::load ${name}_top
    olitrip::box $x $y $x $y
    magic::getcell $cell child 0 0
}

# Draw a thick-oxide NMOS (box 1.85 by 1 um from its origin) and place it
proc case_nmos {name tag x y} {
    olitrip::mos ${name}_$tag {device nfet_g5v0d10v5 w 1 nf 2}
    case_place $name ${name}_$tag $x $y
}

# Draw a PMOS (box 1.85 by 2 um from its origin) and place it
proc case_pmos {name tag x y {device pfet_g5v0d10v5}} {
    olitrip::mos ${name}_$tag [list device $device w 2 nf 2]
    case_place $name ${name}_$tag $x $y
}

# Draw a ring with the guardring generator and place it at the origin
proc case_ring {name tag params} {
    olitrip::guardring ${name}_$tag $params
    case_place $name ${name}_$tag 0 0
}

# Flatten the case into a cell of its own name and make it the edit cell
proc case_flatten {name} {
    magic::load ${name}_top
    if {$name in [magic::cellname list allcells]} {
        magic::cellname delete $name
    }
    magic::flatten $name
    magic::load $name
}

# Label a net in the flattened cell
#
# Flattening renames every subcell label to INSTANCE.NAME, which the check
# reads as a subcell port and not as a net, so the nets are labelled again in
# the flat cell, as a block does in its own top cell.
proc case_label {net layer x y} {
    olitrip::box $x $y $x $y
    magic::label $net c $layer
}

# Label a ring net on the middle of the bottom side of its box
proc case_ring_label {net box width} {
    lassign $box x0 y0 x1 y1
    case_label $net metal1 [olitrip::ongrid [expr {($x0 + $x1) / 2.0}]] \
        [olitrip::ongrid [expr {$y0 - $width / 2.0}]]
}

# Label the body of a mos cell placed at x, y
#
# The mos generator puts its B label on the metal1 of the tap row, 0.12 um in
# from the cell origin and 0.745 um below it.
proc case_body_label {net x y} {
    case_label $net metal1 [expr {$x + 0.12}] [expr {$y - 0.745}]
}

# Save the edit cell into the case folder and give back its path
proc case_save {name} {
    file mkdir $::case_folder
    set here [pwd]
    cd $::case_folder
    magic::save $name
    cd $here
    return [file join $::case_folder $name.mag]
}

# Build an NMOS in a closed 0.29 um p+ ring on VSS and flatten it
proc case_ringed_nmos {name ring} {
    case_start $name
    case_nmos $name device 0 0
    case_ring $name ring [list kind pplus box $ring width 0.29 pitch 0.36]
    case_flatten $name
    case_ring_label VSS $ring 0.29
}
