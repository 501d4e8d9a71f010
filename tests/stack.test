# Stacked pair generator tests

source [file join [file dirname [info script]] setup.tcl]
set generator stack

# Give back the port indices of the edit cell by name
proc port_indices {names} {
    set found {}
    foreach name $names {
        magic::select top cell
        magic::box values 0 0 0 0
        if {[catch {magic::port $name index} index]} {
            lappend found $name:missing
        } else {
            lappend found $name:$index
        }
    }
    return $found
}

test stack-default-draws {the default pair draws} -body {
    attempt {}
} -result ok

# Sizes of each device
test stack-w1-below-minimum {w1 just below 0.42 um fails and names w1} -body {
    attempt {w1 0.415}
} -result {stack: parameter w1 = 0.415 um is below the minimum of 0.42 um for nfet_g5v0d10v5}

test stack-w2-below-minimum {w2 just below 0.42 um fails and names w2} -body {
    attempt {w1 1 w2 0.415}
} -result {stack: parameter w2 = 0.415 um is below the minimum of 0.42 um for nfet_g5v0d10v5}

test stack-l1-below-minimum {l1 just below 0.5 um fails and names l1} -body {
    attempt {l1 0.495}
} -result {stack: parameter l1 = 0.495 um is below the minimum of 0.5 um for nfet_g5v0d10v5}

test stack-l2-below-minimum {l2 just below 0.5 um fails and names l2} -body {
    attempt {l1 1 l2 0.495}
} -result {stack: parameter l2 = 0.495 um is below the minimum of 0.5 um for nfet_g5v0d10v5}

test stack-pmos-width-below-minimum {a PMOS w2 just below 0.42 um fails} -body {
    attempt {device pfet_g5v0d10v5 w2 0.415}
} -result {stack: parameter w2 = 0.415 um is below the minimum of 0.42 um for pfet_g5v0d10v5}

test stack-nmos-minimum-clean {the minimum NMOS pair with separate gates draws clean} -body {
    list [attempt {w1 0.42 l1 0.5 nf 1}] [drc_count]
} -result {ok 0}

test stack-nmos-minimum-tied-clean {the minimum NMOS pair with tied gates draws clean} -body {
    list [attempt {w1 0.42 l1 0.5 nf 1 gates tied}] [drc_count]
} -result {ok 0}

test stack-pmos-minimum-clean {the minimum PMOS pair with separate gates draws clean} -body {
    list [attempt {device pfet_g5v0d10v5 w1 0.42 l1 0.5 nf 1}] [drc_count]
} -result {ok 0}

test stack-wider-drain-clean {a wider drain device on two fingers draws clean} -body {
    list [attempt {w1 1.5 w2 0.42 l2 0.7 nf 2}] [drc_count]
} -result {ok 0}

test stack-wider-source-clean {a wider source device on three fingers draws clean} -body {
    list [attempt {device pfet_g5v0d10v5 w1 0.42 w2 1.5 l1 0.6 nf 3}] [drc_count]
} -result {ok 0}

test stack-width-one-step-apart-clean {widths one grid step apart draw clean} -body {
    list [attempt {w1 0.6 w2 0.605 nf 2}] [drc_count]
} -result {ok 0}

# Fingers and gates
test stack-zero-fingers {zero fingers fail and name nf} -body {
    attempt {nf 0}
} -result {stack: parameter nf = 0 is below the minimum of 1}

test stack-fingers-above-maximum {65 fingers fail and name nf} -body {
    attempt {nf 65}
} -result {stack: parameter nf = 65 is above the maximum of 64}

test stack-fingers-at-maximum {64 fingers draw} -body {
    attempt {w1 0.42 nf 64}
} -result ok

test stack-fraction-fingers {a fractional finger count fails} -body {
    attempt {nf 1.5}
} -result {stack: parameter nf = '1.5' is not a whole number in decimal digits}

test stack-bad-gates {a gate choice that is not listed fails and names gates} -body {
    attempt {gates both}
} -result {stack: parameter gates = 'both' is not one of: separate, tied}

# Other keys and values
test stack-off-grid {a width off the 5 nm grid fails} -body {
    attempt {w1 1.002}
} -result {stack: parameter w1 = 1.002 um is off the 5 nm grid}

test stack-garbled-width {a width that is not a number fails} -body {
    attempt {w1 1u}
} -result {stack: parameter w1 = '1u' is not a plain decimal number}

test stack-garbled-length {a second length that is not a number fails} -body {
    attempt {l2 long}
} -result {stack: parameter l2 = 'long' is not a plain decimal number}

test stack-unknown-key {an unknown key fails and names it} -body {
    attempt {w 2}
} -match glob -result {stack: unknown parameter 'w'*}

test stack-unknown-device {a device the kit lacks fails} -body {
    attempt {device nokit}
} -result {stack: parameter device = 'nokit' is not one of: nfet_g5v0d10v5, pfet_g5v0d10v5}

test stack-core-device {a core device fails, since the pair is thick-oxide only} -body {
    attempt {device nfet_01v8}
} -result {stack: parameter device = 'nfet_01v8' is not one of: nfet_g5v0d10v5, pfet_g5v0d10v5}

