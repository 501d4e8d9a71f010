# Generator input tests

source [file join [file dirname [info script]] setup.tcl]

# Draw one cell with a given generator and give back the error, or ok
proc refusal {generator params} {
    set ::generator $generator
    return [attempt $params]
}

# Numbers that Tcl reads in ways a user never means
test input-octal-fingers {nf 010 draws ten fingers and writes ten devices} -body {
    set netlist [olitrip::mos test_octal {nf 010}]
    list [llength [extracted_devices test_octal]] [regexp -all -line {^XM\d+ } $netlist]
} -result {10 10}

test input-octal-width {w 010 is read as 10 um in the netlist} -body {
    regexp -all {W=10\n} [olitrip::mos_netlist test_octal {w 010 nf 2}]
} -result 2

test input-hex-width {w 0x10 fails rather than drawing 16 um} -body {
    refusal mos {w 0x10}
} -result {mos: parameter w = '0x10' is not a plain decimal number}

foreach {generator template label bound} {
    mos       {w @}          w        {14 um for nfet_g5v0d10v5}
    stack     {w2 @}         w2       {14 um for nfet_g5v0d10v5}
    resarray  {unit @}       unit     {10 um for res_xhigh_po_0p35}
    mimcap    {l @}          l        {30 um for cap_mim_m3_1}
    inverter  {wp @}         wp       {14 um for pfet_g5v0d10v5}
    guardring {box {0 0 @ 1}} {box (x1)} {1000 um}
} {
    test input-non-finite-$generator "Inf, NaN and 1e400 fail with one line naming $label" -body {
        set found {}
        foreach value {Inf NaN 1e400} {
            lappend found [refusal $generator [string map [list @ $value] $template]]
        }
        set found
    } -result [list \
        "$generator: parameter $label = 'Inf' is not a plain decimal number" \
        "$generator: parameter $label = 'NaN' is not a plain decimal number" \
        "$generator: parameter $label = 1e400 um is above the maximum of $bound"]
}

test input-width-maximum {w 1e6 fails rather than drawing a 1 m device} -body {
    refusal mos {w 1e6}
} -result {mos: parameter w = 1e6 um is above the maximum of 14 um for nfet_g5v0d10v5}

test input-segment-named {a segment of zero units is named by its index} -body {
    list [refusal resarray {segments {4 0}}] [refusal resarray {segments {4 4 0 4}}]
} -result [list \
    {resarray: parameter segments (segment 1) = 0 is below the minimum of 1} \
    {resarray: parameter segments (segment 2) = 0 is below the minimum of 1}]

test input-length-names-device {l 0.15 on a thick-oxide device names the device} -body {
    list [refusal mos {l 0.15}] [refusal stack {device pfet_g5v0d10v5 l2 0.15}] \
        [refusal inverter {lp 0.15}]
} -result [list \
    {mos: parameter l = 0.15 um is below the minimum of 0.5 um for nfet_g5v0d10v5} \
    {stack: parameter l2 = 0.15 um is below the minimum of 0.5 um for pfet_g5v0d10v5} \
    {inverter: parameter lp = 0.15 um is below the minimum of 0.5 um for pfet_g5v0d10v5}]

