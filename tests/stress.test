# Stress bench tests

source [file join [file dirname [info script]] setup.tcl]

set stress_cases [file join $project_root tests cases stress]

# Run the post script on one waveform file and one cells netlist
#
# Gives back the exit status and the output. A missing file is passed on as
# a path that does not exist.
proc stress_post {data cells} {
    set paths {}
    foreach name [list $data.data $cells.spice] {
        lappend paths [file join $::stress_cases $name]
    }
    set status [catch {exec tclsh [file join $::project_root benches stress.tcl] {*}$paths 2>@1} \
        output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the post script did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Give back the figures of an output with the device named beside each
proc stress_summary {output} {
    set found [figures $output]
    set summary {}
    foreach name {gate_max gate_over_5v75_ns gate_over_6v0_ns ds_max} {
        if {![dict exists $found $name]} {
            lappend summary $name missing
        } else {
            lappend summary $name [dict get $found $name]
        }
    }
    foreach {pattern label} {
        {largest gate-oxide voltage [0-9.]+ V, (\S+)} gate_device
        {longest time of a gate-oxide voltage above 6.00 V [0-9.]+ ns, (\S+)} over_6v0_device
        {largest drain-source voltage [0-9.]+ V, (\S+)} ds_device
    } {
        if {[regexp "stress: $pattern" $output -> device]} {
            lappend summary $label $device
        }
    }
    return $summary
}

# Read the figures of hand-made waveforms
#
# Node A rises linearly from 5.5 V at 10 ns to its peak at 20 ns and falls
# back by 30 ns, with F at 0 V, so the peak is the drain-gate voltage of M0
# and its drain-source voltage. A level L is crossed at 10 ns + 10 ns (L -
# 5.5 V) / (peak - 5.5 V) and again as far after 20 ns as the peak lies above
# L. The long cases hold A at 6.5 V twice, for 9 ns and for 5 ns with 1 ns
# edges, in both orders, and the two-device cases give M0 and then M3 the
# larger peak and time.
foreach {case data cells expected} {
    peak_6v01 peak_6v01 one_nfet
    {gate_max 6.0100 gate_over_5v75_ns 10.20 gate_over_6v0_ns 0.39 ds_max 6.0100
     gate_device xm0.xm1 over_6v0_device xm0.xm1 ds_device xm0.xm1}
    peak_5v99 peak_5v99 one_nfet
    {gate_max 5.9900 gate_over_5v75_ns 9.80 gate_over_6v0_ns 0.00 ds_max 5.9900
     gate_device xm0.xm1 ds_device xm0.xm1}
    peak_5v76 peak_5v76 one_nfet
    {gate_max 5.7600 gate_over_5v75_ns 0.77 gate_over_6v0_ns 0.00 ds_max 5.7600
     gate_device xm0.xm1 ds_device xm0.xm1}
    peak_5v74 peak_5v74 one_nfet
    {gate_max 5.7400 gate_over_5v75_ns 0.00 gate_over_6v0_ns 0.00 ds_max 5.7400
     gate_device xm0.xm1 ds_device xm0.xm1}
    long_first long_first one_nfet
    {gate_max 6.5000 gate_over_5v75_ns 9.50 gate_over_6v0_ns 9.00 ds_max 6.5000
     gate_device xm0.xm1 over_6v0_device xm0.xm1 ds_device xm0.xm1}
    long_last long_last one_nfet
    {gate_max 6.5000 gate_over_5v75_ns 9.50 gate_over_6v0_ns 9.00 ds_max 6.5000
     gate_device xm0.xm1 over_6v0_device xm0.xm1 ds_device xm0.xm1}
    m0_larger m0_larger two_devices
    {gate_max 6.4000 gate_over_5v75_ns 14.44 gate_over_6v0_ns 8.89 ds_max 6.4000
     gate_device xm0.xm1 over_6v0_device xm0.xm1 ds_device xm0.xm1}
    m3_larger m3_larger two_devices
    {gate_max 6.4000 gate_over_5v75_ns 16.41 gate_over_6v0_ns 16.25 ds_max 6.5000
     gate_device xm3.xm1 over_6v0_device xm3.xm1 ds_device xm3.xm1}
    extracted peak_6v01 extracted
    {gate_max 6.0100 gate_over_5v75_ns 10.20 gate_over_6v0_ns 0.39 ds_max 6.0100
     gate_device x0 over_6v0_device x0 ds_device x0}
} {
    test stress-[string map {_ -} $case] "the post script reads $data on $cells" -body {
        lassign [stress_post $data $cells] status output
        set summary [stress_summary $output]
        puts "stress: $case gives $summary"
        list $status $summary
    } -result [list 0 [string map {\n { }} [regsub -all {\s+} $expected { }]]]
}

# Stop on every missing or garbled input
foreach {case data cells words} {
    missing_data     nothing         one_nfet        {cannot read the waveforms}
    missing_cells    peak_6v01       nothing         {cannot read the cells netlist}
    no_time          no_time         one_nfet        {does not begin with a time column}
    current_column   current_column  one_nfet        {is no node voltage}
    garbled_value    garbled_value   one_nfet        {which is no finite number}
    nan_value        nan_value       one_nfet        {holds nan, which is no finite number}
    inf_value        inf_value       one_nfet        {holds inf, which is no finite number}
    short_line       short_line      one_nfet        {has 2 values, not 3}
    time_back        time_back       one_nfet        {time does not rise}
    one_point        one_point       one_nfet        {fewer than two time points}
    no_receiver      peak_6v01       no_receiver     {holds no subcircuit olitrip_receiver}
    no_thick         peak_6v01       no_thick        {holds no thick-oxide MOS}
    three_terminals  peak_6v01       three_terminals {not drain, gate, source and body}
    inner_net        peak_6v01       inner_net       {a net inside a part}
    unsaved_net      peak_6v01       unsaved_net     {net bias was not saved}
} {
    test stress-[string map {_ -} $case] "the post script stops on $case" -body {
        lassign [stress_post $data $cells] status output
        puts "stress: $case gives [lindex [split $output \n] 0]"
        list $status [string match "Error: stress: *$words*" $output] [dict size [figures $output]]
    } -result {1 1 0}
}

# Run the bench and its post script on the stand-in receiver
#
# The stand-in's device has its gate and drain on IN and its source on VSS,
# and draws no current, so IN follows the drive. At 6.2 V the longest time
# over a level L is the 0.5 us hold plus both 1 us edges from L to 6.2 V,
# 0.5 us + 2 us (6.2 V - L) / 6.2 V. At 1.0 V the 1.8 V drive is the largest.
proc stress_bench {case vdd} {
    set standin [file join $::stress_cases $case.spice]
    set folder stress_${case}_$vdd
    set header ".param vdd=$vdd\n.temp 25\n.include $standin\n"
    set output [run_bench stress $folder "stress bench on the $case stand-in" $header]
    set data [file join $::run_folder $folder stress.data]
    set status [catch {exec tclsh [file join $::project_root benches stress.tcl] $data $standin 2>@1} \
        post]
    return [list $output $status $post]
}

foreach {vdd gate over_5v75 over_6v0} {
    6.2  6.2000  645.16   564.52
    1.0  1.8000  0.00     0.00
} {
    test stress-bench-$vdd "the bench gives the hand figures on the stand-in at $vdd V" -body {
        lassign [stress_bench standin $vdd] output status post
        puts "stress: stand-in at $vdd V gives [stress_summary $post]"
        set found [figures $post]
        set result [list $status [regexp -line {^Error} $output]]
        foreach {name value tolerance} [list gate_max $gate 0.001 gate_over_5v75_ns $over_5v75 0.5 \
                gate_over_6v0_ns $over_6v0 0.5 ds_max $gate 0.001] {
            if {![dict exists $found $name]} {
                lappend result "$name missing"
            } else {
                lappend result [expr {abs([dict get $found $name] - $value) <= $tolerance}]
            }
        }
        set result
    } -result {0 0 1 1 1 1}
}

# Stop the bench on a stand-in without a net that it saves
test stress-bench-no-t2 {the bench prints an error when the stand-in lacks T2} -body {
    set failed [catch {stress_bench standin_no_t2 3.7} message]
    if {$failed} {
        set output $message
        set status 1
    } else {
        lassign $message output status post
    }
    puts "stress: standin_no_t2 gives [lindex [regexp -all -inline -line {^Error.*$} $output] 0]"
    list [regexp -line {^Error: no such vector xdut.t2} $output] $status
} -result {1 1}

finish
