# Schmitt trigger generator tests

source [file join [file dirname [info script]] setup.tcl]
set generator schmitt

test schmitt-default-draws {the default Schmitt trigger draws clean} -body {
    list [attempt {}] [drc_count]
} -result {ok 0}

# Sizes at and past the kit minimum
foreach key {wn wp wn_fb wp_fb} {
    test schmitt-$key-below-minimum "$key just below 0.42 um fails and names $key" -body {
        attempt [list $key 0.415]
    } -match glob -result "schmitt: parameter $key = 0.415 um is below*0.42*"
}
foreach key {ln lp ln_fb lp_fb} {
    test schmitt-$key-below-minimum "$key just below 0.5 um fails and names $key" -body {
        attempt [list $key 0.495]
    } -match glob -result "schmitt: parameter $key = 0.495 um is below*0.5*"
}
foreach key {nfn nfp nfn_fb nfp_fb} {
    test schmitt-$key-zero "zero fingers fail and name $key" -body {
        attempt [list $key 0]
    } -match glob -result "schmitt: parameter $key = 0 is below the minimum of 1"
}

test schmitt-at-minimum {every device at the kit minimum draws clean} -body {
    list [attempt {wn 0.42 wp 0.42 wn_fb 0.42 wp_fb 0.42}] [drc_count]
} -result {ok 0}

test schmitt-off-grid {a width off the 5 nm grid fails} -body {
    attempt {wp_fb 1.003}
} -match glob -result {schmitt: parameter wp_fb = 1.003 um is off the 5 nm grid}

test schmitt-garbled-length {a length that is not a number fails} -body {
    attempt {ln_fb long}
} -match glob -result {schmitt: parameter ln_fb = 'long' is not a plain decimal number}

test schmitt-unknown-key {an unknown key fails and names it} -body {
    attempt {w_fb 2}
} -match glob -result {schmitt: unknown parameter 'w_fb'*}

test schmitt-unknown-nmos {an NMOS device the kit lacks fails} -body {
    attempt {nmos nokit}
} -match glob -result {schmitt: parameter nmos = 'nokit' is not one of*}

test schmitt-unknown-pmos {a PMOS device the kit lacks fails} -body {
    attempt {pmos nokit}
} -match glob -result {schmitt: parameter pmos = 'nokit' is not one of*}

test schmitt-odd-pairs {an odd parameter list fails} -body {
    attempt {wn 1 wp}
} -match glob -result {schmitt: parameters must be key and value pairs}

test schmitt-bad-name {a cell name that SPICE would mangle fails} -body {
    catch {olitrip::schmitt 2cell {}} message
    set message
} -match glob -result {schmitt: cell name '2cell'*}

test schmitt-bad-draws-nothing {a bad parameter leaves no cell behind} -body {
    catch {olitrip::schmitt test_nothing {lp_fb 0.3 rings {nmos pmos}}}
    set left {}
    foreach suffix {{} _nin _nfb _pin _pfb _nring _pring} {
        if {"test_nothing$suffix" in [cellname list allcells]} {lappend left test_nothing$suffix}
    }
    set left
} -result {}

# Layout
test schmitt-sets-clean {every signed-off set draws clean} -body {
    set counts {}
    foreach {cell params} [signed_off schmitt] {
        olitrip::schmitt $cell $params
        lappend counts $cell [drc_count]
    }
    set counts
} -result {olitrip_schmitt_small 0 olitrip_schmitt_wide 0 olitrip_schmitt_narrow 0\
    olitrip_schmitt_ringed_small 0 olitrip_schmitt_ringed_wide 0 olitrip_schmitt_ringed_narrow 0}

test schmitt-uneven-clean {unequal sizes and odd and even fingers draw clean} -body {
    list [attempt {wn 0.42 nfn 2 wp 0.42 nfp 3 wn_fb 3 ln_fb 1 nfn_fb 3 wp_fb 2 nfp_fb 2}] \
        [drc_count]
} -result {ok 0}

test schmitt-ports-labelled {every port is labelled on metal in the cell} -body {
    olitrip::schmitt test_ports {nfn 2}
    set found {}
    foreach name {A Y VDD VSS} {
        magic::select top cell
        magic::box values 0 0 0 0
        if {[catch {magic::port $name index} index]} {
            lappend found $name:missing
        } else {
            lappend found $name:$index
        }
    }
    set found
} -result {A:1 Y:2 VDD:3 VSS:4}

