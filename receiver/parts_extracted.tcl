# Extracted receiver parts

# The parts are drawn and extracted one by one, without placement or routing,
# so the joined netlist carries fixed capacitors in place of the routing.
set project [file normalize [file join [file dirname [info script]] ..]]
cd $project

namespace eval extracted {
    variable folder build/parts_extracted
    variable timer /usr/bin/time
    variable cores 2
    variable node_a_stand_in 20
    variable net_stand_in 10
}

# Stop with a reason
proc extracted::stop {message} {
    puts "parts-extracted: $message"
    exit 1
}

# Run a command under the timer with its output in a log, and give back its
# user and system seconds
proc extracted::timed {name command log {input ""}} {
    variable timer
    set seconds_file [file rootname $log].time
    file delete -force $seconds_file
    set redirect [list >& $log]
    if {$input ne ""} {
        lappend redirect << $input
    }
    if {[catch {exec $timer -f "%U %S" -o $seconds_file {*}$command {*}$redirect} message]} {
        return -code error "$name failed, see $log: [lindex [split $message \n] 0]"
    }
    set channel [open $seconds_file]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^([0-9]+\.[0-9]+) ([0-9]+\.[0-9]+)$} $text -> user system]} {
        return -code error "the timer wrote '$text' for $name in $seconds_file"
    }
    return [expr {$user + $system}]
}

# Read a file whole
proc extracted::read_file {path} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Give back the ports of a subcircuit in a netlist, or raise an error
proc extracted::ports_of {text cell path} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    return -code error "$path has no subcircuit $cell"
}

# Write the scratch configuration that lists the parts as cells
proc extracted::write_config {path root cells} {
    set quoted {}
    foreach cell $cells {
        lappend quoted "\"$cell\""
    }
    set channel [open $path w]
    puts $channel "# Receiver parts for extraction, written by make parts-extracted"
    puts $channel ""
    puts $channel "kind = \"analog\""
    puts $channel "kit = \"sky130\""
    foreach {name process vdd temp rescap} {
        tt tt 3.7 25 {}
        ss ss 2.0 -40 high
        ff ff 5.5 85 low
    } {
        puts $channel "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\""
        puts $channel "vdd = $vdd\ntemp = $temp"
        if {$rescap ne ""} {
            puts $channel "res = \"$rescap\"\ncap = \"$rescap\""
        }
    }
    puts $channel "\n\[library\]"
    puts $channel "cells = \[[join $quoted {, }]\]"
    puts $channel "layout = \"$root/build/gds/{cell}.gds\""
    puts $channel "schematic = \"$root/build/netlist/{cell}.spice\""
    puts $channel "parasitics = \"rc\""
    close $channel
}

# Sum the wiring capacitance on one port of an extracted part in fF
#
# Magic names the pieces of a port PORT__label..., so every capacitor with a
# node of that name counts, coupling capacitors included.
proc extracted::port_wiring {text port} {
    set sum 0.0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase C* [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        foreach node [lrange $words 1 2] {
            if {$node eq $port || [string match ${port}__* $node]} {
                set sum [expr {$sum + [scan [lindex $words 3] %g] * 1e15}]
                break
            }
        }
    }
    return $sum
}

