# MIM capacitor generator tests

source [file join [file dirname [info script]] setup.tcl]
set generator mimcap

# Give back the rule texts of Magic's errors in the edit cell
proc drc_rules {} {
    magic::select top cell
    set rules {}
    foreach {why boxes} [magic::drc listall why] {
        lappend rules $why
    }
    return $rules
}

# Save the edit cell under build and give back the lines of its .mag file
proc saved_lines {name} {
    set folder [file join $::run_folder mimcap]
    file mkdir $folder
    set here [pwd]
    cd $folder
    magic::save $name
    cd $here
    set channel [open [file join $folder $name.mag]]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

test mimcap-default-draws {the default plate draws} -body {
    attempt {}
} -result ok

# Plate limits
test mimcap-width-below-minimum {w just below 2 um fails and names w} -body {
    attempt {w 1.995}
} -result {mimcap: parameter w = 1.995 um is below the minimum of 2 um for cap_mim_m3_1}

test mimcap-length-below-minimum {l just below 2 um fails and names l} -body {
    attempt {l 1.995}
} -result {mimcap: parameter l = 1.995 um is below the minimum of 2 um for cap_mim_m3_1}

test mimcap-width-above-maximum {w just above 30 um fails and names w} -body {
    attempt {w 30.005}
} -result {mimcap: parameter w = 30.005 um is above the maximum of 30 um for cap_mim_m3_1}

test mimcap-length-above-maximum {l just above 30 um fails and names l} -body {
    attempt {l 30.005}
} -result {mimcap: parameter l = 30.005 um is above the maximum of 30 um for cap_mim_m3_1}

test mimcap-at-minimum-clean {the 2 um by 2 um plate draws clean} -body {
    list [attempt {w 2 l 2}] [drc_count]
} -result {ok 0}

test mimcap-at-maximum-clean {a 30 um by 30 um plate draws clean} -body {
    list [attempt {w 30 l 30}] [drc_count]
} -result {ok 0}

test mimcap-odd-step-clean {a plate with an odd count of grid steps draws clean} -body {
    list [attempt {w 2.005 l 3.335}] [drc_count]
} -result {ok 0}

# Other keys and values
test mimcap-off-grid {a width off the 5 nm grid fails} -body {
    attempt {w 2.002}
} -result {mimcap: parameter w = 2.002 um is off the 5 nm grid}

test mimcap-garbled-width {a width that is not a number fails} -body {
    attempt {w 2u}
} -result {mimcap: parameter w = '2u' is not a plain decimal number}

test mimcap-garbled-length {an empty length fails} -body {
    attempt {l {}}
} -result {mimcap: parameter l = '' is not a plain decimal number}

test mimcap-unknown-key {an unknown key fails and names it} -body {
    attempt {width 2}
} -match glob -result {mimcap: unknown parameter 'width'*}

test mimcap-unknown-device {a device the kit lacks fails} -body {
    attempt {device nokit}
} -result {mimcap: parameter device = 'nokit' is not one of: cap_mim_m3_1}

test mimcap-odd-pairs {an odd parameter list fails} -body {
    attempt {w}
} -result {mimcap: parameters must be key and value pairs}

test mimcap-bad-name {a cell name that SPICE would mangle fails} -body {
    catch {olitrip::mimcap 2cell {}} message
    set message
} -match glob -result {mimcap: cell name '2cell'*}

test mimcap-bad-draws-nothing {every bad parameter leaves no cell behind} -body {
    set left {}
    set index 0
    foreach params {{w 1.995} {l 30.005} {w 2u} {width 2} {device nokit}} {
        set name test_nothing[incr index]
        if {![catch {olitrip::mimcap $name $params}]} {
            lappend left "$params drew"
        }
        if {$name in [cellname list allcells]} {
            lappend left "$params left $name"
        }
    }
    set left
} -result {}

# Netlist, ports and abutment box
test mimcap-netlist {the netlist holds one plate, top plate first} -body {
    olitrip::mimcap_netlist test_net {w 22.2 l 5}
} -result {* test_net, written by the olitrip generator
.subckt test_net TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=5
.ends test_net
}

test mimcap-ports-labelled {TOP is labelled on metal4 and BOT on metal3} -body {
    olitrip::mimcap test_ports {w 3 l 4}
    set found {}
    set lines [saved_lines test_ports]
    foreach index [lsearch -all -regexp $lines {^rlabel }] {
        set label [lindex $lines $index]
        set port [lindex $lines [expr {$index + 1}]]
        lappend found [lindex $label end] [lindex $label 1] [lindex $port 1]
    }
    set found
} -result {TOP metal4 1 BOT metal3 2}

test mimcap-abutment-box {the abutment box lies 1.34 um outside the plate} -body {
    olitrip::mimcap test_box {w 3 l 4.005}
    set lines [saved_lines test_box]
    set scale 1
    foreach line $lines {
        if {[regexp {^magscale 1 (\d+)$} $line -> divisor]} {
            set scale [expr {1.0 / $divisor}]
        }
    }
    set line [lindex $lines [lsearch -regexp $lines {^string FIXED_BBOX }]]
    set box {}
    foreach value [lrange $line 2 end] {
        lappend box [format %.3f [expr {$value * $scale * 0.01}]]
    }
    set box
} -result {0.000 0.000 5.680 6.685}

test mimcap-plate-orientation {the plate is w wide in x and l long in y} -body {
    olitrip::mimcap test_plate {w 30 l 5}
    set lines [saved_lines test_plate]
    set scale 0.01
    set layer ""
    set xs {}
    set ys {}
    foreach line $lines {
        if {[regexp {^magscale 1 (\d+)$} $line -> divisor]} {
            set scale [expr {0.01 / $divisor}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {$layer in {mimcap mimcapcontact} && [string match "rect *" $line]} {
            lassign $line - x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    list [format %.3f [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * $scale}]] \
        [format %.3f [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) * $scale}]]
} -result {30.000 5.000}

# Keep-out to other metal3
#
# Four met3 strips stand around the placed cell at its abutment box, which
# lies 1.34 um from the plate. One side's strip can be moved into the box.
#
# Each call draws both cells under new names, because Magic refuses to delete
# a cell that an instance still uses.
proc keepout_drc {side offset} {
    set name test_keep[incr ::keepout_count]
    olitrip::mimcap $name {w 2 l 2}
    olitrip::new_cell ${name}_top
    olitrip::box 0 0 0 0
    magic::getcell $name child 0 0
    set far 4.68
    set shift [dict create left 0 right 0 bottom 0 top 0]
    dict set shift $side $offset
    set left [dict get $shift left]
    set right [expr {$far - [dict get $shift right]}]
    set bottom [dict get $shift bottom]
    set top [expr {$far - [dict get $shift top]}]
    olitrip::rect metal3 [expr {$left - 0.5}] 0 $left $far
    olitrip::rect metal3 $right 0 [expr {$right + 0.5}] $far
    olitrip::rect metal3 0.6 [expr {$bottom - 0.5}] [expr {$far - 0.6}] $bottom
    olitrip::rect metal3 0.6 $top [expr {$far - 0.6}] [expr {$top + 0.5}]
    return [list [drc_count] [drc_rules]]
}

test mimcap-keepout-at-box {met3 up to the abutment box on every side is clean} -body {
    keepout_drc left 0
} -result {0 {}}

test mimcap-keepout-inside-box {met3 one grid step inside the box on any side breaks capm.11} -body {
    set found {}
    foreach side {left right bottom top} {
        lassign [keepout_drc $side 0.005] count rules
        lappend found $side [expr {$count > 0}] [string match *capm.11* $rules]
    }
    set found
} -result {left 1 1 right 1 1 bottom 1 1 top 1 1}

# Compare ngspice on the netlist with the kit model's equations
#
# sky130_fd_pr__cap_mim_m3_1 in combined/continuous/models_capacitors.spice is
# carea = sw_cap_mim_ca * (w + dw) * (l + dw), and parameters_cap_nom.spice
# gives sw_cap_mim_ca = 2 fF/um2 and sw_cap_mim_dw = 0.15 um at tt. The model
# has no separate perimeter term; dw adds 0.15 fF per um of perimeter.
proc hand_mim_ff {w l} {
    set area_ff 2.0
    set bias 0.15
    return [expr {$area_ff * ($w + $bias) * ($l + $bias)}]
}

test mimcap-hand-capacitance {ngspice on the netlist agrees with the hand value within 1%} -body {
    set deck "* mimcap hand comparison\n[kit_models tt 25]"
    set sizes {one {22.2 22.2} two {2 2}}
    foreach {tag size} $sizes {
        lassign $size w l
        append deck [olitrip::mimcap_netlist test_hand_$tag [list w $w l $l]]
        append deck "Xdut_$tag top_$tag 0 test_hand_$tag\nV$tag top_$tag 0 dc 0 ac 1\n"
    }
    append deck ".control\nac lin 1 1meg 1meg\n"
    foreach tag [dict keys $sizes] {
        append deck "let c_$tag = -imag(i(V$tag)) / (2 * pi * frequency) * 1e15\n"
        append deck "echo \"$tag = \$&c_$tag\"\n"
    }
    append deck ".endc\n.end\n"
    set output [run_ngspice mimcap_hand $deck]

    set results {}
    foreach {tag size} $sizes {
        if {![regexp "\n$tag = (\[0-9.eE+-\]+)" $output -> simulated]} {
            error "no capacitance for $tag in the ngspice output: $output"
        }
        set hand [hand_mim_ff {*}$size]
        puts "mimcap-hand-capacitance: [join $size { by }] um, ngspice\
            [format %.3f $simulated] fF, hand [format %.3f $hand] fF"
        lappend results [expr {abs($simulated / $hand - 1) < 0.01}]
    }
    set results
} -result {1 1}

finish