test schmitt-netlist {the netlist holds the two stacks and both feedback devices} -body {
    set netlist [olitrip::schmitt_netlist test_net \
        {wn 0.6 wp 1.2 nfp 2 wn_fb 0.42 ln_fb 2 wp_fb 0.5 lp_fb 3}]
    list [regexp {\.subckt test_net A Y VDD VSS\n} $netlist] \
        [regexp {XMN1 mid_n A VSS VSS test_net_nin\n} $netlist] \
        [regexp {XMN2 Y A mid_n VSS test_net_nin\n} $netlist] \
        [regexp {XMN3 VDD Y mid_n VSS test_net_nfb\n} $netlist] \
        [regexp {XMP1 mid_p A VDD VDD test_net_pin\n} $netlist] \
        [regexp {XMP2 Y A mid_p VDD test_net_pin\n} $netlist] \
        [regexp {XMP3 VSS Y mid_p VDD test_net_pfb\n} $netlist] \
        [regexp -all {sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.2\n} $netlist] \
        [regexp {sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42\n} $netlist] \
        [regexp {sky130_fd_pr__pfet_g5v0d10v5 L=3 W=0.5\n} $netlist]
} -result {1 1 1 1 1 1 1 2 1 1}

# Rings

set uneven {wn 0.42 ln 2 nfn 2 wp 3 lp 0.6 nfp 3 wn_fb 3 ln_fb 1 nfn_fb 3 wp_fb 2 nfp_fb 2}

foreach {tag rings} {none {} nmos nmos pmos pmos both {nmos pmos}} {
    test schmitt-rings-$tag-clean "rings {$rings} draw clean" -body {
        list [attempt [list rings $rings]] [drc_count]
    } -result {ok 0}

    test schmitt-rings-$tag-uneven-clean "rings {$rings} round unequal sizes and fingers draw clean" -body {
        list [attempt [concat $uneven [list rings $rings]]] [drc_count]
    } -result {ok 0}
}

test schmitt-rings-unknown {a ring name other than nmos or pmos fails} -body {
    attempt {rings {pplus}}
} -result {schmitt: parameter rings = 'pplus' is not one of: nmos, pmos}

test schmitt-rings-repeated {a ring named twice fails} -body {
    attempt {rings {nmos nmos}}
} -result {schmitt: parameter rings = 'nmos nmos' names nmos twice}

test schmitt-rings-garbled {a ring list that is not a list fails} -body {
    attempt [list rings "pmos \{nmos"]
} -result "schmitt: parameter rings = 'pmos \{nmos' is not a list"

test schmitt-rings-netlist {the netlist places both rings on their nets and keeps the devices} -body {
    set plain [olitrip::schmitt_netlist test_net {wn 0.6 wp 1.2 nfp 2}]
    set netlist [olitrip::schmitt_netlist test_net {wn 0.6 wp 1.2 nfp 2 rings {pmos nmos}}]
    list [regexp {\.subckt test_net_nring VSS\n\.ends test_net_nring\n} $netlist] \
        [regexp {\.subckt test_net_pring VDD\n\.ends test_net_pring\n} $netlist] \
        [regexp {XMP3 VSS Y mid_p VDD test_net_pfb\nXR1 VSS test_net_nring\nXR2 VDD test_net_pring\n\.ends test_net\n} $netlist] \
        [regexp -all {ring} $plain] \
        [string equal [regexp -all -inline -line {^XM.*$} $plain] \
                      [regexp -all -inline -line {^XM.*$} $netlist]]
} -result {1 1 1 0 1}

test schmitt-rings-netlist-one {one ring takes the first ring instance number} -body {
    set netlist [olitrip::schmitt_netlist test_net {rings nmos}]
    list [regexp {XR1 VSS test_net_nring\n} $netlist] [regexp -all {pring} $netlist]
} -result {1 0}

test schmitt-rings-ports {a ringed trigger labels every port, with A and Y on metal2} -body {
    olitrip::schmitt test_ports {nfn 2 rings {nmos pmos}}
    set found {}
    foreach name {A Y VDD VSS} {
        magic::select top cell
        magic::box values 0 0 0 0
        if {[catch {magic::port $name index} index]} {
            lappend found $name:missing
        } else {
            lappend found $name:$index
        }
    }
    list $found [label_layers test_ports]
} -result {{A:1 Y:2 VDD:3 VSS:4} {A metal2 VDD metal1 VSS metal1 Y metal2}}

test schmitt-rings-redraw {a redraw without rings leaves no stale ring cell} -body {
    olitrip::schmitt test_redraw {rings {nmos pmos}}
    olitrip::schmitt test_redraw {}
    list [expr {"test_redraw_nring" in [cellname list allcells]}] \
        [expr {"test_redraw_pring" in [cellname list allcells]}]
} -result {0 0}

# Ring check on the flattened trigger
#
# A ring round a whole row of the uneven set would leave its outer devices
# more than 5 um from the far side, so the uneven cases show the bars.
set missing_n [lrepeat 3 {pplus ring missing around nmos}]
set missing_p [lrepeat 3 {nwell ring missing around pmos}]
foreach {tag rings expected} [list \
    both {nmos pmos} {} \
    nmos nmos $missing_p \
    pmos pmos $missing_n \
    none {} [concat $missing_p $missing_n]] {
    foreach {size params} [list default {} uneven $uneven] {
        test schmitt-ringcheck-$tag-$size "the ring check finds exactly the rings missing from rings {$rings}, $size sizes" -body {
            olitrip::schmitt test_flat [concat $params [list rings $rings]]
            ring_findings test_flat
        } -result $expected
    }
}

