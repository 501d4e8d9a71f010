# Magic session tests

source [file join [file dirname [info script]] setup.tcl]

# Save a cell in the run folder and give back its label texts, sorted
#
# Magic's selection reports each label twice, so the labels are read from the
# saved file instead.
proc cell_labels {cell} {
    set folder [file join $::run_folder labels]
    file mkdir $folder
    set here [pwd]
    cd $folder
    magic::load $cell
    magic::save $cell
    cd $here
    set channel [open [file join $folder $cell.mag]]
    set texts {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^rlabel \S+ .* (\S+)$} $line -> text]} {
            lappend texts $text
        }
    }
    close $channel
    return [lsort $texts]
}

set generators {mos stack resarray guardring mimcap inverter schmitt}

# Tech
test session-no-tech {without the sky130A rc file every generator fails and draws nothing} -body {
    set script "lappend auto_path [list $::project_root]\npackage require olitrip\n"
    append script {
        puts "tech: [tech name]"
        foreach generator {mos stack resarray guardring mimcap inverter schmitt} {
            set status [catch {olitrip::$generator notech_$generator {}} message]
            puts "result: $generator $status $message"
        }
        puts "cells: [cellname list allcells]"
        quit -noprompt
    }
    lassign [run_magic no_tech $script] status output
    set found [list status $status]
    if {![regexp -line {^tech: (\S+)$} $output -> tech] || $tech eq "sky130A"} {
        lappend found "tech not shown or sky130A: $output"
    }
    foreach generator $::generators {
        if {![regexp -line "^result: $generator (\\d) (.*)$" $output -> failed message]} {
            lappend found "$generator: no result"
        } elseif {!$failed || $message ne "$generator: Magic has the tech '$tech' loaded,\
                not sky130A, so start it with the kit's sky130A.magicrc"} {
            lappend found "$generator: $failed $message"
        }
    }
    if {![regexp -line {^cells: (.*)$} $output -> cells]} {
        lappend found "no cell list"
    } elseif {[lsearch -glob $cells notech_*] >= 0} {
        lappend found "cells made: $cells"
    }
    set found
} -result {status 0}

# Cells that another cell places
test session-subcell-refused {mos on an inverter's device cell fails and leaves the inverter clean} -body {
    olitrip::inverter clash {}
    set status [catch {olitrip::mos clash_n {w 3 nf 3}} message]
    set labels [cell_labels clash_n]
    magic::load clash
    list $status $message $labels [drc_count]
} -result {1 {mos: cell clash_n is placed in clash, so it cannot be redrawn} {B D G S} 0}

test session-placed-cell-refused {every generator refuses to redraw a cell that another cell places} -body {
    set found {}
    foreach generator $generators {
        set cell placed_$generator
        olitrip::$generator $cell {}
        olitrip::new_cell holder_$generator
        olitrip::stage_place holder_$generator $cell 0 0
        set labels [cell_labels $cell]
        set status [catch {olitrip::$generator $cell {}} message]
        lappend found $status [string equal $message \
            "$generator: cell $cell is placed in holder_$generator, so it cannot be redrawn"] \
            [string equal $labels [cell_labels $cell]]
    }
    set found
} -result [lrepeat 7 1 1 1]

test session-stage-child-refused {a stage whose device cell another cell places fails} -body {
    set found {}
    foreach {generator stage child} {inverter shared_inv shared_inv_p schmitt shared_sch shared_sch_nfb} {
        olitrip::$generator $stage {}
        olitrip::new_cell holder_$child
        olitrip::stage_place holder_$child $child 0 0
        set status [catch {olitrip::$generator $stage {}} message]
        lappend found $status $message [lsort [magic::cellname list parents $child]]
    }
    set found
} -result [list \
    1 {inverter: cell shared_inv_p is placed in holder_shared_inv_p, so it cannot be redrawn} \
    {holder_shared_inv_p shared_inv} \
    1 {schmitt: cell shared_sch_nfb is placed in holder_shared_sch_nfb, so it cannot be redrawn} \
    {holder_shared_sch_nfb shared_sch}]

test session-stage-redraw {an inverter and a Schmitt trigger redrawn under their own names stay clean} -body {
    set found {}
    foreach {generator name first second} {
        inverter redraw_inv {} {wn 2 nfp 2}
        schmitt  redraw_sch {} {wp 3 nfn_fb 2}
    } {
        olitrip::$generator $name $first
        set status [catch {olitrip::$generator $name $second} message]
        lappend found $status [drc_count] [llength [magic::cellname list children $name]]
    }
    lappend found [cell_labels redraw_inv_n] [cell_labels redraw_sch_nfb]
} -result {0 0 2 0 0 4 {B D G S} {B D G S}}

# Full-rule DRC after a redraw
test session-redraw-drc {a stage drawn twice and then checked in full keeps Magic running} -body {
    set script "lappend auto_path [list $::project_root]\npackage require olitrip\n"
    append script {
        drc style drc(full)
        olitrip::inverter inv {}
        olitrip::inverter inv {}
        drc check
        drc catchup
        puts "drc errors: [drc list count total]"
        quit -noprompt
    }
    lassign [run_magic redraw_drc $script -rcfile $rcfile] status output
    list $status [regexp -line -inline {^drc errors: .*$} $output]
} -result {0 {{drc errors: 0}}}

finish
