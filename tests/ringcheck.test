# Guard-ring check tests

source [file join [file dirname [info script]] setup.tcl]

set check [file join $project_root checks ringcheck.tcl]
set cases [file join $project_root tests cases ringcheck]
set built [file join $run_folder cases]

# Build every scripted case into a fresh folder
file delete -force $built
foreach script {ringed bare gaps contacts distance nets vccd domain order refused} {
    puts "ringcheck: building the cases of $script.tcl"
    if {[catch {source [file join $cases $script.tcl]} message]} {
        puts "ringcheck: $script.tcl stopped: $message"
    }
}
cd $project_root

# Run the check on a layout and give back its exit status and finding lines
proc ringcheck {path} {
    set status 0
    if {[catch {exec tclsh $::check $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $code 2]
    }
    set findings {}
    foreach line [split $output \n] {
        if {[regexp {^ringcheck: ((pplus|nwell|domain|well) .*)$} $line -> finding]} {
            lappend findings $finding
        }
    }
    return [list $status $findings]
}

# Run the check and give back its exit status and its reason for refusing
proc refusal {path} {
    catch {exec tclsh $::check $path 2>@1} output options
    set status 0
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set status [lindex $code 2]
    }
    regexp {ringcheck: cannot check: ([^\n]*)} $output -> output
    return [list $status $output]
}

proc case {name} {
    return [file join $::built $name.mag]
}

# Write a derived layout into the build folder and give back its path
proc derived {name text} {
    set path [file join $::built $name.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc layout_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Copy a layout with its sections, rects and labels each in reverse order
proc reversed {name} {
    set header {}
    set sections {}
    set labels {}
    set section ""
    foreach line [split [string trimright [layout_text [case $name]] \n] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni {labels end}} {
                lappend sections $section {}
            }
        } elseif {$section eq ""} {
            lappend header $line
        } elseif {$section eq "labels"} {
            if {[string match "port *" $line]} {
                lset labels end [concat [lindex $labels end] [list $line]]
            } else {
                lappend labels [list $line]
            }
        } elseif {$section ne "end"} {
            dict lappend sections $section $line
        }
    }
    set text [join $header \n]\n
    foreach section [lreverse [dict keys $sections]] {
        append text "<< $section >>\n"
        foreach line [lreverse [dict get $sections $section]] {
            append text $line\n
        }
    }
    append text "<< labels >>\n"
    foreach group [lreverse $labels] {
        foreach line $group {
            append text $line\n
        }
    }
    append text "<< end >>\n"
    return [derived ${name}_reversed $text]
}

set small_ring {-1.290 -1.790 3.140 2.490}

# Clean layouts
test ringcheck-ringed {a block with group, well and domain rings is clean} -body {
    ringcheck [case ringed]
} -result {0 {}}

test ringcheck-vccd-well {a thick PMOS in a VCCD well and ring, inside a p+ ring, is clean} -body {
    ringcheck [case vccd_well]
} -result {0 {}}

test ringcheck-domain-nested {an NMOS in its own ring inside a far domain ring is clean} -body {
    ringcheck [case domain_nested]
} -result {0 {}}

# Missing rings
test ringcheck-bare-nmos {a bare NMOS cell gives exactly one missing ring} -body {
    ringcheck [case bare_nmos]
} -result {1 {{pplus ring missing around nmos at 0.000 0.000 1.070 0.420}}}

test ringcheck-bare-pmos {a bare thick PMOS misses its n-well ring and the domain ring} -body {
    ringcheck [case bare_pmos]
} -result {1 {{domain ring missing around the pin domain at 0.000 0.000 1.850 2.000} {nwell ring missing around pmos at 0.000 0.000 1.850 2.000}}}

test ringcheck-bare-pmos-core {a bare core PMOS is outside the pin domain} -body {
    ringcheck [case bare_pmos_core]
} -result {1 {{nwell ring missing around pmos at 0.000 0.000 1.150 1.000}}}

test ringcheck-nmos-in-nwell {an NMOS in an n-well ring alone misses its p+ ring} -body {
    ringcheck [case nmos_in_nwell]
} -result {1 {{pplus ring missing around nmos at 0.000 0.000 1.850 1.000}}}

test ringcheck-vccd-deleted {a VCCD well with its ring deleted misses the ring} -body {
    ringcheck [case vccd_well_deleted]
} -result {1 {{nwell ring missing around pmos at 0.000 0.000 1.850 2.000}}}