test stack-odd-pairs {an odd parameter list fails} -body {
    attempt {w1}
} -result {stack: parameters must be key and value pairs}

test stack-bad-name {a cell name that SPICE would mangle fails} -body {
    catch {olitrip::stack 2cell {}} message
    set message
} -match glob -result {stack: cell name '2cell'*}

test stack-bad-draws-nothing {every bad parameter leaves no cell behind} -body {
    set left {}
    set index 0
    foreach params {{w1 0.415} {l2 0.495} {nf 0} {w1 1u} {gates both} {w 2} {device nokit}} {
        set name test_nothing[incr index]
        if {![catch {olitrip::stack $name $params}]} {
            lappend left "$params drew"
        }
        if {$name in [cellname list allcells]} {
            lappend left "$params left $name"
        }
    }
    set left
} -result {}

# Netlist
test stack-netlist-separate {each finger is one series pair with its own middle node} -body {
    olitrip::stack_netlist test_net {w1 2 l1 0.5 w2 1 l2 1 nf 2}
} -result {* test_net, written by the olitrip generator
.subckt test_net D G1 G2 S B
XM1 D G1 N1 B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XM2 N1 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
XM3 D G1 N2 B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XM4 N2 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends test_net
}

test stack-netlist-tied {tied gates give one gate port} -body {
    olitrip::stack_netlist test_net {device pfet_g5v0d10v5 w1 1 l1 4 gates tied}
} -result {* test_net, written by the olitrip generator
.subckt test_net D G S B
XM1 D G N1 B sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1
XM2 N1 G S B sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1
.ends test_net
}

test stack-second-device-defaults {an empty w2 and l2 take the sizes of device 1} -body {
    set p [olitrip::stack_check {w1 1.5 l1 0.8}]
    list [dict get $p w2] [dict get $p l2]
} -result {1.5 0.8}

# Ports and extracted devices
test stack-ports-separate {every port of a pair with separate gates is labelled} -body {
    olitrip::stack test_ports {nf 2}
    port_indices {D G1 G2 S B}
} -result {D:1 G1:2 G2:3 S:4 B:5}

test stack-ports-tied {every port of a pair with tied gates is labelled} -body {
    olitrip::stack test_ports {nf 2 gates tied}
    port_indices {D G S B}
} -result {D:1 G:2 S:3 B:4}

test stack-extracted-pairs {Magic extracts three series pairs with three middle nodes} -body {
    olitrip::stack test_extract {w1 0.6 l1 0.8 w2 1.5 l2 0.6 nf 3}
    set drain_side 0
    set source_side 0
    set middles {}
    foreach line [extracted_devices test_extract] {
        lassign $line instance first gate second body model
        set w [expr {[regexp {w=([0-9.]+)} $line -> value] ? $value : "none"}]
        set l [expr {[regexp {l=([0-9.]+)} $line -> value] ? $value : "none"}]
        set ends [list $first $second]
        if {$gate eq "G1" && "D" in $ends && $w == 0.6 && $l == 0.8} {
            incr drain_side
            lappend middles [lindex [lsearch -all -inline -not -exact $ends D] 0]
        } elseif {$gate eq "G2" && "S" in $ends && $w == 1.5 && $l == 0.6} {
            incr source_side
            lappend middles [lindex [lsearch -all -inline -not -exact $ends S] 0]
        } else {
            lappend middles "unexpected: $line"
        }
    }
    set shared {}
    foreach node [lsort -unique $middles] {
        lappend shared [llength [lsearch -all -exact $middles $node]]
    }
    list $drain_side $source_side [llength [lsort -unique $middles]] [lsort -unique $shared]
} -result {3 3 3 2}

# Bench measurement
#
# The drive figure is the stack's current over that of two kit devices in
# series of its sizes, so it reads one for the signed-off sizes and follows
# the width of a stand-in.
test stack-bench-right {every signed-off stack drives as its kit devices at tt} -body {
    figures_ending [bench_figures stack [bench_cells stack]] _drive 2
} -result {stack_nmos_long_drive 1.00 stack_nmos_min_drive 1.00 stack_nmos_three_drive 1.00 stack_pmos_four_drive 1.00}

test stack-bench-half-width {the drive of a stack drawn at half its width reads a half} -body {
    set stand_in [file join $::project_root tests cases stack half_width.spice]
    figures_ending [bench_figures stack [bench_cells stack $stand_in]] _drive 1
} -result {stack_nmos_long_drive 0.5 stack_nmos_min_drive 1.0 stack_nmos_three_drive 1.0 stack_pmos_four_drive 0.5}

test stack-bench-double-width {the drive of a stack drawn at twice its width reads two} -body {
    set stand_in [file join $::project_root tests cases stack double_width.spice]
    figures_ending [bench_figures stack [bench_cells stack $stand_in]] _drive 1
} -result {stack_nmos_long_drive 1.0 stack_nmos_min_drive 2.0 stack_nmos_three_drive 2.0 stack_pmos_four_drive 1.0}

finish
