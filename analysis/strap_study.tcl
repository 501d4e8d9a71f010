# R0 strap study

# Usage: tclsh analysis/strap_study.tcl [OUTPUT.rst]
set project [file normalize [file join [file dirname [info script]] ..]]

namespace eval strap {
    variable factor 1.5

    # corner, temperature, supply and trip of each point
    variable points {
        {fs_rlow -40 5.5 vih}
        {sf_rhigh 85 2.0 vil}
        {sf_rhigh 85 5.5 vil}
    }
}

# Give back the committed straps of receiver/straps.tcl
proc strap::committed {path} {
    if {[catch {open $path} channel]} {
        error "strap: cannot read the straps: $path"
    }
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    set status [catch {interp eval $reader $text} message]
    if {!$status && [interp eval $reader {info exists r0_straps}]} {
        set straps [interp eval $reader {set r0_straps}]
    }
    interp delete $reader
    if {$status} {
        error "strap: $path does not read as Tcl: $message"
    }
    if {![info exists straps]} {
        error "strap: $path sets no r0_straps"
    }
    if {[catch {llength $straps}] || [llength $straps] != 14 || [lindex $straps 0] ne "coarse"} {
        error "strap: $path must name the coarse segment first and then six fine segments"
    }
    foreach {segment strap} $straps {
        if {$strap ni {open shorted}} {
            error "strap: $path gives the strap of $segment as '$strap', not open or shorted"
        }
    }
    if {[lindex $straps 1] ne "open"} {
        error "strap: $path must leave the coarse strap open, since the study shorts it"
    }
    return $straps
}

# Give back every strap position, by name, in the order of the table
#
# The position with as many shorted fine segments as the committed straps
# keeps their pattern, and the others short the last fine segments.
proc strap::positions {straps} {
    set committed {}
    foreach {segment strap} [lrange $straps 2 end] {
        lappend committed $strap
    }
    set count [llength [lsearch -all -exact $committed shorted]]
    set found [dict create]
    for {set shorted 0} {$shorted <= 6} {incr shorted} {
        set fines [concat [lrepeat [expr {6 - $shorted}] open] [lrepeat $shorted shorted]]
        if {$shorted == $count} {
            set fines $committed
        }
        dict set found fine_$shorted [dict create coarse open fines $fines]
    }
    dict set found coarse [dict create coarse shorted fines $committed]
    return $found
}

proc strap::committed_name {straps} {
    set count [llength [lsearch -all -exact [lrange $straps 2 end] shorted]]
    return fine_$count
}

# Give back the straps that receiver/parts.tcl can write for a position
#
# The first R0 array holds the coarse segment and the first fine one, and the
# second array the other five fine segments. The generator refuses a strap
# pattern that joins the two taps of an array, so an array whose every
# segment is shorted is written with its straps open, and the schematic copy
# joins its taps instead. The joins are given as the net that is renamed and
# the net that it joins.
proc strap::buildable {position} {
    set coarse [dict get $position coarse]
    set fines [dict get $position fines]
    set joins {}
    if {$coarse eq "shorted" && [lindex $fines 0] eq "shorted"} {
        set coarse open
        lset fines 0 open
        lappend joins C A
    }
    if {[lsort -unique [lrange $fines 1 end]] eq "shorted"} {
        set fines [concat [lindex $fines 0] [lrepeat [expr {[llength $fines] - 1}] open]]
        lappend joins C B
    }
    if {[llength $joins] > 2} {
        error "strap: a position that shorts all of R0 cannot be run"
    }
    return [list [dict create coarse $coarse fines $fines] $joins]
}

# Write a strap file for receiver/parts.tcl
proc strap::straps_text {straps position} {
    set text "# R0 option straps of one study position\n\nset r0_straps {\n"
    append text "    coarse [dict get $position coarse]\n"
    foreach {segment -} [lrange $straps 2 end] strap [dict get $position fines] {
        append text "    $segment $strap\n"
    }
    append text "}\n"
    return $text
}

