# Build the primitive cells

# Run from the project root inside Magic. Each cell is written to build/mag,
# build/gds and build/netlist through temporary names, so a cell whose
# generator stops leaves nothing behind. A cell that holds subcells also gets a
# flattened copy in build/flat for the guard-ring check. A caller that sources
# this file may set primitives_file and build_root first, to build another list
# elsewhere.
set project [pwd]
lappend auto_path $project
package require olitrip
source [file join $project cells ringed_block.tcl]
source [file join $project cells ringed_device.tcl]

if {![info exists primitives_file]} {
    set primitives_file [file join $project cells primitives.tcl]
}
if {![info exists build_root]} {
    set build_root $project
}
set root $build_root
source $primitives_file

foreach folder {mag gds netlist flat} {
    file mkdir [file join $root build $folder]
}

# Remove every view of one cell
proc remove_views {root cell} {
    foreach path [list build/mag/$cell.mag build/gds/$cell.gds build/gds/$cell.gds.partial \
                      build/netlist/$cell.spice build/flat/$cell.mag] {
        file delete -force [file join $root $path]
    }
}

# Print and clear every feedback entry that Magic left, and stop on one
#
# Magic reports a CIF or GDS problem only as a feedback entry and goes on, so
# the count is read after each cell. feedback why prints its text rather than
# returning it, so the texts are read back from a saved list.
proc feedback_stop {root cell} {
    set count [magic::feedback count]
    if {$count == 0} {
        return
    }
    set saved [file join $root build $cell.feedback]
    magic::feedback save $saved
    set channel [open $saved]
    set texts [regexp -all -inline -line {^feedback add "(.*)" \S+$} [read $channel]]
    close $channel
    file delete $saved
    set grid [olitrip::rule grid]
    for {set index 1} {$index <= $count} {incr index} {
        magic::feedback find $index
        set place {}
        foreach value [magic::box values] {
            lappend place [format %.3f [expr {$value * $grid}]]
        }
        set text [lindex $texts [expr {2 * $index - 1}]]
        puts "build: $cell feedback $index at ([join $place {, }]): $text"
    }
    magic::feedback clear
    error "Magic left [expr {$count == 1 ? "1 feedback entry" : "$count feedback entries"}]"
}

set failed 0
foreach {generator cell params} $primitives {
    puts "build: $cell ($generator)"
    remove_views $root $cell
    if {[info commands ::olitrip::$generator] ne ""} {
        set command ::olitrip::$generator
    } else {
        set command ::$generator
    }
    if {[catch {$command $cell $params} netlist]} {
        puts "build: $cell failed: $netlist"
        remove_views $root $cell
        set failed 1
        continue
    }

    # Write the views
    set children {}
    if {[catch {
        magic::feedback clear

        # Save from inside build/mag, since saving to a path renames the cell
        cd [file join $root build mag]
        set children [magic::cellname list children $cell]
        foreach child $children {
            magic::load $child
            magic::save $child
        }
        magic::load $cell
        magic::save $cell
        cd $root
        olitrip::write_netlist [file join $root build netlist $cell.spice] $netlist

        # Flatten a block into a cell of its own and save it as the block
        #
        # The flat copy then takes the block's name for the GDS write. The
        # kit's HVI output rule widens a thick-oxide area narrower than 0.84 um
        # only where it stands alone, so the HVI of a thin ring in its own cell
        # differs from that of the same ring beside a device, and a
        # hierarchical write leaves "parent and child disagree" entries. Magic
        # keeps a renamed cell's old name taken, so the block is deleted first.
        if {[llength $children] > 0} {
            set flat ${cell}_flat
            if {$flat in [magic::cellname list allcells]} {
                magic::cellname delete $flat
            }
            magic::flatten $flat
            magic::load $flat
            cd [file join $root build flat]
            magic::save $flat
            file rename -force $flat.mag $cell.mag
            cd $root
            magic::cellname delete $cell
            magic::cellname rename $flat $cell
        }
        magic::load $cell
        magic::select top cell
        magic::gds write [file join $root build gds $cell.gds.partial]
        feedback_stop $root $cell
        file rename -force [file join $root build gds $cell.gds.partial] \
            [file join $root build gds $cell.gds]
    } message]} {
        puts "build: $cell could not be written: $message"
        cd $root
        remove_views $root $cell
        foreach child $children {
            file delete -force [file join $root build mag $child.mag]
        }
        set failed 1
    }
}

if {$failed} {
    puts "build: FAILED"
    exit 1
}
puts "build: [expr {[llength $primitives] / 3}] cells written"
exit 0