# Every numeric parameter of every generator
#
# Each row gives the generator, the name that its errors print, a parameter
# set with @ where the value goes, the kind of value, its upper bound and what
# follows the bound in an error, a value with leading zeros and how it must
# be read, where the check keeps the reading, and whether an empty value
# stands for the default.
set numeric {
    mos w       {w @}              length 14 {for nfet_g5v0d10v5} 010 10 {w} 0
    mos l       {l @}              length 20 {for nfet_g5v0d10v5} 01 1 {l} 1
    mos nf      {w 0.42 nf @}      count 64 {} 010 10 {nf} 0
    stack w1    {w1 @}             length 14 {for nfet_g5v0d10v5} 010 10 {w1} 0
    stack l1    {l1 @}             length 20 {for nfet_g5v0d10v5} 01 1 {l1} 1
    stack w2    {w2 @}             length 14 {for nfet_g5v0d10v5} 010 10 {w2} 1
    stack l2    {l2 @}             length 20 {for nfet_g5v0d10v5} 01 1 {l2} 1
    stack nf    {w1 0.42 nf @}     count 64 {} 010 10 {nf} 0
    inverter wn {wn @}             length 14 {for nfet_g5v0d10v5} 010 10 {n 3} 0
    inverter ln {ln @}             length 20 {for nfet_g5v0d10v5} 01 1 {n 5} 0
    inverter nfn {wn 0.42 nfn @}   count 64 {} 010 10 {n 7} 0
    inverter wp {wp @}             length 14 {for pfet_g5v0d10v5} 010 10 {p 3} 0
    inverter lp {lp @}             length 20 {for pfet_g5v0d10v5} 01 1 {p 5} 0
    inverter nfp {wp 0.42 nfp @}   count 64 {} 010 10 {p 7} 0
    schmitt wn  {wn @}             length 14 {for nfet_g5v0d10v5} 010 10 {n_in 3} 0
    schmitt ln  {ln @}             length 20 {for nfet_g5v0d10v5} 01 1 {n_in 5} 0
    schmitt nfn {wn 0.42 nfn @}    count 64 {} 010 10 {n_in 7} 0
    schmitt wp  {wp @}             length 14 {for pfet_g5v0d10v5} 010 10 {p_in 3} 0
    schmitt lp  {lp @}             length 20 {for pfet_g5v0d10v5} 01 1 {p_in 5} 0
    schmitt nfp {wp 0.42 nfp @}    count 64 {} 010 10 {p_in 7} 0
    schmitt wn_fb {wn_fb @}        length 14 {for nfet_g5v0d10v5} 010 10 {n_fb 3} 0
    schmitt ln_fb {ln_fb @}        length 20 {for nfet_g5v0d10v5} 01 1 {n_fb 5} 0
    schmitt nfn_fb {wn_fb 0.42 nfn_fb @} count 64 {} 010 10 {n_fb 7} 0
    schmitt wp_fb {wp_fb @}        length 14 {for pfet_g5v0d10v5} 010 10 {p_fb 3} 0
    schmitt lp_fb {lp_fb @}        length 20 {for pfet_g5v0d10v5} 01 1 {p_fb 5} 0
    schmitt nfp_fb {wp_fb 0.42 nfp_fb @} count 64 {} 010 10 {p_fb 7} 0
    resarray unit {unit @ segments {1 1}} length 10 {for res_xhigh_po_0p35} 02 2 {unit} 0
    resarray {segments (segment 1)} {unit 0.51 segments {1 @}} count 64 {} 010 10 {segments 1} 0
    resarray dummy_units {unit 0.51 segments {1 1} dummy_units @} count 64 {} 010 10 {dummy_units} 1
    resarray bypass {segments {4 4 4} bypass {@}} count 2 {} 01 1 {bypass 0} 0
    resarray {taps (node of B)} {segments {4 4} taps {A 0 B @}} count 2 {} 02 2 {taps 3} 0
    mimcap w    {w @}              length 30 {for cap_mim_m3_1} 010 10 {w} 0
    mimcap l    {l @}              length 30 {for cap_mim_m3_1} 010 10 {l} 0
    guardring width {width @}      length 2 {} 01 1 {width} 1
    guardring pitch {pitch @}      length 1 {} 00.5 0.5 {pitch} 1
    guardring {box (x1)} {box {999 0 @ 1}} length 1000 {} 01000 1000 {box 2} 0
    guardring {box (y1)} {box {0 999 1 @}} length 1000 {} 01000 1000 {box 3} 0
}

# Give back the reading that a generator's check keeps at a path
proc reading {generator params path} {
    set p [olitrip::${generator}_check $params]
    return [lindex [dict get $p [lindex $path 0]] {*}[lrange $path 1 end]]
}

foreach {generator label template kind bound after zeros read path empty} $numeric {
    set slug [string trim [regsub -all {[^A-Za-z0-9]+} $label -] -]
    test input-$generator-$slug "$label refuses garbled values and draws at its bound" -body {
        set misses {}
        set after_text [expr {$after eq "" ? "" : " $after"}]

        # Refuse values that are no plain number
        set garbled {0x10 Inf NaN {1 2}}
        if {!$empty} {lappend garbled {}}
        if {$kind eq "count"} {
            lappend garbled 1e400 1.5
            set because "is not a whole number in decimal digits"
        } else {
            set because "is not a plain decimal number"
        }
        foreach value $garbled {
            set params [string map [list @ [list $value]] $template]
            set want "$generator: parameter $label = '$value' $because"
            set got [refusal $generator $params]
            if {$got ne $want} {lappend misses "$value: $got"}
        }

        # Refuse a value just past the bound, and an overflowing length
        if {$kind eq "count"} {
            set past [expr {$bound + 1}]
            set want "$generator: parameter $label = $past is above the maximum of $bound$after_text"
            set wants [list $past $want]
        } else {
            set past [olitrip::spice_um [expr {$bound + 0.005}]]
            set wants {}
            foreach value [list $past 1e400] {
                lappend wants $value "$generator: parameter $label = $value um is above\
                    the maximum of $bound um$after_text"
            }
        }
        foreach {value want} $wants {
            set got [refusal $generator [string map [list @ $value] $template]]
            if {$got ne $want} {lappend misses "$value: $got"}
        }

        # Read leading zeros as decimal
        set got [reading $generator [string map [list @ $zeros] $template] $path]
        if {$got ne $read} {lappend misses "$zeros read as $got"}

        # Take an empty value as the default where there is one
        if {$empty && [catch {reading $generator [string map [list @ {{}}] $template] $path} got]} {
            lappend misses "empty: $got"
        }

        # Draw at the bound
        set got [refusal $generator [string map [list @ $bound] $template]]
        if {$got ne "ok"} {lappend misses "$bound: $got"}
        set misses
    } -result {}
}

