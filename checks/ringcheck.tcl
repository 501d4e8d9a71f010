# Guard-ring check

namespace eval ringcheck {
    # Lengths are counted in 5 nm steps, the unit of a saved .mag at magscale 1 2
    variable step_um 0.005

    # Ring distance limit (5 um) and contact growth (0.5 um)
    variable reach 1000
    variable contact_grow 100

    # Blocks that get the domain rule, unless -blocks names another list
    variable default_blocks [file join [file dirname [info script]] domain_blocks.txt]

    # Layer types as Magic writes them for sky130A
    variable nmos_gates {nmos mvnmos}
    variable pmos_gates {pmos mvpmos}
    variable thick_gates {mvnmos mvpmos}
    variable other_devices {
        scnmos npd npass scpmos scpmoshvt ppu nnmos mvnnmos mvnmosesd mvpmosesd
        varactor mvvaractor pmoslvt pmosmvt pmoshvt nmoslvt varactorhvt nsonos
        sramnvar srampvar
    }
    variable n_diffusion {ndiff mvndiff ndiffc mvndiffc}
    variable p_diffusion {pdiff mvpdiff pdiffc mvpdiffc}
    variable p_taps {psubdiff mvpsubdiff psubdiffcont mvpsubdiffcont}
    variable n_taps {nsubdiff mvnsubdiff nsubdiffcont mvnsubdiffcont}
    variable tap_contacts {psubdiffcont mvpsubdiffcont nsubdiffcont mvnsubdiffcont}
    variable ignored_types {
        dnwell isosubstrate photodiode pwell rpw obswell pbase nbase fomfill extdrain obsactive mvobsactive
        xpolycontact polyfill npolyres ppolyres xpolyres ndiffres pdiffres
        mvndiffres mvpdiffres rmp pdiode ndiode nndiode pdiodec ndiodec nndiodec
        mvpdiode mvndiode mvpdiodec mvndiodec pdiodelvt pdiodehvt ndiodelvt
        pdiodelvtc pdiodehvtc ndiodelvtc corelocali rlocali obsli1 obsli1c lifill
        rmetal1 obsm1 m1fill rmetal2 obsm2 m2fill rmetal3 obsm3 m3fill mimcap
        mimcapcontact rmetal4 obsm4 m4fill mimcap2 mimcap2contact rm5 obsm5 m5fill
        mrdlcontact metalrdl obsmrdl pi2 ubm glass fillblock comment obscomment
        error_p error_s error_ps checkpaint
    }

    # Conductors that carry a net from a tap to its label
    #
    # Resistor layers (rlocali, rmetal1 and up) and MIM plates are left out,
    # because they separate nets in extraction.
    variable conductors {
        li     {locali viali ndiffc pdiffc mvndiffc mvpdiffc psubdiffcont
                nsubdiffcont mvpsubdiffcont mvnsubdiffcont polycont}
        metal1 {metal1 viali via1}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        metal4 {metal4 via3 via4}
        metal5 {metal5 via4}
        poly   {poly polycont nmos pmos mvnmos mvpmos}
        ndiff  {ndiff mvndiff ndiffc mvndiffc}
        pdiff  {pdiff mvpdiff pdiffc mvpdiffc}
        ptap   {psubdiff mvpsubdiff psubdiffcont mvpsubdiffcont}
        ntap   {nsubdiff mvnsubdiff nsubdiffcont mvnsubdiffcont}
    }
}

# Stop the check with a reason
proc ringcheck::refuse {message} {
    return -code error -errorcode RINGCHECK $message
}

