# Common test set-up

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {pass error skip}

set project_root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $project_root
package require olitrip

set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Work in the run folder that the driver gives each test file
if {[info exists ::env(OLITRIP_RUN_FOLDER)]} {
    set run_folder [file normalize $::env(OLITRIP_RUN_FOLDER)]
} else {
    set run_folder [file join $project_root build tests standalone]
}
file mkdir $run_folder

# Keep tcltest's own scratch files apart, since it reports every new file of
# its folder as left behind, and the tests write into the run folder
file mkdir [file join $run_folder tcltest]
tcltest::configure -tmpdir [file join $run_folder tcltest]

# Report the results and leave Magic
proc finish {} {
    tcltest::cleanupTests
    exit 0
}

# Draw one cell with the file's generator and give back the error, or ok
#
# A test file names its generator in the variable generator, and may name the
# cell in test_cell.
proc attempt {params} {
    set cell test_$::generator
    if {[info exists ::test_cell]} {
        set cell $::test_cell
    }
    if {[catch {olitrip::$::generator $cell $params} message]} {
        return $message
    }
    return ok
}

# Count Magic's full-rule errors in the edit cell
proc drc_count {} {
    magic::select top cell
    magic::drc style drc(full)
    magic::drc check
    magic::drc catchup
    return [magic::drc list count total]
}

# Extract the edit cell in the run folder and give back its device lines
proc extracted_devices {name} {
    set folder [file join $::run_folder extract_$name]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    magic::save $name
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o $name.spice
    cd $here
    set channel [open [file join $folder $name.spice]]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {[string match {X*} $line]} {
            lappend devices $line
        }
    }
    close $channel
    return $devices
}

# Read the parameter sets of one generator from cells/primitives.tcl
proc signed_off {generator} {
    source [file join $::project_root cells primitives.tcl]
    set found {}
    foreach {kind cell params} $primitives {
        if {$kind eq $generator} {lappend found $cell $params}
    }
    return $found
}

# Run a deck in a fresh folder and give back its output
#
# A relative folder lies under the file's run folder. The .spiceinit holds
# ngspice to one thread and a fixed seed.
proc run_ngspice {folder deck} {
    set folder [file join $::run_folder $folder]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset num_threads=1\nset rndseed=1"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    return $output
}

# Run a script in a Magic of its own and give back its exit status and output
#
# Magic starts in the folder, which lies under the run folder when it is
# relative, with that folder as its home, so that no rc file of the user can
# load a tech. A Magic killed by a signal gives back the signal name, such as
# SIGSEGV, as its status.
proc run_magic {folder script args} {
    set folder [file join $::run_folder $folder]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec env HOME=$folder magic -dnull -noconsole {*}$args << $script 2>@1} \
        output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ni {CHILDSTATUS CHILDKILLED}} {
            error "magic did not start: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Give back every "name = number" line of an ngspice run as a dict
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Give back the kit models and temperature of one process corner
proc kit_models {{process tt} {temp 25}} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return ".lib $library $process\n.temp $temp\n"
}

# Run a bench deck of benches/ with a header in place of its title line
#
# The header holds what signoff would supply: the models, the supply and the
# cells.
proc run_bench {bench folder title header} {
    set path [file join $::project_root benches $bench.sp]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {![string match {\**} [lindex $lines 0]]} {
        error "$path has no title line"
    }
    set body [join [lrange $lines 1 end] \n]
    return [run_ngspice $folder "* $title\n$header$body"]
}

# Give back the netlists of the signed-off sets of some generators
#
# The subcircuits of a stand-in file, if one is given, come first and take
# the place of the signed-off cells of the same name.
proc bench_cells {generators {stand_in {}}} {
    set text ""
    set defined {}
    if {$stand_in ne ""} {
        set channel [open $stand_in]
        set text [read $channel]
        close $channel
        foreach {match name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {
            lappend defined [string tolower $name]
        }
        if {[llength $defined] == 0} {
            error "$stand_in defines no subcircuit"
        }
    }
    foreach generator $generators {
        foreach {cell params} [signed_off $generator] {
            if {[string tolower $cell] ni $defined} {
                append text [olitrip::${generator}_netlist $cell $params]
            }
        }
    }
    return $text
}

# Run a bench at tt on some cells and give back its figures as a dict
proc bench_figures {bench cells {vdd 3.7}} {
    set header "[kit_models tt 25].param vdd=$vdd\n$cells"
    set output [run_bench $bench ${bench}_[incr ::bench_runs]_$vdd "$bench bench at tt" $header]
    set found [figures $output]
    if {[dict size $found] == 0} {
        error "the $bench bench printed no figure: $output"
    }
    return $found
}

# Give back the figures of a bench whose name ends in a suffix, rounded
proc figures_ending {found suffix {digits 3}} {
    set picked {}
    foreach name [lsort [dict keys $found]] {
        if {[string match *$suffix $name]} {
            lappend picked $name [format %.${digits}f [dict get $found $name]]
        }
    }
    return $picked
}

# Flatten a drawn cell, run the ring check on it and give back its findings
#
# Each finding is given without its place. Only the device and well
# findings are given back. The domain finding is left out, because the check
# still asks a lone stage for the pin-domain ring that only a block has. A
# check that cannot read the layout is an error.
proc ring_findings {cell} {
    set folder [file join $::run_folder flat]
    file mkdir $folder
    set flat ${cell}_flat
    olitrip::delete_cell $flat
    magic::load $cell
    magic::flatten $flat
    magic::load $flat
    set here [pwd]
    cd $folder
    magic::save $flat
    cd $here
    olitrip::delete_cell $flat
    set path [file join $folder $flat.mag]
    set status 0
    if {[catch {exec tclsh [file join $::project_root checks ringcheck.tcl] $path 2>@1} \
            output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status error
        }
    }
    if {$status ni {0 1}} {
        error "the ring check could not check $path: $output"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^ringcheck: ((?:pplus|nwell|well) .*) at [-0-9. ]+$} $line -> finding]} {
            lappend found $finding
        }
    }
    return $found
}

# Give back the layer of every port label of a saved cell, by name
proc label_layers {cell} {
    set folder [file join $::run_folder labels]
    file mkdir $folder
    set here [pwd]
    cd $folder
    magic::load $cell
    magic::save $cell
    cd $here
    set channel [open [file join $folder $cell.mag]]
    set text [read $channel]
    close $channel
    set layers {}
    foreach {- layer name} [regexp -all -inline -line {^[rf]label (\S+) .* (\S+)$} $text] {
        dict set layers $name $layer
    }
    return [lsort -stride 2 $layers]
}