# Box coordinates and sides
test input-box-negative-bound {a box coordinate may reach -1000 um and no further} -body {
    list [refusal guardring {box {-1000.005 0 1 1}}] [refusal guardring {box {0 -1000.005 1 1}}] \
        [refusal guardring {box {-1000 -1000 -999 -999}}]
} -result [list \
    {guardring: parameter box (x0) = -1000.005 um is below the minimum of -1000 um} \
    {guardring: parameter box (y0) = -1000.005 um is below the minimum of -1000 um} \
    ok]

test input-box-sign-only-there {a minus sign is refused everywhere but in the box} -body {
    list [refusal mos {w -1}] [refusal guardring {width -0.2}] [refusal mos {nf -1}]
} -result [list \
    {mos: parameter w = '-1' is not a plain decimal number} \
    {guardring: parameter width = '-0.2' is not a plain decimal number} \
    {mos: parameter nf = '-1' is not a whole number in decimal digits}]

test input-box-side-bound {each box side may reach 300 um and no further} -body {
    list [refusal guardring {box {0 0 300.005 1}}] [refusal guardring {box {0 0 1 300.005}}] \
        [refusal guardring {box {-150 -150 150 150}}]
} -result [list \
    {guardring: parameter box (width) = 300.005 um is above the maximum of 300 um} \
    {guardring: parameter box (height) = 300.005 um is above the maximum of 300 um} \
    ok]

test input-box-garbled-coordinates {each garbled box coordinate is named} -body {
    set found {}
    foreach box {{0x1 0 1 1} {0 Inf 1 1} {0 0 NaN 1} {0 0 1 {}}} {
        lappend found [refusal guardring [list box $box]]
    }
    set found
} -result [list \
    {guardring: parameter box (x0) = '0x1' is not a plain decimal number} \
    {guardring: parameter box (y0) = 'Inf' is not a plain decimal number} \
    {guardring: parameter box (x1) = 'NaN' is not a plain decimal number} \
    {guardring: parameter box (y1) = '' is not a plain decimal number}]

test input-value-one-line {a refused value that spans two lines is shown on one} -body {
    list [refusal mos [list w "1\n2"]] [refusal mos [list nf "1\n2"]]
} -result [list \
    {mos: parameter w = '1 2' is not a plain decimal number} \
    {mos: parameter nf = '1 2' is not a whole number in decimal digits}]

# Parameter lists that are no key and value pairs
test input-garbled-params {an unbalanced parameter list fails with one line} -body {
    list [refusal mos "w \{1"] [refusal stack {w1}]
} -result [list \
    {mos: parameters must be key and value pairs} \
    {stack: parameters must be key and value pairs}]

# The largest cells at every bound draw clean
test input-largest-clean {every generator at its upper bounds draws clean} -body {
    set counts {}
    foreach {generator params} {
        mos      {w 14 l 20 nf 64}
        mos      {device pfet_g5v0d10v5 w 14 l 20 nf 64}
        mos      {device nfet_01v8 w 14 l 20 nf 64}
        stack    {w1 14 l1 20 w2 0.42 l2 20 nf 64}
        stack    {device pfet_g5v0d10v5 w1 14 l1 20 nf 64 gates tied}
        inverter {wn 14 ln 20 nfn 64 wp 14 lp 20 nfp 64}
        schmitt  {wn 14 ln 20 nfn 64 wp 14 lp 20 nfp 64 wn_fb 14 ln_fb 20 nfn_fb 64
                  wp_fb 14 lp_fb 20 nfp_fb 64}
        resarray {device res_high_po_5p73 unit 10 dummy_units 64}
        mimcap   {w 30 l 30}
        guardring {kind nwell box {-150 -150 150 150} width 2 pitch 0.36}
    } {
        if {$generator eq "resarray"} {
            lappend params segments [lrepeat 64 64]
        }
        set result [refusal $generator $params]
        if {$result eq "ok"} {
            set result [drc_count]
        }
        lappend counts $generator $result
    }
    set counts
} -result {mos 0 mos 0 mos 0 stack 0 stack 0 inverter 0 schmitt 0 resarray 0 mimcap 0 guardring 0}

test input-width-bound-clean {the widest finger of 14 um stays clean under LU.2 and LU.3} -body {
    set counts {}
    foreach {generator params} {
        mos   {w 14}
        mos   {device pfet_g5v0d10v5 w 14}
        stack {w1 14}
        stack {device pfet_g5v0d10v5 w1 0.42 w2 14}
    } {
        lappend counts [refusal $generator $params] [drc_count]
    }
    set counts
} -result {ok 0 ok 0 ok 0 ok 0}

finish