# Give back the schematic with the taps of the joined arrays on one net
proc strap::schematic {text joins} {
    foreach instance {XR0C XR0F} {
        if {[regexp -all -line "^$instance " $text] != 1} {
            error "strap: the schematic must have exactly one line of $instance"
        }
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(XR0[CF]) (\S+) (\S+) (.*)$} $line -> instance first second rest]} {
            foreach {net into} $joins {
                set first [expr {$first eq $net ? $into : $first}]
                set second [expr {$second eq $net ? $into : $second}]
            }
            set line "$instance $first $second $rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Give back the segment lengths of every resistor cell of a parts netlist
#
# Dummies are left out, and a bypassed segment is kept, so the lengths do not
# depend on the straps.
proc strap::segments {text} {
    set found [dict create]
    set cell ""
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            dict set found $cell {}
        } elseif {[regexp {^\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp {^XR\d+ .* L=([0-9.]+)\s*$} $line -> length]} {
            dict lappend found $cell $length
        }
    }
    foreach {cell count} {olitrip_receiver_r0c 2 olitrip_receiver_r0f 5 olitrip_receiver_r1 1} {
        if {![dict exists $found $cell] || [llength [dict get $found $cell]] != $count} {
            error "strap: the parts netlist must give $cell $count segments"
        }
    }
    return $found
}

# Give back the pull-up length of a trip at one position, in um
#
# The rising trip is set by R0 alone, because M2 shorts R1 while OUT is low,
# and the falling trip by R0 + R1.
proc strap::pull_up {segments position figure} {
    set length 0
    lassign [dict get $segments olitrip_receiver_r0c] coarse first
    if {[dict get $position coarse] eq "open"} {
        set length $coarse
    }
    set fines [concat $first [dict get $segments olitrip_receiver_r0f]]
    foreach fine $fines strap [dict get $position fines] {
        if {$strap eq "open"} {
            set length [expr {$length + $fine}]
        }
    }
    if {$figure eq "vil"} {
        set length [expr {$length + [dict get $segments olitrip_receiver_r1]}]
    }
    return $length
}

# Read the limit of the vih and vil rows from the limits file
proc strap::limits {path} {
    if {[catch {open $path} channel]} {
        error "strap: cannot read the limits: $path"
    }
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {{[[} \x02} $block] \x02] 0]
        if {![regexp -line {^name = "(\w+)"\s*$} $block -> name] || $name ni {vih vil}} {
            continue
        }
        set bound [expr {$name eq "vih" ? "max" : "min"}]
        if {![regexp -line "^$bound = (\\S+)\\s*\$" $block -> value]
                || ![string is double -strict $value]} {
            error "strap: the $name row of $path gives no $bound as a number"
        }
        dict set found $name $value
    }
    foreach name {vih vil} {
        if {![dict exists $found $name]} {
            error "strap: $path has no $name row"
        }
    }
    return $found
}

# Give back the run log of one position at one point
proc strap::log_path {folder name point} {
    lassign $point corner temp vdd
    set where ${corner}_temp_[format %.1f $temp]_vdd_$vdd
    return [file join $folder $name $corner spec trip $where run.log]
}

# Read the trips from the run logs, keyed by position and point
#
# signoff sim prints five digits, so the logs of the bench itself are read,
# which hold six.
proc strap::figures {folder names} {
    variable points
    set found [dict create]
    foreach name $names {
        set index 0
        foreach point $points {
            lassign $point corner temp vdd figure
            set log [log_path $folder $name $point]
            if {[catch {open $log} channel]} {
                error "strap: cannot read the log of $name at $corner, $temp C, $vdd V: $log"
            }
            set text [read $channel]
            close $channel
            set lines [regexp -all -inline -line "^$figure = (\\S+)\$" $text]
            if {[llength $lines] != 2} {
                error "strap: $log prints $figure [expr {[llength $lines] / 2}] times, not once"
            }
            set value [lindex $lines 1]
            if {![string is double -strict $value]} {
                error "strap: $log prints $figure = '$value', which is not a number"
            }
            dict set found $name $index $value
            incr index
        }
    }
    return $found
}