# Read the names of the blocks that get the domain rule
#
# Each line holds one cell name, and a # starts a comment. A list that names
# no cell is refused, because it would turn the domain rule off everywhere
# without a finding.
proc ringcheck::read_blocks {path} {
    if {![file exists $path]} {
        refuse "block list $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        refuse "cannot read block list $path: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        refuse "cannot read block list $path: $text"
    }
    close $channel

    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set name [string trim [regsub {#.*$} $line {}]]
        if {$name eq ""} continue
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            refuse "block list $path line $number is not one cell name: '[string trim $line]'"
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        refuse "block list $path names no cell"
    }
    return [lsort -unique $names]
}

# Take the cell name of a layout from its file name
proc ringcheck::cell_name {path} {
    set tail [file tail $path]
    if {[file extension $tail] ne ".mag" || [file rootname $tail] eq ""} {
        refuse "$path is not named CELL.mag, so its cell is unknown"
    }
    return [file rootname $tail]
}

# Give every layer type its role
proc ringcheck::known_types {} {
    variable nmos_gates
    variable pmos_gates
    variable other_devices
    variable n_diffusion
    variable p_diffusion
    variable p_taps
    variable n_taps
    variable ignored_types
    variable conductors
    set known [concat $nmos_gates $pmos_gates $other_devices $n_diffusion \
        $p_diffusion $p_taps $n_taps $ignored_types nwell]
    foreach {class types} $conductors {
        lappend known {*}$types
    }
    return [lsort -unique $known]
}

# Read a flattened text .mag into shapes and labels
#
# Every line must be one that Magic writes for a flat cell. Anything else,
# subcells and non-Manhattan shapes included, stops the check, because a shape
# it skipped could be a ring.
proc ringcheck::read_layout {path} {
    variable shapes {}
    variable labels {}
    if {![file exists $path]} {
        refuse "$path does not exist"
    }
    if {[catch {open $path r} channel]} {
        refuse "cannot read $path: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        refuse "cannot read $path: $text"
    }
    close $channel
    if {[string trim $text] eq ""} {
        refuse "$path is empty"
    }

    set known [known_types]
    set scale 2
    set section ""
    set tech ""
    set ended 0
    set last_label 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            refuse "$where follows << end >>: '$line'"
        }
        if {$number == 1} {
            if {$line ne "magic"} {
                refuse "$where is not the 'magic' header: '$line'"
            }
            continue
        }
        set follows_label $last_label
        set last_label 0

        # Read the header lines
        if {[regexp {^tech (\S+)$} $line -> tech]} {
            if {$tech ne "sky130A"} {
                refuse "$where names tech $tech, not sky130A"
            }
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {$denominator == 0 || (2 * $numerator) % $denominator != 0} {
                refuse "$where gives a scale off the 5 nm grid: '$line'"
            }
            set scale [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^timestamp \d+$} $line]} {
            continue
        }

        # Open a section
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$tech eq ""} {
                refuse "$where opens a section before the tech line"
            }
            if {$name eq "end"} {
                set ended 1
            } elseif {$name in {labels properties} || $name in $known} {
                set section $name
            } else {
                refuse "$where opens an unknown layer '$name'"
            }
            continue
        }

        # Read a shape
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$section eq "" || $section in {labels properties}} {
                refuse "$where is a rect outside a layer section"
            }
            if {$x1 <= $x0 || $y1 <= $y0} {
                refuse "$where is a rect with no area: '$line'"
            }
            lappend shapes [list $section [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            continue
        }

        # Read a label and its port line
        if {[regexp {^rlabel (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S.*)$} \
                $line -> layer x0 y0 x1 y1 name]
                || [regexp {^flabel (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ -?\d+ -?\d+ -?\d+ (\S.*)$} \
                $line -> layer x0 y0 x1 y1 name]} {
            if {$section ne "labels"} {
                refuse "$where is a label outside the labels section"
            }
            if {$layer ne "space" && $layer ni $known} {
                refuse "$where labels an unknown layer '$layer'"
            }
            if {$x1 < $x0 || $y1 < $y0} {
                refuse "$where is a label with a reversed box: '$line'"
            }
            lappend labels [list $layer [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}] [string trim $name]]
            set last_label 1
            continue
        }
        if {[regexp {^port \d+ [nsew]+( \S+){0,2}$} $line]} {
            if {!$follows_label} {
                refuse "$where is a port line without a label"
            }
            continue
        }

        # Read a property
        if {[regexp {^string \S+( .*)?$} $line]} {
            if {$section ne "properties"} {
                refuse "$where is a property outside the properties section"
            }
            continue
        }

        # Refuse everything else, naming what a flat cell cannot hold
        if {[regexp {^(use|array|transform|box) } $line]} {
            refuse "$where places a subcell, and the check needs a flattened layout"
        }
        if {[regexp {^tri } $line]} {
            refuse "$where is a non-Manhattan shape, which the check cannot judge"
        }
        refuse "$where is not understood: '$line'"
    }
    if {!$ended} {
        refuse "$path stops before its << end >> line"
    }
}

