# Guard-ring generator tests

source [file join [file dirname [info script]] setup.tcl]
set generator guardring
set test_cell test_ring
source [file join $project_root cells ringed_block.tcl]
source [file join $project_root cells ringed_device.tcl]

# Save the edit cell and give back its rects on some layers, in grid steps
proc saved_rects {name layers} {
    set folder [file join $::run_folder guardring]
    file mkdir $folder
    set here [pwd]
    cd $folder
    magic::save $name
    cd $here
    set channel [open [file join $folder $name.mag]]
    set rects {}
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer in $layers && [string match "rect *" $line]} {
            lappend rects [lrange $line 1 end]
        }
    }
    close $channel
    return $rects
}

# Count the pieces of a set of rects and tell whether they close around a point
#
# The plane is cut at every rect edge, and each cell of that grid is covered or
# free. Pieces join through shared sides only, so rects that meet at a corner
# stay apart, and so does the free space that runs past such a corner.
proc loop_of {rects x y} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique [concat $xs [expr {min($x, [tcl::mathfunc::min {*}$xs]) - 1}] \
        [expr {max($x, [tcl::mathfunc::max {*}$xs]) + 1}]]]
    set ys [lsort -integer -unique [concat $ys [expr {min($y, [tcl::mathfunc::min {*}$ys]) - 1}] \
        [expr {max($y, [tcl::mathfunc::max {*}$ys]) + 1}]]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark the covered cells
    set covered [dict create]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} {
                    dict set covered $i,$j 1
                    break
                }
            }
        }
    }

    # Flood one piece from a cell and give back its cells
    set flood {{start state} {
        upvar 1 seen seen columns columns rows rows covered covered
        set piece [list $start]
        set queue [list $start]
        dict set seen $start 1
        while {[llength $queue] > 0} {
            set queue [lassign $queue cell]
            lassign [split $cell ,] i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
                set next $ni,$nj
                if {[dict exists $seen $next] || [dict exists $covered $next] != $state} continue
                dict set seen $next 1
                lappend piece $next
                lappend queue $next
            }
        }
        return $piece
    }}

    # Count the covered pieces
    set seen [dict create]
    set pieces 0
    dict for {cell value} $covered {
        if {![dict exists $seen $cell]} {
            apply $flood $cell 1
            incr pieces
        }
    }

    # Flood the free space from the point and see whether it gets out
    set i [expr {[lsearch -integer -sorted -bisect $xs $x]}]
    set j [expr {[lsearch -integer -sorted -bisect $ys $y]}]
    set seen [dict create]
    set closed 1
    foreach cell [apply $flood $i,$j 0] {
        lassign [split $cell ,] i j
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            set closed 0
        }
    }
    return [list $pieces $closed]
}

# Give back the label texts and the label layers of the edit cell
proc labels {} {
    magic::select top cell
    magic::select area labels
    set found [list [lsort -unique [magic::setlabel text]] [lsort -unique [magic::setlabel layer]]]
    magic::select clear
    return $found
}

test guardring-default-draws {the default ring draws clean} -body {
    list [attempt {}] [drc_count]
} -result {ok 0}

test guardring-default-widths {a p+ ring is 0.23 um wide by default and an n-well ring 0.17 um} -body {
    list [dict get [olitrip::guardring_check {}] width] \
        [dict get [olitrip::guardring_check {kind nwell}] width] \
        [dict get [olitrip::guardring_check {width 0.17}] width]
} -result {0.23 0.17 0.17}

# Draw the lone rings that stood as signed-off sets before the ringed devices
foreach {name params} {
    pplus_min  {kind pplus box {0 0 0.27 1} width 0.17 pitch 0.36}
    pplus_odd  {kind pplus box {0.005 0 3.6 1.235} width 0.295 pitch 0.735}
    pplus_wide {kind pplus box {-5 -3 15 12} width 1 pitch 1}
    nwell_min  {kind nwell box {0 0 1 0.27} width 0.17 pitch 0.36}
    nwell_vccd {kind nwell box {0 0 4 4} width 0.29 pitch 0.5 net VCCD}
    nwell_wide {kind nwell box {0 0 20 8} width 0.8 pitch 1}
} {
    test guardring-lone-$name "the lone $name ring draws clean" -body {
        list [attempt $params] [drc_count]
    } -result {ok 0}
}