test schmitt-ringcheck-sets {every signed-off ringed set passes the ring check} -body {
    set found {}
    foreach {cell params} [signed_off schmitt] {
        if {![dict exists $params rings]} continue
        olitrip::schmitt $cell $params
        lappend found $cell [ring_findings $cell]
    }
    set found
} -result {olitrip_schmitt_ringed_small {} olitrip_schmitt_ringed_wide {} olitrip_schmitt_ringed_narrow {}}

# Run benches/schmitt.sp on given cells at one supply
#
# The header holds what signoff would supply: the supply, the models when
# the cells need them, and the cells.
proc schmitt_bench {name cells vdd {models {}}} {
    return [run_bench schmitt schmitt_bench "schmitt bench on $name" \
        "$models.param vdd=$vdd\n$cells\n"]
}

# Run the bench on one stand-in case for the plain and one for the ringed cells
proc stand_in {case {ringed ringed}} {
    set folder [file join $::project_root tests cases schmitt]
    return [schmitt_bench $case ".include [file join $folder $case.spice]\n.include\
        [file join $folder $ringed.spice]" 2.0]
}

# Give back the error lines of a bench run
proc bench_errors {output} {
    return [regexp -all -inline -line {^error: .*$} $output]
}

# Bench measurement
test schmitt-bench-thresholds {the bench gives each stand-in its own known thresholds} -body {
    set output [stand_in switches]
    set found [figures $output]
    set result [list [bench_errors $output]]
    foreach {set rising falling} {
        small 1.2 0.8 wide 1.4 0.6 narrow 1.05 0.95
        ringed_small 1.25 0.75 ringed_wide 1.5 0.5 ringed_narrow 1.1 0.9
    } {
        set hysteresis [expr {($rising - $falling) * 1000}]
        lappend result $set \
            [expr {abs([dict get $found ${set}_rising] - $rising) < 0.002}] \
            [expr {abs([dict get $found ${set}_falling] - $falling) < 0.002}] \
            [expr {abs([dict get $found ${set}_hysteresis] - $hysteresis) < 3}]
    }
    set result
} -result {{} small 1 1 1 wide 1 1 1 narrow 1 1 1 ringed_small 1 1 1 ringed_wide 1 1 1\
    ringed_narrow 1 1 1}

test schmitt-bench-never {an output that never switches is an error, not a threshold} -body {
    set output [stand_in never]
    set found [figures $output]
    list [bench_errors $output] [dict exists $found narrow_rising] \
        [dict exists $found narrow_hysteresis] [dict exists $found small_rising]
} -match glob -result {{{error: narrow did not switch once on each ramp (0 edges,*}} 0 0 1}

test schmitt-bench-ringed-never {a ringed output that never switches is an error, not a threshold} -body {
    set output [stand_in switches ringed_never]
    set found [figures $output]
    list [bench_errors $output] [dict exists $found ringed_narrow_rising] \
        [dict exists $found narrow_rising] [dict exists $found ringed_small_rising]
} -match glob -result {{{error: ringed_narrow did not switch once on each ramp (0 edges,*}} 0 1 1}

test schmitt-bench-latch {an output that stays low after the rising ramp is an error} -body {
    set output [stand_in latch]
    list [bench_errors $output] [dict exists [figures $output] wide_rising]
} -match glob -result {{{error: wide did not switch once on each ramp (1 edges,*}} 0}

test schmitt-bench-twice {an output that switches twice on each ramp is an error} -body {
    set output [stand_in twice]
    list [bench_errors $output] [dict exists [figures $output] small_rising]
} -match glob -result {{{error: small did not switch once on each ramp (4 edges,*}} 0}

test schmitt-bench-returned {an output back high at the top of the ramp is an error} -body {
    set output [stand_in returned]
    list [bench_errors $output] [dict exists [figures $output] narrow_rising]
} -match glob -result {{{error: narrow did not switch once on each ramp (2 edges,*}} 0}

test schmitt-hysteresis {every signed-off netlist has hysteresis at tt and 3.7 V} -body {
    set output [schmitt_bench netlists [bench_cells schmitt] 3.7 [kit_models tt 25]]
    set found [figures $output]
    set result [list [bench_errors $output]]
    foreach set {small wide narrow ringed_small ringed_wide ringed_narrow} {
        puts [format "schmitt-hysteresis: %s rising %.4f V, falling %.4f V, hysteresis %.1f mV" \
            $set [dict get $found ${set}_rising] [dict get $found ${set}_falling] \
            [dict get $found ${set}_hysteresis]]
        lappend result $set [expr {[dict get $found ${set}_hysteresis] > 50}]
    }
    set result
} -result {{} small 1 wide 1 narrow 1 ringed_small 1 ringed_wide 1 ringed_narrow 1}

finish