# Join the indexed shapes that touch along an edge or overlap
#
# Shapes that meet only at a corner stay apart, as in Magic.
proc ringcheck::join_touching {ids} {
    variable box
    set order {}
    foreach id $ids {
        lappend order [list [lindex $box($id) 0] $id]
    }
    set order [lsort -integer -index 0 $order]
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $order $i 1]
        lassign $box($a) ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $order $j] bx0 b
            if {$bx0 > $ax1} break
            lassign $box($b) bx0 by0 bx1 by1
            set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set along [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$across >= 0 && $along >= 0 && ($across > 0 || $along > 0)} {
                union $a $b
            }
        }
    }
}

# Find the root of an element
proc ringcheck::root {id} {
    variable parent
    while {$parent($id) != $id} {
        set parent($id) $parent($parent($id))
        set id $parent($id)
    }
    return $id
}

proc ringcheck::union {a b} {
    variable parent
    set a [root $a]
    set b [root $b]
    if {$a != $b} {
        set parent([expr {max($a, $b)}]) [expr {min($a, $b)}]
    }
}

# Collect joined elements by their root, in order of their lowest member
proc ringcheck::components {ids} {
    set groups [dict create]
    foreach id [lsort -integer $ids] {
        dict lappend groups [root $id] $id
    }
    return [dict values $groups]
}

proc ringcheck::bbox {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach item $boxes {
        lassign $item a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc ringcheck::boxes_of {ids} {
    variable box
    set boxes {}
    foreach id $ids {
        lappend boxes $box($id)
    }
    return $boxes
}

proc ringcheck::contains {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    expr {$ox0 <= $ix0 && $oy0 <= $iy0 && $ox1 >= $ix1 && $oy1 >= $iy1}
}

proc ringcheck::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)}
}

proc ringcheck::grow {area by} {
    lassign $area x0 y0 x1 y1
    list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]
}

# Collect the sorted x and y edges of some rectangles
proc ringcheck::edges {boxes} {
    set xs {}
    set ys {}
    foreach item $boxes {
        if {$item eq ""} continue
        lassign $item x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [lsort -integer -unique $xs] [lsort -integer -unique $ys]]
}

# Number the grid lines, and mark the grid cells that some rectangles cover
proc ringcheck::cover {xs ys boxes columns_name rows_name cells_name} {
    upvar $columns_name column $rows_name row $cells_name cells
    set index 0
    foreach x $xs {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set row($y) $index
        incr index
    }
    foreach item $boxes {
        lassign $item x0 y0 x1 y1
        for {set i $column($x0)} {$i < $column($x1)} {incr i} {
            for {set j $row($y0)} {$j < $row($y1)} {incr j} {
                set cells($i,$j) 1
            }
        }
    }
}

# Flood the free area from the start boxes and report whether it gets out
#
# The rectangles are cut into a grid at their own edges, so the answer is
# exact down to one 5 nm step. The flood gets out when it reaches the edge of
# the grid or, with a window, any free cell outside the window. It also moves
# diagonally, because two pieces of a ring that meet only at a corner are not
# joined, so the ring is open there.
proc ringcheck::escapes {blockers starts {window {}}} {
    lassign [edges [concat $blockers $starts [list $window]]] xs ys
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark the blocked cells
    cover $xs $ys $blockers column row blocked

    # Mark the columns and rows inside the window
    for {set i 0} {$i < $columns} {incr i} {
        set inside_x($i) 1
    }
    for {set j 0} {$j < $rows} {incr j} {
        set inside_y($j) 1
    }
    if {$window ne ""} {
        lassign $window wx0 wy0 wx1 wy1
        for {set i 0} {$i < $columns} {incr i} {
            set inside_x($i) [expr {$i >= $column($wx0) && $i < $column($wx1)}]
        }
        for {set j 0} {$j < $rows} {incr j} {
            set inside_y($j) [expr {$j >= $row($wy0) && $j < $row($wy1)}]
        }
    }

    # Seed the flood with every free cell of the start boxes
    set stack {}
    foreach item $starts {
        lassign $item x0 y0 x1 y1
        for {set i $column($x0)} {$i < $column($x1)} {incr i} {
            for {set j $row($y0)} {$j < $row($y1)} {incr j} {
                if {![info exists blocked($i,$j)] && ![info exists seen($i,$j)]} {
                    set seen($i,$j) 1
                    lappend stack $i $j
                }
            }
        }
    }

    # Spread until the flood stops or gets out
    while {[llength $stack] > 0} {
        set j [lindex $stack end]
        set i [lindex $stack end-1]
        set stack [lreplace $stack end-1 end]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                return 1
            }
            if {[info exists blocked($ni,$nj)] || [info exists seen($ni,$nj)]} {
                continue
            }
            if {!$inside_x($ni) || !$inside_y($nj)} {
                return 1
            }
            set seen($ni,$nj) 1
            lappend stack $ni $nj
        }
    }
    return 0
}