# Build the table of every point and judge the coarse move of each row
#
# n Vt is the change of the trip per e-fold of its pull-up between no fine
# segment and all six shorted. A row's margin is the least of its points at
# the committed straps, and the coarse move is taken at that point.
proc strap::judge {found positions committed segments limits} {
    variable points
    variable factor
    set tables {}
    set index 0
    foreach point $points {
        set figure [lindex $point 3]
        set pull_ups [dict create]
        foreach name [dict keys $positions] {
            if {![dict exists $found $name $index]} {
                error "strap: no $figure from $name at [lrange $point 0 2]"
            }
            dict set pull_ups $name [pull_up $segments [dict get $positions $name] $figure]
        }
        set spread [expr {log([dict get $pull_ups fine_0] / double([dict get $pull_ups fine_6]))}]
        set nvt [expr {([dict get $found fine_6 $index] - [dict get $found fine_0 $index]) / $spread}]
        set rows {}
        set previous ""
        foreach name [dict keys $positions] {
            set neighbour [expr {$name eq "coarse" ? $committed : $previous}]
            set trip [dict get $found $name $index]
            set ratio [expr {100.0 * [dict get $pull_ups $name] / [dict get $pull_ups $committed]}]
            set step ""
            set estimate ""
            if {$neighbour ne ""} {
                set step [expr {($trip - [dict get $found $neighbour $index]) * 1000}]
                set estimate [expr {$nvt * 1000 * log([dict get $pull_ups $neighbour] \
                                                     / double([dict get $pull_ups $name]))}]
            }
            lappend rows [list $name $ratio $trip $step $estimate]
            set previous $name
        }
        lappend tables [list $point [expr {$nvt * 1000}] $rows]
        incr index
    }

    # Judge the coarse move at the least margin of each row
    #
    # Only a row whose trip the move carries towards its limit is judged,
    # because a move away from the limit can never take that row out of the
    # window. At least one row must be judged.
    set verdicts {}
    set misses 0
    set judged 0
    foreach figure {vih vil} {
        set least ""
        set index 0
        foreach point $points {
            if {[lindex $point 3] eq $figure} {
                set trip [dict get $found $committed $index]
                set limit [dict get $limits $figure]
                set margin [expr {($figure eq "vih" ? $limit - $trip : $trip - $limit) * 1000}]
                if {$least eq "" || $margin < [lindex $least 1]} {
                    set least [list $index $margin]
                }
            }
            incr index
        }
        if {$least eq ""} {
            continue
        }
        lassign $least index margin
        set move [expr {([dict get $found coarse $index] - [dict get $found $committed $index]) * 1000}]
        set needed [expr {$factor * $margin}]
        set towards [expr {$figure eq "vih" ? $move > 0 : $move < 0}]
        if {!$towards} {
            set state away
        } elseif {abs($move) > $needed} {
            set state met
            incr judged
        } else {
            set state short
            incr judged
            incr misses
        }
        lappend verdicts [list $figure [lindex $points $index] $margin $move $needed $state]
    }
    if {$judged == 0} {
        incr misses
    }
    return [list $tables $verdicts $misses]
}

# Give back the label of a position for the tables
proc strap::label {name committed} {
    if {$name eq "coarse"} {
        return [list shorted "as committed"]
    }
    set count [string range $name 5 end]
    if {$name eq $committed} {
        append count " (committed)"
    }
    return [list open $count]
}

proc strap::number {value format} {
    if {$value eq ""} {
        return ""
    }
    return [format $format $value]
}

proc strap::sentence {verdict} {
    variable factor
    lassign $verdict figure point margin move needed state
    lassign $point corner temp vdd
    set edge [expr {$figure eq "vih" ? "rising" : "falling"}]
    set text "Shorting the coarse strap moved the $edge trip by [format %+.1f $move] mV at\n"
    append text "$corner, $temp C, $vdd V, where its margin is [format %.1f $margin] mV. "
    switch $state {
        met {
            append text "That is more than\n[format %.1f $needed] mV, $factor times the margin.\n"
        }
        short {
            append text "That is not more than\n[format %.1f $needed] mV, $factor times the margin.\n"
        }
        away {
            append text "The move is away from\nthe limit, so it cannot take the trip out of the window, and the row is\nnot judged.\n"
        }
    }
    return $text
}

