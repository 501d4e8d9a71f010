# Crossing corners of a bench

# Usage: tclsh analysis/crossings.tcl CONFIG BENCH...
#
# Each bench deck runs on the cells that signoff extracted at its last run of
# CONFIG (build/signoff/CONFIG/spec/BENCH/tt/cells.spice, or the first tt_*
# folder of a bench that runs at several supplies), so signoff must have run
# first. The crossings put process, temperature, supply and the passive
# corners against each other, which the signed-off corners do not.
set project [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh analysis/crossings.tcl CONFIG BENCH..."
    exit 2
}
set config [lindex $argv 0]
set benches [lrange $argv 1 end]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "crossings: PDK_ROOT is not set"
    exit 1
}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

# name process temperature supply resistors capacitors
set crossings {
    ss_cold_high_rlow ss -40 5.5 low  low
    ss_cold_low_rlow  ss -40 2.0 low  low
    ff_hot_low_rhigh  ff  85 2.0 high high
    ff_hot_high_rhigh ff  85 5.5 high high
    sf_cold_low_rlow  sf -40 2.0 low  high
    fs_hot_high_rhigh fs  85 5.5 high low
    ss_signoff        ss -40 2.0 high high
}

# Write the kit includes of one crossing
proc kit_header {kit process temp vdd res cap} {
    set text "* crossing $process, $temp C, $vdd V, res $res, cap $cap\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $name=0\n"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    set continuous [file join $kit continuous]
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
                      models_global models_fet models_bjt models_diodes \
                      models_resistors models_capacitors] {
        append text ".include [file join $continuous $file.spice]\n"
    }
    append text ".include [file join $kit corners $process.spice]\n"
    append text ".include [file join $kit corners $process specialized_cells.spice]\n"
    append text ".include [file join $kit rescap res_${res}__cap_$cap.spice]\n"
    append text ".include [file join $kit rescap res_${res}__cap_${cap}__lin.spice]\n"
    append text ".temp $temp\n.param vdd=$vdd\n"
    return $text
}

set failed 0
foreach bench $benches {
    set deck [file join $project benches $bench.sp]
    set found [lsort [glob -nocomplain -directory \
        [file join $project build signoff $config spec $bench] tt*/cells.spice]]
    set cells [expr {[llength $found] > 0 ? [lindex $found 0] : \
        [file join $project build signoff $config spec $bench tt cells.spice]}]
    if {![file readable $deck]} {
        puts stderr "crossings: cannot read the bench deck $deck"
        exit 1
    }
    if {![file readable $cells]} {
        puts stderr "crossings: cannot read $cells, which signoff writes\
            when it extracts the cells; run make test first"
        exit 1
    }

    # Drop the title line, since the header brings its own
    set channel [open $deck]
    set body [join [lrange [split [read $channel] \n] 1 end] \n]
    close $channel

    foreach {name process temp vdd res cap} $crossings {
        set folder [file join $project build crossings $bench $name]
        file delete -force $folder
        file mkdir $folder
        file copy $cells [file join $folder cells.spice]
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset num_threads=1\nset rndseed=1"
        close $channel
        set channel [open [file join $folder run.sp] w]
        puts -nonewline $channel [kit_header $kit $process $temp $vdd $res $cap]
        puts $channel ".include cells.spice"
        puts $channel $body
        close $channel

        # Run one crossing and print its figures
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b run.sp 2>@1} output]
        cd $here
        set figures {}
        set errors 0
        foreach line [split $output \n] {
            set line [string trim $line]
            if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $line -> figure value]} {
                lappend figures "$figure=[format %.4g $value]"
            } elseif {[regexp -nocase {^error} $line]} {
                incr errors
            }
        }
        if {$status || $errors > 0 || [llength $figures] == 0} {
            puts "crossings: $bench $name FAILED, see $folder"
            set failed 1
            continue
        }
        puts "crossings: $bench $name [join $figures { }]"
    }
}
exit $failed