# Measure the union area of some rectangles, in square steps
proc ringcheck::area {boxes} {
    lassign [edges $boxes] xs ys
    cover $xs $ys $boxes column row covered
    set total 0
    foreach cell [array names covered] {
        lassign [split $cell ,] i j
        incr total [expr {([lindex $xs [expr {$i + 1}]] - [lindex $xs $i]) \
            * ([lindex $ys [expr {$j + 1}]] - [lindex $ys $j])}]
    }
    return $total
}

# Find the elements of a list of types
proc ringcheck::of_types {types} {
    variable ids_of
    set ids {}
    foreach type $types {
        if {[info exists ids_of($type)]} {
            lappend ids {*}$ids_of($type)
        }
    }
    return [lsort -integer $ids]
}

# Build the devices, tap groups, wells and nets
proc ringcheck::connect {} {
    variable shapes
    variable labels
    variable box
    variable type_of
    variable parent
    variable nmos_gates
    variable pmos_gates
    variable thick_gates
    variable other_devices
    variable n_diffusion
    variable p_diffusion
    variable p_taps
    variable n_taps
    variable tap_contacts
    variable conductors
    variable devices {}
    variable tap_groups {}
    variable wells {}
    variable net_of
    variable well_labels

    variable ids_of
    array unset box
    array unset type_of
    array unset parent
    array unset ids_of
    set id 0
    foreach shape $shapes {
        set type [lindex $shape 0]
        if {$type in $other_devices} {
            refuse "the layout holds $type devices, which the check does not sort into NMOS and PMOS"
        }
        set box($id) [lrange $shape 1 4]
        set type_of($id) $type
        lappend ids_of($type) $id
        set parent($id) $id
        incr id
    }

    # Group gates through their diffusion into devices
    foreach {kind gates diffusion} [list n $nmos_gates $n_diffusion p $pmos_gates $p_diffusion] {
        set ids [of_types [concat $gates $diffusion]]
        join_touching $ids
        foreach group [components $ids] {
            set gate_boxes {}
            set thick 0
            foreach member $group {
                if {$type_of($member) in $gates} {
                    lappend gate_boxes $box($member)
                    if {$type_of($member) in $thick_gates} {
                        set thick 1
                    }
                }
            }
            if {[llength $gate_boxes] > 0} {
                lappend devices [dict create kind $kind thick $thick \
                    box [bbox [boxes_of $group]] gates $gate_boxes]
            }
        }
    }
    if {[llength $devices] == 0} {
        refuse "the layout holds no mvnfet, nfet, mvpfet or pfet device"
    }

    # Group the tap diffusion of each polarity
    foreach {kind types} [list pplus $p_taps nwell $n_taps] {
        set ids [of_types $types]
        join_touching $ids
        foreach group [components $ids] {
            set contacts {}
            foreach member $group {
                if {$type_of($member) in $tap_contacts} {
                    lappend contacts $box($member)
                }
            }
            set boxes [boxes_of $group]
            lappend tap_groups [dict create kind $kind boxes $boxes \
                box [bbox $boxes] contacts $contacts member [lindex $group 0]]
        }
    }

    # Group the n-well
    set ids [of_types nwell]
    join_touching $ids
    foreach group [components $ids] {
        set boxes [boxes_of $group]
        lappend wells [dict create boxes $boxes box [bbox $boxes]]
    }

    # Join the conductors afresh, then hang each label on the net under it
    #
    # The device groups above joined gates to their diffusion, which must not
    # carry over into the nets.
    foreach id [array names parent] {
        set parent($id) $id
    }
    set classes [dict create]
    foreach {class types} $conductors {
        set ids [of_types $types]
        dict set classes $class $types
        join_touching $ids
    }
    array unset net_of
    set well_labels {}
    foreach label $labels {
        lassign $label layer x0 y0 x1 y1 name

        # Skip the port names that flattening gives subcell labels
        if {[string first . $name] >= 0 || [string first / $name] >= 0} continue
        set spot [list $x0 $y0 $x1 $y1]
        if {$layer eq "nwell"} {
            lappend well_labels [list $spot $name]
            continue
        }
        set roots {}
        foreach {class types} $classes {
            if {$layer ni $types} continue
            foreach member [of_types $types] {
                lassign $box($member) a b c d
                if {$a <= $x1 && $c >= $x0 && $b <= $y1 && $d >= $y0} {
                    lappend roots [root $member]
                }
            }
        }

        # Refuse a label that would name two nets at once
        set roots [lsort -unique $roots]
        if {[llength $roots] > 1} {
            refuse "label $name on $layer at [place $spot] touches [llength $roots]\
                separate nets"
        }
        foreach root $roots {
            dict set net_of($root) $name 1
        }
    }
}