proc extracted::main {} {
    variable folder
    variable timer
    variable cores
    variable node_a_stand_in
    variable net_stand_in
    global project

    # Check the tools and inputs
    foreach tool {magic signoff} {
        if {[auto_execok $tool] eq ""} {
            stop "$tool is not on the path"
        }
    }
    if {![file executable $timer]} {
        stop "$timer is missing (Debian package time)"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        stop "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        stop "cannot read the Magic rc file $rcfile"
    }
    set schematic receiver/olitrip_receiver.spice
    foreach path [list $schematic receiver/partlist.tcl receiver/drawn_parts.tcl cells/build.tcl] {
        if {![file readable $path]} {
            stop "$path is missing"
        }
    }

    # Read the part list
    if {[catch {source receiver/partlist.tcl} message]} {
        stop $message
    }
    set cells {}
    foreach {generator cell params} $parts {
        lappend cells $cell
    }

    # Clear the folder
    file delete -force $folder
    file mkdir $folder
    set root [file join $project $folder]

    # Draw the parts
    #
    # Magic exits 0 after an error in a script named on its command line, so
    # the script is fed on stdin inside a catch, as in make cells.
    puts "parts-extracted: drawing [llength $cells] parts into $folder/build"
    set script "set primitives_file receiver/drawn_parts.tcl\nset build_root [list $root]\n"
    append script {if {[catch {source cells/build.tcl} message]} {puts "build: $message"; exit 1}}
    append script \n
    set status [catch {timed drawing [list magic -dnull -noconsole -rcfile $rcfile] \
                           $folder/draw.log $script} drawing]
    foreach line [split [read_file $folder/draw.log] \n] {
        if {[string match build:* $line]} {
            puts "parts-extracted: $line"
        }
    }
    if {$status} {
        stop $drawing
    }
    foreach cell $cells {
        foreach path [list build/gds/$cell.gds build/netlist/$cell.spice] {
            if {![file isfile [file join $folder $path]]} {
                stop "the drawing left no $folder/$path"
            }
        }
    }
    puts "parts-extracted: drawing took [format %.2f $drawing] CPU s"

    # Extract the parts through signoff
    set config $folder/parts.toml
    write_config $config $folder $cells
    puts "parts-extracted: extracting the parts with parasitics = \"rc\" from $config"
    if {[catch {timed extraction [list signoff extract -j $cores --out $folder/signoff \
                                      --to $folder/netlists $config] \
                    $folder/extract.log} extraction]} {
        stop $extraction
    }
    puts "parts-extracted: extraction took [format %.2f $extraction] CPU s"

    # Check each extracted part against its schematic
    set netlists {}
    foreach cell $cells {
        set path $folder/netlists/$cell.spice
        if {[catch {
            set text [read_file $path]
            set ports [ports_of $text $cell $path]
            set wanted [ports_of [read_file $folder/build/netlist/$cell.spice] $cell \
                            $folder/build/netlist/$cell.spice]
        } message]} {
            stop $message
        }
        if {$ports ne $wanted} {
            stop "$path gives $cell the ports '$ports', not '$wanted' of its schematic"
        }
        dict set netlists $cell [dict create text $text ports $ports]
    }

    # Take the receiver subcircuit from the schematic
    set text [read_file $schematic]
    set start [regexp -inline -indices -line {^\.subckt olitrip_receiver IN OUT VDD VSS\s*$} $text]
    set end [regexp -inline -indices -line {^\.ends olitrip_receiver\s*$} $text]
    if {$start eq "" || $end eq ""} {
        stop "$schematic has no subcircuit olitrip_receiver IN OUT VDD VSS"
    }
    set body [string range $text [lindex $start 0 0] [expr {[lindex $end 0 0] - 1}]]

    # List the inner nets and add up node A's wiring in the parts
    set nets {}
    set node_a 0.0
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $words 0]]} {
            continue
        }
        set cell [lindex $words end]
        if {![dict exists $netlists $cell]} {
            stop "$schematic instantiates $cell, which is not a part"
        }
        set nodes [lrange $words 1 end-1]
        set ports [dict get $netlists $cell ports]
        if {[llength $nodes] != [llength $ports]} {
            stop "[lindex $words 0] of $schematic has [llength $nodes] nodes for the\
                [llength $ports] ports of $cell"
        }
        foreach node $nodes port $ports {
            if {$node ni {IN VDD VSS} && $node ni $nets} {
                lappend nets $node
            }
            if {$node eq "A"} {
                set node_a [expr {$node_a + [port_wiring [dict get $netlists $cell text] $port]}]
            }
        }
    }
    if {"A" ni $nets || "OUT" ni $nets} {
        stop "$schematic has no net A or OUT inside olitrip_receiver"
    }

    # Write the joined netlist
    set output $folder/olitrip_receiver.spice
    set channel [open $output.partial w]
    puts $channel "* olitrip receiver on its extracted parts"
    puts $channel "* Generated by receiver/parts_extracted.tcl (make parts-extracted) from\
        receiver/olitrip_receiver.spice and the parts that signoff extracted"
    foreach cell $cells {
        puts $channel ""
        puts -nonewline $channel [string trimright [dict get $netlists $cell text]]\n
    }
    puts $channel ""
    puts -nonewline $channel $body
    puts $channel "* Routing stand-ins"
    puts $channel "*"
    puts $channel "* The layout that routes the parts does not exist yet. These capacitors"
    puts $channel "* stand in for its wires, $node_a_stand_in fF on node A and $net_stand_in fF\
        on every other inner net and OUT."
    foreach net $nets {
        set value [expr {$net eq "A" ? $node_a_stand_in : $net_stand_in}]
        puts $channel "Croute_$net $net VSS ${value}f"
    }
    puts $channel ".ends olitrip_receiver"
    close $channel
    file rename -force $output.partial $output

    # Record the CPU seconds for make bench-time
    set channel [open $folder/times.txt w]
    puts $channel "# CPU seconds of make parts-extracted, user and system, for make bench-time"
    puts $channel "parts [llength $cells]"
    puts $channel "drawing [format %.2f $drawing]"
    puts $channel "extraction [format %.2f $extraction]"
    close $channel

    puts "parts-extracted: node A has [format %.2f $node_a] fF of wiring in the parts,\
        and $node_a_stand_in fF of routing stand-in"
    puts "parts-extracted: wrote $output with [llength $nets] routing stand-ins"
}

extracted::main