# Width
test guardring-width-below-minimum {width just below 0.17 um fails and names width} -body {
    attempt {width 0.165}
} -match glob -result {guardring: parameter width = 0.165 um is below the minimum of 0.17 um}

test guardring-width-odd-steps {a width of an odd count of grid steps draws clean} -body {
    list [attempt {width 0.175}] [drc_count]
} -result {ok 0}

test guardring-width-off-grid {a width off the 5 nm grid fails} -body {
    attempt {width 0.172}
} -match glob -result {guardring: parameter width = 0.172 um is off the 5 nm grid}

# Pitch
test guardring-pitch-below-minimum {pitch just below 0.36 um fails and names pitch} -body {
    attempt {pitch 0.355}
} -match glob -result {guardring: parameter pitch = 0.355 um is below the minimum of 0.36 um}

test guardring-pitch-above-maximum {pitch just above 1.0 um fails} -body {
    attempt {pitch 1.005}
} -match glob -result {guardring: parameter pitch = 1.005 um is above the maximum of 1 um}

test guardring-pitch-at-maximum {pitch at 1.0 um draws clean} -body {
    list [attempt {box {0 0 3.5 2} pitch 1.0}] [drc_count]
} -result {ok 0}

test guardring-pitch-garbled {a pitch that is not a number fails} -body {
    attempt {pitch 0.5u}
} -match glob -result {guardring: parameter pitch = '0.5u' is not a plain decimal number}

# Box
test guardring-minimum-clean {the narrowest box at minimum width and pitch draws clean} -body {
    list [attempt {box {0 0 0.27 1} width 0.17 pitch 0.36}] [drc_count]
} -result {ok 0}

test guardring-box-narrow-x {a box just under 0.27 um wide fails and names box} -body {
    attempt {box {0 0 0.265 1}}
} -match glob -result {guardring: parameter box (width) = 0.265 um is below the minimum of 0.27 um}

test guardring-box-narrow-y {a box just under 0.27 um high fails} -body {
    attempt {box {0 0 1 0.265}}
} -match glob -result {guardring: parameter box (height) = 0.265 um is below the minimum of 0.27 um}

test guardring-hole-below-minimum {a box whose metal1 hole is just under 0.14 um2 fails} -body {
    attempt {box {0 0 0.27 0.725} width 0.17}
} -match glob -result {guardring: parameter box (metal1 hole) = 0.1397 um2 is below the minimum of 0.14 um2}

test guardring-hole-at-minimum {a box whose metal1 hole just passes draws clean} -body {
    list [attempt {box {0 0 0.73 0.27} width 0.17}] [drc_count]
} -result {ok 0}

test guardring-box-short {a box of three coordinates fails} -body {
    attempt {box {0 0 1}}
} -match glob -result {guardring: parameter box = '0 0 1' must be four coordinates x0 y0 x1 y1}

test guardring-box-not-list {a box that is not a list fails} -body {
    attempt [list box "\{0 0 1 1"]
} -match glob -result "guardring: parameter box = '\\{0 0 1 1' must be four coordinates*"

test guardring-box-garbled {a box coordinate that is not a number fails} -body {
    attempt {box {0 0 one 1}}
} -match glob -result {guardring: parameter box (x1) = 'one' is not a plain decimal number}

test guardring-box-off-grid {a box off the 5 nm grid fails} -body {
    attempt {box {0 0 1.002 1}}
} -match glob -result {guardring: parameter box (x1) = 1.002 um is off the 5 nm grid}

test guardring-box-reversed {a box given right to left fails} -body {
    attempt {box {1 0 0 1}}
} -match glob -result {guardring: parameter box = '1 0 0 1' must have x0 below x1 and y0 below y1}

# Kind, net and other keys
test guardring-unknown-kind {a kind the kit lacks fails} -body {
    attempt {kind nokit}
} -match glob -result {guardring: parameter kind = 'nokit' is not one of: pplus, nwell}

test guardring-unknown-key {an unknown key fails and names it} -body {
    attempt {size 2}
} -match glob -result {guardring: unknown parameter 'size'*}

test guardring-odd-pairs {an odd parameter list fails} -body {
    attempt {width}
} -match glob -result {guardring: parameters must be key and value pairs}

test guardring-bad-net {a net that is no SPICE name fails} -body {
    attempt {net 1VDD}
} -match glob -result {guardring: parameter net = '1VDD' must be a letter*}

