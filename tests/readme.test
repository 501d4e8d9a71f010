# User guide example tests

source [file join [file dirname [info script]] setup.tcl]

# Split the README into its indented code blocks
#
# Each block is a list of its lines with the four leading spaces removed. The
# checkout path of the examples is replaced by the project root.
proc readme_blocks {} {
    set channel [open [file join $::project_root README.md]]
    set lines [split [read $channel] \n]
    close $channel
    set blocks {}
    set block {}
    set previous ""
    foreach line $lines {
        if {[string match "    *" $line] && ($block ne {} || $previous eq "")} {
            lappend block [string map [list /path/to/olitrip-checkout $::project_root] \
                [string range $line 4 end]]
        } elseif {$block ne {}} {
            lappend blocks $block
            set block {}
        }
        set previous $line
    }
    if {$block ne {}} {
        lappend blocks $block
    }
    return $blocks
}

# Name the kind of a block from its first line
#
# A ring-check command is run only where the guide shows its output.
proc block_kind {block {next {}}} {
    set first [lindex $block 0]
    if {[string match "lappend auto_path *" $first]} {
        return setup
    } elseif {[string match "tclsh *ringcheck.tcl*" $first]
              && [string match "ringcheck: *" [lindex $next 0]]} {
        return ringcheck
    } elseif {[string match "*olitrip::*" [join $block \n]]} {
        return example
    }
    return other
}

# Run one example in a fresh Magic in its own folder and give back its output
#
# The example is sourced inside a catch, so an error stops it and is reported
# on a line of its own.
proc run_example {folder setup block} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder example.tcl] w]
    puts $channel [join $setup \n]
    puts $channel [join $block \n]
    close $channel
    set script "if {\[catch {source example.tcl} message\]} {puts \"readme example stopped: \$message\"}\nquit -noprompt\n"
    return [run_magic $folder $script -rcfile $::rcfile]
}

# Load a saved stage in a fresh Magic and give back its DRC count and
# whether every child came from a file of the folder
proc reload_stage {folder top} {
    set script "load $top\nselect top cell\nputs \"children: \[cellname list children $top\]\"\n"
    append script "drc style drc(full)\ndrc check\ndrc catchup\nputs \"drc: \[drc list count total\]\"\nquit -noprompt\n"
    lassign [run_magic $folder $script -rcfile $::rcfile] status output
    if {![regexp {children: ([^\n]*)} $output -> children]
        || ![regexp {drc: (\d+)} $output -> count]} {
        error "no reload report: $output"
    }
    set whole [expr {[llength $children] > 0}]
    foreach child $children {
        if {![file exists [file join $folder $child.mag]]} {
            set whole 0
        }
    }
    return [list $count $whole]
}

set blocks [readme_blocks]
set setup {}
foreach block $blocks {
    if {[block_kind $block] eq "setup"} {
        set setup [lrange $block 0 1]
        break
    }
}

test readme-setup-found {the guide shows how to load the package} -body {
    set setup
} -result [list "lappend auto_path $project_root" "package require olitrip"]

# Run every example, and compare the block printed after it
set index 0
set examples 0
set last_folder ""
foreach block $blocks {
    set next [lindex $blocks [expr {$index + 1}]]
    set kind [block_kind $block $next]
    if {$kind in {setup example}} {
        incr examples
        set folder [file join $run_folder examples $examples]
        set last_folder $folder
        set body $block
        if {$kind eq "setup"} {
            set body [lrange $block 2 end]
        }
        puts "readme: example $examples, [lindex $body 0]"
        test readme-example-$examples "the example [list [lindex $body 0]] runs as printed" -body {
            lassign [run_example $folder $setup $body] status output
            set stopped [regexp {readme example stopped: [^\n]*} $output message]
            if {$stopped} {
                puts $message
            }
            set shown 1
            if {[block_kind $next] eq "other" && [string match "\\**" [lindex $next 0]]} {
                set shown [string match "*[join $next \n]*" $output]
            }
            list $status $stopped $shown
        } -result {0 0 1}
        if {[regexp {^writeall force (\w+)} [lindex $body end] -> top]} {
            test readme-reload-$examples "the stage saved by example $examples reads back whole" -body {
                reload_stage $folder $top
            } -result {0 1}
        }
    } elseif {$kind eq "ringcheck"} {
        test readme-ringcheck "the ring check on your own flat cell prints what the guide shows" -body {
            set here [pwd]
            cd $last_folder
            catch {exec {*}[lindex $block 0] 2>@1} output options
            cd $here
            regsub {\nchild process exited abnormally$} $output {} output
            set status [lindex [dict get $options -errorcode] 2]
            list $status [expr {[string trim $output] eq [join $next \n]}]
        } -result {1 1}
    }
    incr index
}

test readme-every-generator {the guide has an example for every generator} -body {
    set missing {}
    set text [join [lmap block $blocks {join $block \n}] \n]
    foreach generator {mos resarray stack mimcap inverter schmitt guardring} {
        if {![string match "*olitrip::$generator *" $text]} {
            lappend missing $generator
        }
    }
    set missing
} -result {}

finish