test ringcheck-group-deleted {a domain ring 8 um away does not stand in for a deleted group ring} -body {
    ringcheck [case domain_nested_deleted]
} -result {1 {{pplus ring missing around nmos at 0.000 0.000 1.850 1.000}}}

test ringcheck-no-domain {an NMOS and a PMOS each in its own ring miss the domain ring} -body {
    ringcheck [case no_domain]
} -result {1 {{domain ring missing around the pin domain at 0.000 0.000 9.850 2.000}}}

# Distance limit
test ringcheck-distance-at-limit {a ring 5.0 um from the device on every side is clean} -body {
    ringcheck [case distance_5p000]
} -result {0 {}}

test ringcheck-distance-past-limit {a ring 5.005 um from the device on one side is missing} -body {
    ringcheck [case distance_5p005]
} -result {1 {{pplus ring missing around nmos at 0.000 0.000 1.850 1.000}}}

test ringcheck-open-at-limit {an open ring 5.0 um from the device is reported open} -body {
    ringcheck [case open_5p000]
} -result {1 {{pplus ring open (diffusion gap) at -5.290 -5.290 7.140 6.290}}}

test ringcheck-open-past-limit {an open ring 5.005 um from the device is only the domain ring} -body {
    ringcheck [case open_5p005]
} -result {1 {{domain ring open (diffusion gap) at -5.290 -5.290 7.145 6.290} {pplus ring missing around nmos at 0.000 0.000 1.850 1.000}}}

# Open rings
test ringcheck-gap-step {a 5 nm gap across one side opens the ring} -body {
    ringcheck [case gap_step]
} -result [list 1 [list "pplus ring open (diffusion gap) at $small_ring"]]

test ringcheck-gap-corner {sides that meet only at a corner point open the ring} -body {
    ringcheck [case gap_corner]
} -result [list 1 [list "pplus ring open (diffusion gap) at $small_ring"]]

test ringcheck-contacts-side {a side without contacts opens the ring} -body {
    ringcheck [case contacts_side]
} -result [list 1 [list "pplus ring open (contact gap) at $small_ring"]]

test ringcheck-contact-gap-under {a contact gap of 0.995 um is clean} -body {
    ringcheck [case contact_gap_0p995]
} -result {0 {}}

test ringcheck-contact-gap-over {a contact gap of 1.005 um opens the ring} -body {
    ringcheck [case contact_gap_1p005]
} -result [list 1 [list "pplus ring open (contact gap) at $small_ring"]]

test ringcheck-no-net {a closed ring that reaches no VSS label is open} -body {
    ringcheck [case no_net]
} -result [list 1 [list "pplus ring open (no contact to VSS) at $small_ring"]]

# Well nets
test ringcheck-tied-body {a gate net does not reach the well through its device} -body {
    ringcheck [case tied_body]
} -result {0 {}}

test ringcheck-two-nets {a well on both VDD and VCCD is a finding} -body {
    ringcheck [case two_nets]
} -result {1 {{well has several nets (VCCD VDD) at -1.620 -2.420 3.470 3.620}}}

test ringcheck-well-no-net {a well with no label on its taps is a finding} -body {
    set text [layout_text [case vccd_well]]
    regsub -all -line {^rlabel metal1 .* VCCD$} $text {} text
    ringcheck [derived vccd_well_unlabelled $text]
} -result {1 {{well has no net at -1.620 -2.420 3.470 3.620}}}

test ringcheck-well-label {a label on the n-well itself names the well net} -body {
    set text [layout_text [case vccd_well]]
    regsub -all -line {^rlabel metal1 .* VCCD$} $text {} text
    regsub {<< end >>} $text "rlabel nwell 0 0 0 0 0 VCCD\n<< end >>" text
    lindex [ringcheck [derived vccd_well_well_label $text]] 1
} -result {{nwell ring open (no contact to VCCD) at -1.290 -2.090 3.140 3.290}}

test ringcheck-pmos-no-well {a PMOS outside any n-well is a finding} -body {
    set text [layout_text [case bare_pmos]]
    regsub {<< nwell >>\nrect [^\n]*\n} $text {} text
    ringcheck [derived pmos_no_well $text]
} -result {1 {{domain ring missing around the pin domain at 0.000 0.000 1.850 2.000} {nwell ring missing around pmos at 0.000 0.000 1.850 2.000} {well has no n-well under the pmos at 0.000 0.000 1.850 2.000}}}

