# Common test set-up

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {pass error skip}

set project_root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $project_root
package require olitrip

# Work in the run folder that the driver gives each test file
if {[info exists ::env(OLITRIP_RUN_FOLDER)]} {
    set run_folder [file normalize $::env(OLITRIP_RUN_FOLDER)]
} else {
    set run_folder [file join $project_root build tests standalone]
}
file mkdir $run_folder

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
