# MOS generator tests

source [file join [file dirname [info script]] setup.tcl]
set generator mos

test mos-default-draws {the default device draws} -body {
    attempt {}
} -result ok

test mos-width-below-minimum {w just below 0.42 um fails and names w} -body {
    attempt {w 0.415}
} -match glob -result {mos: parameter w = 0.415 um is below*0.42*}

test mos-width-at-minimum {w at 0.42 um draws} -body {
    attempt {w 0.42}
} -result ok

test mos-length-below-minimum {l just below 0.5 um fails on a thick-oxide device} -body {
    attempt {l 0.495}
} -match glob -result {mos: parameter l = 0.495 um is below*0.5*}

test mos-core-length-below-minimum {l just below 0.15 um fails on a core device} -body {
    attempt {device nfet_01v8 l 0.145}
} -match glob -result {mos: parameter l = 0.145 um is below*0.15*}

test mos-zero-fingers {zero fingers fail and name nf} -body {
    attempt {nf 0}
} -match glob -result {mos: parameter nf = 0 is below*}

test mos-fraction-fingers {a fractional finger count fails} -body {
    attempt {nf 1.5}
} -match glob -result {mos: parameter nf = '1.5' is not a whole number in decimal digits}

test mos-off-grid {a width off the 5 nm grid fails} -body {
    attempt {w 1.002}
} -match glob -result {mos: parameter w = 1.002 um is off the 5 nm grid}

test mos-garbled-width {a width that is not a number fails} -body {
    attempt {w 1u}
} -match glob -result {mos: parameter w = '1u' is not a plain decimal number}

test mos-unknown-key {an unknown key fails and names it} -body {
    attempt {width 2}
} -match glob -result {mos: unknown parameter 'width'*}

test mos-unknown-device {a device the kit lacks fails} -body {
    attempt {device nokit}
} -match glob -result {mos: parameter device = 'nokit' is not one of*}

test mos-odd-pairs {an odd parameter list fails} -body {
    attempt {w}
} -match glob -result {mos: parameters must be key and value pairs}

test mos-netlist-fingers {the netlist has one device a finger with the finger width} -body {
    set netlist [olitrip::mos_netlist test_mos {device pfet_g5v0d10v5 w 2 l 0.5 nf 3}]
    list [regexp -all {sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2\n} $netlist] \
        [regexp {\.subckt test_mos D G S B\n} $netlist]
} -result {3 1}

test mos-ports-labelled {every port is labelled on metal in the cell} -body {
    olitrip::mos test_ports {nf 2}
    set found {}
    foreach name {D G S B} {
        magic::select top cell
        magic::box values 0 0 0 0
        if {[catch {magic::port $name index} index]} {
            lappend found $name:missing
        } else {
            lappend found $name:$index
        }
    }
    set found
} -result {D:1 G:2 S:3 B:4}

test mos-bad-name-draws-nothing {a bad parameter leaves no cell behind} -body {
    catch {olitrip::mos test_nothing {w 0.1}}
    expr {"test_nothing" in [cellname list allcells]}
} -result 0

# Bench measurement
#
# The drive figure is the cell's current over that of the kit devices of its
# size, so it reads one for the signed-off sizes and follows the width of a
# stand-in, which a gate voltage of the diode-connected bench barely shows.
test mos-bench-right {every signed-off device drives as the kit devices of its size at tt} -body {
    figures_ending [bench_figures mos [bench_cells mos]] _drive 2
} -result {nmos_core_drive 1.00 nmos_min_drive 1.00 nmos_w5_l1_drive 1.00 pmos_core_drive 1.00 pmos_l4_drive 1.00 pmos_w12_drive 1.00}

test mos-bench-half-width {the drive of every device drawn at half its width reads a half} -body {
    set stand_in [file join $::project_root tests cases mos half_width.spice]
    figures_ending [bench_figures mos [bench_cells mos $stand_in]] _drive 1
} -result {nmos_core_drive 0.5 nmos_min_drive 1.0 nmos_w5_l1_drive 0.5 pmos_core_drive 0.5 pmos_l4_drive 0.5 pmos_w12_drive 0.5}

test mos-bench-double-width {the drive of the minimum device drawn at twice its width reads two} -body {
    set stand_in [file join $::project_root tests cases mos double_width.spice]
    format %.2f [dict get [bench_figures mos [bench_cells mos $stand_in]] nmos_min_drive]
} -result 2.00

finish