# Order of findings
test ringcheck-order {findings are sorted by kind, then place} -body {
    ringcheck [case three_findings]
} -result {1 {{nwell ring missing around pmos at 24.000 0.000 25.850 2.000} {pplus ring missing around nmos at 0.000 0.000 1.850 1.000} {pplus ring missing around nmos at 12.000 0.000 13.850 1.000}}}

test ringcheck-order-reversed {the shapes in reverse order give the same findings} -body {
    expr {[ringcheck [reversed three_findings]] eq [ringcheck [case three_findings]]}
} -result 1

test ringcheck-kinds-reversed {two kinds of finding keep their order in reverse} -body {
    expr {[ringcheck [reversed bare_pmos]] eq [ringcheck [case bare_pmos]]}
} -result 1

# Refused layouts
test ringcheck-empty {an empty file fails} -body {
    refusal [file join $cases empty.mag]
} -result [list 2 "[file join $cases empty.mag] is empty"]

test ringcheck-garbled {a garbled line fails and is named} -body {
    refusal [file join $cases garbled.mag]
} -result [list 2 "[file join $cases garbled.mag] line 10 is not understood: 'rect 157 0 214'"]

test ringcheck-garbled-alone {the garbled file without its bad line is read} -body {
    set text [layout_text [file join $cases garbled.mag]]
    regsub -line {^rect 157 0 214\n} $text {} text
    ringcheck [derived ungarbled $text]
} -result {1 {{pplus ring missing around nmos at -0.285 0.000 0.785 0.420}}}

test ringcheck-lambda {a file in lambda units is read at twice the scale} -body {
    set text [layout_text [file join $cases garbled.mag]]
    regsub -line {^rect 157 0 214\n} $text {} text
    regsub -line {^magscale 1 2\n} $text {} text
    ringcheck [derived lambda $text]
} -result {1 {{pplus ring missing around nmos at -0.570 0.000 1.570 0.840}}}

test ringcheck-bad-scale {a scale off the 5 nm grid fails} -body {
    set text [layout_text [case ringed]]
    regsub -line {^magscale 1 2$} $text {magscale 1 3} text
    lindex [refusal [derived bad_scale $text]] 0
} -result 2

test ringcheck-missing-file {a file that does not exist fails} -body {
    refusal [file join $built nothing.mag]
} -result [list 2 "[file join $built nothing.mag] does not exist"]

test ringcheck-no-devices {a layout with no device fails} -body {
    refusal [case lone_ring]
} -result {2 {the layout holds no mvnfet, nfet, mvpfet or pfet device}}

test ringcheck-not-flat {a layout with subcells fails} -body {
    lassign [refusal [case nested_top]] status reason
    list $status [string match "*places a subcell*" $reason]
} -result {2 1}

test ringcheck-nokit {a layout of another tech fails} -body {
    set text [layout_text [case ringed]]
    regsub -line {^tech sky130A$} $text {tech nokit} text
    lassign [refusal [derived nokit $text]] status reason
    list $status [string match "*names tech nokit, not sky130A" $reason]
} -result {2 1}

test ringcheck-unknown-layer {an unknown layer fails} -body {
    set text [layout_text [case ringed]]
    regsub -line {^<< mvnmos >>$} $text {<< mvnmosx >>} text
    lassign [refusal [derived unknown_layer $text]] status reason
    list $status [string match "*opens an unknown layer 'mvnmosx'" $reason]
} -result {2 1}

test ringcheck-truncated {a layout cut short before its end line fails} -body {
    set text [layout_text [case ringed]]
    regsub -line {^<< end >>\n} $text {} text
    lassign [refusal [derived truncated $text]] status reason
    list $status [string match "*stops before its << end >> line" $reason]
} -result {2 1}

test ringcheck-label-two-nets {a label that spans two nets fails} -body {
    set text [layout_text [case ringed]]
    regsub {<< end >>} $text "rlabel metal1 -2000 -2000 4000 2000 0 VSS\n<< end >>" text
    lassign [refusal [derived wide_label $text]] status reason
    list $status [string match "label VSS on metal1 *separate nets" $reason]
} -result {2 1}

test ringcheck-no-argument {a run without a file fails} -body {
    catch {exec tclsh $::check 2>@1} output options
    lindex [dict get $options -errorcode] 2
} -result 2

finish