# Give the label names on the net of an element
proc ringcheck::nets {member} {
    variable net_of
    set root [root $member]
    if {![info exists net_of($root)]} {
        return {}
    }
    return [lsort [dict keys $net_of($root)]]
}

# Find the well of a PMOS
proc ringcheck::wells_of {device} {
    variable wells
    set found {}
    set index 0
    foreach well $wells {
        set hit 0
        foreach gate [dict get $device gates] {
            foreach piece [dict get $well boxes] {
                if {[overlaps $gate $piece]} {
                    set hit 1
                    break
                }
            }
            if {$hit} break
        }
        if {$hit} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# Give the nets of a well, from its labels and the taps in it
proc ringcheck::well_nets {index} {
    variable wells
    variable tap_groups
    variable well_labels
    set well [lindex $wells $index]
    set names {}
    foreach group $tap_groups {
        if {[dict get $group kind] ne "nwell"} continue
        if {[in_well $group $well]} {
            lappend names {*}[nets [dict get $group member]]
        }
    }
    foreach label $well_labels {
        lassign $label spot name
        lassign $spot x0 y0 x1 y1
        foreach piece [dict get $well boxes] {
            lassign $piece a b c d
            if {$a <= $x1 && $c >= $x0 && $b <= $y1 && $d >= $y0} {
                lappend names $name
                break
            }
        }
    }
    return [lsort -unique $names]
}

proc ringcheck::in_well {group well} {
    foreach tap [dict get $group boxes] {
        foreach piece [dict get $well boxes] {
            if {[overlaps $tap $piece]} {
                return 1
            }
        }
    }
    return 0
}

# Judge one tap group as the ring of some start boxes
#
# Gives the reasons that the ring is open, or none for a good ring. The
# contact line is judged by growing every contact of the ring by 0.5 um, so
# any gap over 1.0 um between contacts lets the flood through.
proc ringcheck::judge {group starts net} {
    variable contact_grow
    set reasons {}
    if {[escapes [dict get $group boxes] $starts]} {
        lappend reasons "diffusion gap"
    }
    set grown {}
    foreach contact [dict get $group contacts] {
        lappend grown [grow $contact $contact_grow]
    }
    if {[llength $grown] == 0 || [escapes $grown $starts]} {
        lappend reasons "contact gap"
    }
    if {$net ne "" && $net ni [nets [dict get $group member]]} {
        lappend reasons "no contact to $net"
    }
    return $reasons
}

# Tell whether an open group still counts as the ring of a device
#
# An open ring has no hole to measure, so its inner edge is taken as its
# bounding box less its band width, and the band width as the one that a
# rectangular band of the group's area would have, to the nearest step.
proc ringcheck::near_open {group device_box} {
    variable reach
    lassign [dict get $group box] x0 y0 x1 y1
    set perimeter [expr {($x1 - $x0) + ($y1 - $y0)}]
    set area [area [dict get $group boxes]]
    set root [expr {max(0.0, double($perimeter) * $perimeter - 4.0 * $area)}]
    set band [expr {round(($perimeter - sqrt($root)) / 4.0)}]
    return [contains [grow $device_box [expr {$reach + $band}]] [dict get $group box]]
}

# Look for the ring of one device among the tap groups of its kind
#
# A good ring is closed within 5 um of the device on every side, which a flood
# from the device held to that window proves. Gives good, missing, or open with
# a list of group indices and their reasons.
proc ringcheck::ring_of {device kind net {well {}}} {
    variable tap_groups
    variable reach
    set device_box [dict get $device box]
    set window [grow $device_box $reach]
    set opens {}
    set index 0
    foreach group $tap_groups {
        set here $index
        incr index
        if {[dict get $group kind] ne $kind} continue
        if {![contains [dict get $group box] $device_box]} continue
        if {$well ne "" && ![in_well $group $well]} continue

        # Pass over a closed ring further out, and an open one that is far
        if {[escapes [dict get $group boxes] [list $device_box] $window]} {
            if {![escapes [dict get $group boxes] [list $device_box]]} continue
            if {![near_open $group $device_box]} continue
        }
        set reasons [judge $group [list $device_box] $net]
        if {[llength $reasons] == 0} {
            return good
        }
        lappend opens $here $reasons
    }
    if {[llength $opens] > 0} {
        return [list open $opens]
    }
    return missing
}

proc ringcheck::place {area} {
    variable step_um
    set text {}
    foreach value $area {
        lappend text [format %.3f [expr {$value * $step_um}]]
    }
    return [join $text]
}

# Run the device rules, and the domain rule for a block, and sort the findings
proc ringcheck::findings {domain_rule} {
    variable devices
    variable tap_groups
    variable wells
    variable reach
    set found {}
    set opened {}
    set missing_nmos {}
    set domain {}
    set number -1

    # Read the net of each well that holds a PMOS
    set well_net [dict create]
    foreach device $devices {
        if {[dict get $device kind] ne "p"} continue
        foreach index [wells_of $device] {
            if {[dict exists $well_net $index]} continue
            set names [well_nets $index]
            dict set well_net $index $names
            set where [place [dict get [lindex $wells $index] box]]
            if {[llength $names] == 0} {
                lappend found [list well $where "well has no net at $where"]
            } elseif {[llength $names] > 1} {
                lappend found [list well $where "well has several nets ([join $names]) at $where"]
            }
        }
    }

    # Check the ring of every device
    foreach device $devices {
        incr number
        set where [place [dict get $device box]]
        if {[dict get $device kind] eq "n"} {
            set kind pplus
            set net VSS
            set well {}
            set names VSS
        } else {
            set kind nwell
            set homes [wells_of $device]
            if {[llength $homes] == 0} {
                lappend found [list well $where "well has no n-well under the pmos at $where"]
            } elseif {[llength $homes] > 1} {
                lappend found [list well $where "well has [llength $homes] separate n-wells under the pmos at $where"]
            }
            if {[llength $homes] != 1} {
                lappend found [list nwell $where "nwell ring missing around pmos at $where"]
                if {[dict get $device thick]} {
                    lappend domain $number
                }
                continue
            }
            set well [lindex $wells [lindex $homes 0]]
            set names [dict get $well_net [lindex $homes 0]]
            set net [expr {[llength $names] == 1 ? [lindex $names 0] : ""}]
        }

        # Leave thick PMOS on a VCCD well out of the pin domain
        #
        # A PMOS whose well net is missing or not single stays in, so the
        # domain ring is still asked for.
        if {[dict get $device thick] && !($kind eq "nwell" && $names eq "VCCD")} {
            lappend domain $number
        }

        set verdict [ring_of $device $kind $net $well]
        switch -- [lindex $verdict 0] {
            missing {
                set name [expr {$kind eq "pplus" ? "nmos" : "pmos"}]
                lappend found [list $kind $where "$kind ring missing around $name at $where"]
                if {$kind eq "pplus"} {
                    lappend missing_nmos $number
                }
            }
            open {
                foreach {index reasons} [lindex $verdict 1] {
                    set ring [place [dict get [lindex $tap_groups $index] box]]
                    lappend found [list $kind $ring "$kind ring open ([join $reasons {, }]) at $ring"]
                    lappend opened $index
                }
            }
        }
    }

    # Check the pin domain ring of a block
    #
    # The missing domain ring is reported once. It is left out when every
    # device of the domain is an NMOS already reported without its p+ ring and
    # one ring within 5 um of each of them would enclose them all, because
    # that ring is the domain ring too (a lone NMOS gives exactly one finding).
    if {$domain_rule && [llength $domain] > 0} {
        set starts {}
        foreach number $domain {
            lappend starts [dict get [lindex $devices $number] box]
        }
        set domain_box [bbox $starts]
        set opens {}
        set good 0
        set index 0
        foreach group $tap_groups {
            set here $index
            incr index
            if {[dict get $group kind] ne "pplus"} continue
            if {![contains [dict get $group box] $domain_box]} continue
            set reasons [judge $group $starts VSS]
            if {[llength $reasons] == 0} {
                set good 1
                break
            }
            lappend opens $here $reasons
        }
        if {!$good && [llength $opens] > 0} {
            foreach {index reasons} $opens {
                if {$index in $opened} continue
                set ring [place [dict get [lindex $tap_groups $index] box]]
                lappend found [list domain $ring "domain ring open ([join $reasons {, }]) at $ring"]
            }
        } elseif {!$good} {
            set shared 1
            foreach number $domain {
                set device_box [dict get [lindex $devices $number] box]
                if {$number ni $missing_nmos
                        || ![contains [grow $device_box $reach] $domain_box]} {
                    set shared 0
                }
            }
            if {!$shared} {
                set where [place $domain_box]
                lappend found [list domain $where "domain ring missing around the pin domain at $where"]
            }
        }
    }

    # Sort by kind, then place, then text
    set keyed {}
    foreach item [lsort -unique $found] {
        lassign $item kind where text
        lappend keyed [list $kind {*}$where $text]
    }
    set keyed [lsort -dictionary -index 5 $keyed]
    foreach position {4 3 2 1} {
        set keyed [lsort -real -index $position $keyed]
    }
    set keyed [lsort -index 0 $keyed]
    set lines {}
    foreach item $keyed {
        lappend lines [lindex $item 5]
    }
    return $lines
}

proc ringcheck::count {number noun} {
    if {$number == 1} {
        return "1 $noun"
    }
    return "$number ${noun}s"
}

proc ringcheck::main {arguments} {
    variable devices
    variable tap_groups
    variable default_blocks
    set blocks $default_blocks
    if {[lindex $arguments 0] eq "-blocks" && [llength $arguments] == 3} {
        set blocks [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts "ringcheck: usage: tclsh checks/ringcheck.tcl ?-blocks LIST? FILE.mag"
        return 2
    }
    set path [lindex $arguments 0]
    puts "ringcheck: reading $path"
    if {[catch {
        set cell [cell_name $path]
        set domain_rule [expr {$cell in [read_blocks $blocks]}]
        if {$domain_rule} {
            puts "ringcheck: device and domain rules, since $cell is listed in $blocks"
        } else {
            puts "ringcheck: device rules only, since $cell is not listed in $blocks"
        }
        read_layout $path
        connect
        set lines [findings $domain_rule]
    } message options]} {
        if {[dict get $options -errorcode] eq "RINGCHECK"} {
            puts "ringcheck: cannot check: $message"
        } else {
            puts "ringcheck: cannot check $path, the check stopped: $message"
        }
        return 2
    }
    puts "ringcheck: [count [llength $devices] device], [count [llength $tap_groups] {tap group}]"
    foreach line $lines {
        puts "ringcheck: $line"
    }
    if {[llength $lines] > 0} {
        puts "ringcheck: $path has [count [llength $lines] finding]"
        return 1
    }
    puts "ringcheck: $path is clean"
    return 0
}

exit [ringcheck::main $argv]