test guardring-bad-draws-nothing {a bad parameter leaves no cell behind} -body {
    catch {olitrip::guardring test_nothing {width 0.1}}
    expr {"test_nothing" in [cellname list allcells]}
} -result 0

# Netlist and label
test guardring-netlist {the subcircuit has the net as its one port and no device} -body {
    list [olitrip::guardring_netlist test_net {}] \
        [olitrip::guardring_netlist test_net {kind nwell}] \
        [olitrip::guardring_netlist test_net {kind nwell net VCCD}]
} -result [list \
    "* test_net, written by the olitrip generator\n.subckt test_net VSS\n.ends test_net\n" \
    "* test_net, written by the olitrip generator\n.subckt test_net VDD\n.ends test_net\n" \
    "* test_net, written by the olitrip generator\n.subckt test_net VCCD\n.ends test_net\n"]

test guardring-port-labelled {the net is the one port, labelled on metal1} -body {
    olitrip::guardring test_label {kind nwell net VCCD}
    magic::select top cell
    list [magic::port VCCD index] [labels]
} -result {1 {VCCD metal1}}

# Closed loops
test guardring-pplus-loops {diffusion, li and metal1 each close in one piece} -body {
    olitrip::guardring test_loop {box {0 0 2 1.5} width 0.17 pitch 0.36}
    set found {}
    foreach layers {{mvpsubdiff mvpsubdiffcont} {locali mvpsubdiffcont viali} {metal1 viali}} {
        lappend found [loop_of [saved_rects test_loop $layers] 200 150]
    }
    set found
} -result {{1 1} {1 1} {1 1}}

test guardring-nwell-loops {an n-well ring closes, and its well covers ring and box} -body {
    olitrip::guardring test_well {kind nwell box {0 0 3 2} width 0.29 pitch 0.5}
    list [loop_of [saved_rects test_well {mvnsubdiff mvnsubdiffcont}] 300 200] \
        [saved_rects test_well nwell] [drc_count]
} -result {{1 1} {{-124 -124 724 524}} 0}

test guardring-gap-opens {a 5 nm cut through the ring shows as open} -body {
    olitrip::guardring test_gap {box {0 0 2 1.5} width 0.29 pitch 0.5}
    olitrip::box -0.29 0.7 0 0.705
    magic::erase *
    loop_of [saved_rects test_gap {mvpsubdiff mvpsubdiffcont}] 200 150
} -result {1 0}

# Ringed block
test guardring-block-clean {the ringed block draws clean and returns its netlist} -body {
    set netlist [ringed_block test_block {}]
    magic::load test_block
    list [drc_count] [regexp {\.subckt test_block DN1 GN1 DN2 GN2 DP GP VDD VSS\n} $netlist] \
        [regexp -all -line {^X\d+ .* test_block_\w+$} $netlist] [lindex [labels] 0]
} -result {0 1 6 {DN1 DN2 DP GN1 GN2 GP VDD VSS}}

# Ringed devices

