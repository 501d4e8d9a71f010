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

# Split the inside of an inline table or array at its outer commas
proc outer_items {text} {
    set items {}
    set depth 0
    set item ""
    foreach char [split $text ""] {
        if {$char in {\{ [}} {
            incr depth
        } elseif {$char in {\} ]}} {
            incr depth -1
        } elseif {$char eq "," && $depth == 0} {
            lappend items $item
            set item ""
            continue
        }
        append item $char
    }
    if {[string trim $item] ne ""} {
        lappend items $item
    }
    return $items
}

# Read one value of a configuration line
proc config_value {path line text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach item [outer_items $inner] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $item -> key value]} {
                error "$path line $line: cannot read '$text'"
            }
            dict set table $key [config_value $path $line $value]
        }
        return $table
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set list {}
        foreach item [outer_items $inner] {
            lappend list [config_value $path $line $item]
        }
        return $list
    }
    error "$path line $line: cannot read '$text'"
}

# Give back the corners and spec rows of a signoff configuration
#
# The result is a dict with the lists corner and spec, one dict per table.
# Included files are read first. Other tables are skipped, but every line of
# a corner or spec table must be read, so a garbled row stops the test.
proc read_config {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set found {corner {} spec {}}
    set kind ""
    set table {}
    set number 0
    foreach text [concat $lines {{[[end]]}}] {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $text -> next]} {
            if {$kind in {corner spec}} {
                dict lappend found $kind $table
            }
            set kind $next
            set table {}
            continue
        }
        if {$kind eq "" && [regexp {^include\s*=\s*"([^"]+)"$} $text -> include]} {
            set included [read_config [file join $::project_root $include]]
            foreach part {corner spec} {
                dict set found $part [concat [dict get $found $part] [dict get $included $part]]
            }
            continue
        }
        if {$kind ni {corner spec}} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path line $number: cannot read '$text'"
        }
        dict set table $key [config_value $path $number $value]
    }
    return $found
}

# Give back the rows of one cell that a bench measures
proc cell_rows {config cell bench} {
    set rows {}
    foreach row [dict get [read_config $config] spec] {
        if {[dict exists $row cell] && [dict get $row cell] eq $cell
            && [string match $bench.* [dict get $row figure]]} {
            foreach key {name min max} {
                if {![dict exists $row $key]} {
                    error "row [dict get $row name] of $cell has no $key"
                }
            }
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "$config holds no $bench row for $cell"
    }
    return $rows
}

# Give back the supplies of a row, from its at table or else the tt corner
proc row_supplies {config row} {
    if {[dict exists $row at]} {
        if {[dict keys [dict get $row at]] ne "vdd"} {
            error "row [dict get $row name] sets more than vdd in at"
        }
        return [dict get $row at vdd]
    }
    foreach corner [dict get [read_config $config] corner] {
        if {[dict get $corner name] eq "tt"} {
            return [dict get $corner vdd]
        }
    }
    error "$config has no tt corner"
}

# Judge one figure against a row, limits included
proc judge {row value} {
    if {![string is double -strict $value]} {
        error "row [dict get $row name]: '$value' is not a number"
    }
    if {$value < [dict get $row min]} {
        return below
    }
    if {$value > [dict get $row max]} {
        return above
    }
    return inside
}

# Run a bench at tt on some cells and give back the rows of one cell that
# they miss, each as its name, supply and side
#
# A row whose figure the bench does not print stops the test.
proc rows_missed {cell bench cells {config {}}} {
    if {$config eq ""} {
        set config [file join $::project_root signoff primitives.toml]
    }
    set outputs {}
    set missed {}
    foreach row [cell_rows $config $cell $bench] {
        set figure [lindex [split [dict get $row figure] .] 1]
        foreach vdd [row_supplies $config $row] {
            if {![dict exists $outputs $vdd]} {
                set header "[kit_models tt 25].param vdd=$vdd\n$cells"
                dict set outputs $vdd [run_bench $bench ${bench}_${cell}_$vdd \
                    "$bench bench on $cell" $header]
            }
            set found [figures [dict get $outputs $vdd]]
            if {![dict exists $found $figure]} {
                error "the $bench bench printed no $figure at $vdd V"
            }
            set value [dict get $found $figure]
            set side [judge $row $value]
            puts [format "%s: %s at %s V is %.5g, %s %s to %s" $bench [dict get $row name] \
                $vdd $value $side [dict get $row min] [dict get $row max]]
            if {$side ne "inside"} {
                lappend missed [list [dict get $row name] $vdd $side]
            }
        }
    }
    return $missed
}