# Write the tables as a generated document
proc strap::document {path tables verdicts misses committed stamp} {
    variable factor
    set text "R0 strap study\n==============\n\n"
    append text ".. Generated by analysis/strap_study.tcl ($stamp). Do not edit.\n\n"
    append text "R0 is an option chain of one coarse segment and six fine segments, with\n"
    append text "the straps in ``receiver/straps.tcl``. This run moved the straps through\n"
    append text "every position on the receiver's schematic: no fine segment to all six\n"
    append text "shorted with the coarse strap open, and the coarse strap shorted with the\n"
    append text "committed fine straps. Each position ran the trip bench at fs_rlow, -40 C,\n"
    append text "5.5 V, where the rising trip is highest, and at sf_rhigh, 85 C, where the\n"
    append text "falling trip is lowest. You can repeat the run with ``make strap-study``.\n\n"
    append text "The pull-up is R0 for the rising trip and R0 + R1 for the falling trip,\n"
    append text "from the drawn segment lengths, as a share of its committed value. The\n"
    append text "step is the move from the position above, and the shorted coarse strap is\n"
    append text "compared with the committed straps. The estimate is n Vt ln(R / R') for\n"
    append text "the same move, with n Vt taken from this run as the change of the trip per\n"
    append text "e-fold of its pull-up between no fine segment and all six shorted.\n\n"
    append text "Note that ``receiver/parts.tcl`` cannot write all six fine straps\n"
    append text "shorted. The first R0 array (``olitrip_receiver_r0c``) holds the coarse\n"
    append text "segment and the first fine one, and the second (``olitrip_receiver_r0f``)\n"
    append text "the other five, and the resarray generator refuses straps that join the\n"
    append text "two taps of an array. For that position the study writes the second\n"
    append text "array's straps open and joins its taps in the schematic copy.\n"
    foreach table $tables {
        lassign $table point nvt rows
        lassign $point corner temp vdd figure
        set edge [expr {$figure eq "vih" ? "Rising" : "Falling"}]
        set title "$edge trip at $corner, $temp C, $vdd V"
        append text "\n$title\n[string repeat - [string length $title]]\n\n"
        append text "n Vt is [format %.1f $nvt] mV. Trips are in V, steps and estimates in mV.\n\n"
        append text ".. list-table::\n   :header-rows: 1\n\n"
        foreach cell {"coarse strap" "fine segments shorted" "pull-up (%)" trip step estimate} {
            append text [expr {$cell eq "coarse strap" ? "   * - " : "     - "}] $cell \n
        }
        foreach row $rows {
            lassign $row name ratio trip step estimate
            lassign [label $name $committed] coarse fines
            set cells [list $coarse $fines [format %.1f $ratio] $trip \
                           [number $step %+.2f] [number $estimate %+.2f]]
            foreach cell $cells marker {"   * -" "     -" "     -" "     -" "     -" "     -"} {
                append text [string trimright "$marker $cell"] \n
            }
        }
    }
    append text "\nCoarse move\n-----------\n\n"
    append text "Each row's margin is taken at the committed straps of this run, at the\n"
    append text "point where it is least. The coarse move must carry a trip more than\n"
    append text "$factor times that margin towards its limit, so that the strap fault leaves the\n"
    append text "window with room to spare.\n"
    foreach verdict $verdicts {
        append text "\n" [sentence $verdict]
    }
    if {$misses == 0} {
        append text "\nThe coarse move met this rule.\n"
    } else {
        append text "\nThe coarse move did not meet this rule.\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the trip bench at one position, one corner at a time
#
# signoff sim exits 1 when a row is missed, which a strap move is meant to
# do, so its status is kept in the run's output file and the logs decide.
proc strap::simulate {folder name} {
    variable points
    set groups [dict create]
    foreach point $points {
        lassign $point corner temp vdd
        dict lappend groups "$corner $temp" $vdd
    }
    set config [file join $folder $name strap.toml]
    dict for {group supplies} $groups {
        lassign $group corner temp
        set out [file join $folder $name $corner]
        catch {exec signoff sim $config trip --schematic --corner $corner --samples 0 -j 2 \
                   --out $out --at temp=$temp --at vdd=[join [lsort -unique $supplies] ,] 2>@1} output
        set channel [open [file join $folder $name $corner.out] w]
        puts $channel $output
        close $channel
    }
}

proc strap::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc strap::main {project arguments} {
    variable points
    set output [file join $project doc strap_study.rst]
    if {[llength $arguments] > 0} {
        set output [file normalize [lindex $arguments 0]]
    }
    cd $project
    set folder [file join build strap]
    file delete -force $folder

    # Read the straps, the segment lengths and the limits
    if {[catch {
        set straps [committed receiver/straps.tcl]
        set channel [open receiver/parts.spice]
        set segments [segments [read $channel]]
        close $channel
        set limits [limits signoff/receiver.limits.toml]
        set channel [open receiver/olitrip_receiver.spice]
        set top [read $channel]
        close $channel
    } message]} {
        puts $message
        return 2
    }
    set positions [positions $straps]
    set committed [committed_name $straps]

    # Write and run every position
    foreach name [dict keys $positions] {
        set position [dict get $positions $name]
        set place [file join $folder $name]
        file mkdir $place
        lassign [buildable $position] built joins
        write [file join $place straps.tcl] [straps_text $straps $built]
        if {[catch {exec tclsh receiver/parts.tcl [file join $place parts.spice] \
                        [file join $place straps.tcl] 2>@1} message]} {
            puts "strap: receiver/parts.tcl failed at $name: $message"
            return 2
        }
        if {[catch {schematic $top $joins} text]} {
            puts $text
            return 2
        }
        write [file join $place olitrip_receiver.spice] $text
        set config "include = \"signoff/receiver.limits.toml\"\nname = \"strap_$name\"\n\n"
        append config "\[\[cell\]\]\nname = \"olitrip_receiver\"\nlayout = \"\"\n"
        append config "schematic = \"$place/olitrip_receiver.spice\"\n\n"
        append config "\[\[bench\]\]\nname = \"trip\"\ndeck = \"benches/trip.sp\"\n"
        write [file join $place strap.toml] $config
        puts "strap: running $name, coarse strap [dict get $position coarse],\
              fine straps [dict get $position fines]"
        simulate $folder $name
    }

    # Read and judge the trips
    if {[catch {figures $folder [dict keys $positions]} found]} {
        puts $found
        return 2
    }
    if {[catch {judge $found $positions $committed $segments $limits} judged]} {
        puts $judged
        return 2
    }
    lassign $judged tables verdicts misses
    foreach table $tables {
        lassign $table point nvt rows
        puts [format "strap: %s at %s, %s C, %s V, n Vt %.1f mV" [lindex $point 3] \
                  [lindex $point 0] [lindex $point 1] [lindex $point 2] $nvt]
        foreach row $rows {
            lassign $row name ratio trip step estimate
            puts [format "strap:   %-8s pull-up %5.1f%%  %-8s step %7s  estimate %7s mV" $name \
                      $ratio $trip [number $step %+.2f] [number $estimate %+.2f]]
        }
    }
    set commit [string trim [exec git -C $project rev-parse --short HEAD]]
    set stamp "run of [clock format [clock seconds] -format %Y-%m-%d] at commit $commit"
    document $output $tables $verdicts $misses $committed $stamp
    puts "strap: wrote $output"
    foreach verdict $verdicts {
        puts "strap: [string map {\n { }} [string trim [sentence $verdict]]]"
    }
    if {$misses > 0} {
        puts "strap: the coarse move does not take a trip more than 1.5 times its margin towards its limit"
        return 1
    }
    puts "strap: the coarse move takes every trip that it approaches more than 1.5 times its margin towards its limit"
    return 0
}

# Keep exit 1 for the verdict alone
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {strap::main $project $argv} status]} {
        puts "strap: $::errorInfo"
        exit 2
    }
    exit $status
}
