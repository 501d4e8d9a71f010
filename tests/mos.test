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

finish