# Read each subcell's placed bounding box from the saved block, in um
proc placed_boxes {name} {
    set folder [file join $::run_folder ringed]
    file mkdir $folder
    set here [pwd]
    cd $folder
    magic::load $name
    magic::save $name
    cd $here
    set channel [open [file join $folder $name.mag]]
    set text [read $channel]
    close $channel
    set boxes {}
    foreach {- cell x y} [regexp -all -inline {use (\S+) +\S+\ntimestamp \d+\ntransform 1 0 (-?\d+) 0 1 (-?\d+)\n} $text] {
        lassign [dict get [olitrip::stage_terminals $cell] bbox] x0 y0 x1 y1
        set dx [expr {$x * [olitrip::rule grid]}]
        set dy [expr {$y * [olitrip::rule grid]}]
        dict set boxes [string range $cell [string length $name] end] \
            [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $boxes
}

# Give back the gaps from the device box to the inner edge of the ring
#
# The bounding box of an n-well ring includes its well, so the caller adds the
# well's overhang to the width.
proc ring_gaps {name width} {
    set boxes [placed_boxes $name]
    lassign [dict get $boxes _ring] r0 r1 r2 r3
    lassign [dict get $boxes _mos] d0 d1 d2 d3
    set gaps {}
    foreach gap [list [expr {$d0 - $r0 - $width}] [expr {$d1 - $r1 - $width}] \
                     [expr {$r2 - $width - $d2}] [expr {$r3 - $width - $d3}]] {
        lappend gaps [format %.3f $gap]
    }
    return $gaps
}

test guardring-ringed-nmos {an NMOS in a p+ ring draws clean with the ring as its body} -body {
    set netlist [ringed_device test_ringed_n {ring {kind pplus box {0 0 6 5} width 0.29}
        device {device nfet_g5v0d10v5 w 1 l 0.5 nf 2}}]
    magic::load test_ringed_n
    list [drc_count] [lindex [labels] 0] \
        [regexp {\.subckt test_ringed_n D G S VSS\nX1 D G S VSS test_ringed_n_mos\nX2 VSS test_ringed_n_ring\n} $netlist]
} -result {0 {D G S VSS} 1}

test guardring-ringed-small-box-grows {a box too small for the device grows from its lower left corner} -body {
    ringed_device test_ringed_grow {ring {kind pplus box {0.005 0 3.6 1.235} width 0.295 pitch 0.735}
        device {device nfet_g5v0d10v5 w 1 l 0.5 nf 2}}
    set boxes [placed_boxes test_ringed_grow]
    lassign [dict get $boxes _ring] r0 r1 r2 r3
    set gaps [ring_gaps test_ringed_grow 0.295]
    list [format %.3f [expr {$r0 + 0.295}]] [format %.3f [expr {$r1 + 0.295}]] \
        [format %.3f [expr {$r2 - 0.295}]] [lindex $gaps 1] [lindex $gaps 3] [drc_count]
} -result {0.005 0.000 3.600 0.400 0.400 0}

# Centring rounds up to the grid, so the two gaps of one axis can differ by two steps
test guardring-ringed-large-box-kept {a box larger than the device keeps its corners and centres the device} -body {
    ringed_device test_ringed_keep {ring {kind pplus box {-5 -3 15 12} width 1 pitch 1}
        device {device nfet_g5v0d10v5 w 1 l 0.5 nf 1}}
    set gaps [ring_gaps test_ringed_keep 1]
    list [expr {abs([lindex $gaps 0] - [lindex $gaps 2]) <= 0.0101}] \
        [expr {abs([lindex $gaps 1] - [lindex $gaps 3]) <= 0.0101}] \
        [expr {[lindex $gaps 0] > 5}] [drc_count]
} -result {1 1 1 0}

test guardring-ringed-pmos-vccd {a PMOS in an n-well ring on VCCD shares the ring's well} -body {
    set netlist [ringed_device test_ringed_p {ring {kind nwell box {0 0 1 0.27} width 0.17 pitch 0.36 net VCCD}
        device {device pfet_g5v0d10v5 w 0.42 l 0.5 nf 1}}]
    magic::load test_ringed_p
    list [drc_count] [lindex [labels] 0] [regexp {\.subckt test_ringed_p D G S VCCD\n} $netlist] \
        [ring_gaps test_ringed_p [expr {0.17 + [olitrip::rule nwell_over_ntap_mv]}]]
} -result {0 {D G S VCCD} 1 {0.400 0.400 0.400 0.400}}

test guardring-ringed-wrong-kind {a p+ ring round a PMOS fails} -body {
    catch {ringed_device test_ringed_bad {ring {kind pplus} device {device pfet_g5v0d10v5}}} message
    set message
} -result {ringed_device: a pplus ring guards an NMOS, not pfet_g5v0d10v5}

test guardring-ringed-missing-device {a ringed device without its device dict fails} -body {
    catch {ringed_device test_ringed_bad {ring {kind pplus}}} message
    set message
} -result {ringed_device: parameters must be a ring dict and a device dict, not 'ring {kind pplus}'}

test guardring-ringed-garbled {a garbled parameter list fails} -body {
    catch {ringed_device test_ringed_bad "ring \{kind"} message
    set message
} -match glob -result {ringed_device: parameters must be a ring dict and a device dict, not *}

test guardring-ringed-bad-width {a ring parameter below its minimum fails and names it} -body {
    catch {ringed_device test_ringed_bad {ring {kind pplus width 0.165} device {}}} message
    set message
} -result {guardring: parameter width = 0.165 um is below the minimum of 0.17 um}

finish
