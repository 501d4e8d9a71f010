# Guard-ring check tests

source [file join [file dirname [info script]] setup.tcl]

set check [file join $project_root checks ringcheck.tcl]
set own_blocks [file join $project_root checks domain_blocks.txt]
set cases [file join $project_root tests cases ringcheck]
set case_blocks [file join $cases domain_blocks.txt]
set built [file join $run_folder cases]

# Build every scripted case into a fresh folder
file delete -force $built
foreach script {ringed bare gaps contacts distance nets vccd domain order refused stage} {
    puts "ringcheck: building the cases of $script.tcl"
    if {[catch {source [file join $cases $script.tcl]} message]} {
        puts "ringcheck: $script.tcl stopped: $message"
    }
}
cd $project_root

# Run the check and give back its exit status and output
proc run_check {arguments} {
    set status 0
    if {[catch {exec tclsh $::check {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Give back the exit status and the finding lines of a run
proc findings_of {run} {
    lassign $run status output
    set findings {}
    foreach line [split $output \n] {
        if {[regexp {^ringcheck: ((pplus|nwell|domain|well) .*)$} $line -> finding]} {
            lappend findings $finding
        }
    }
    return [list $status $findings]
}

# Check a layout against a block list, the case list unless one is given
proc ringcheck {path {blocks ""}} {
    if {$blocks eq ""} {
        set blocks $::case_blocks
    }
    findings_of [run_check [list -blocks $blocks $path]]
}

# Check a layout against the list beside the check
proc ringcheck_own {path} {
    findings_of [run_check [list $path]]
}

# Give back the line that names the rules of a run
proc rules_of {arguments} {
    lassign [run_check $arguments] status output
    if {![regexp {ringcheck: (device [^\n]*)} $output -> line]} {
        error "no rules line in: $output"
    }
    return $line
}

# Run the check and give back its exit status and its reason for refusing
proc refusal {path {blocks ""}} {
    if {$blocks eq ""} {
        set blocks $::case_blocks
    }
    lassign [run_check [list -blocks $blocks $path]] status output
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

# Write a block list into the build folder and give back its path
proc block_list {name text} {
    set path [file join $::built $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Give back the path of a flat layout that make writes, or stop the test
proc flat_layout {cell} {
    set path [file join $::project_root build flat $cell.mag]
    if {![file exists $path]} {
        error "$path is missing, run make before the ring-check tests"
    }
    return $path
}

# Write a layout under a cell name of the check's own list
proc as_block {cell text} {
    file mkdir [file join $::built blocks]
    set path [file join $::built blocks $cell.mag]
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

# Domain rule on listed blocks only
set stage_domain {1 {{domain ring missing around the pin domain at 0.000 0.000 1.850 8.000}}}

test ringcheck-stage-ringed {a ringed stage that is not listed is clean} -body {
    ringcheck [case ringed_stage]
} -result {0 {}}

test ringcheck-stage-rules {a stage that is not listed gets the device rules only} -body {
    rules_of [list -blocks $case_blocks [case ringed_stage]]
} -result "device rules only, since ringed_stage is not listed in $case_blocks"

test ringcheck-stage-as-block {the ringed stage named as a block misses its domain ring} -body {
    ringcheck [case ringed_stage] [block_list stage_listed "ringed_stage\n"]
} -result $stage_domain

test ringcheck-block-rules {a listed stage gets the device and domain rules} -body {
    set blocks [block_list stage_listed "ringed_stage\n"]
    expr {[rules_of [list -blocks $blocks [case ringed_stage]]]
        eq "device and domain rules, since ringed_stage is listed in $blocks"}
} -result 1

test ringcheck-list-near-names {names one character off the cell do not list it} -body {
    ringcheck [case ringed_stage] [block_list near_names "ringed_stag\nringed_stage_\nRinged_stage\n"]
} -result {0 {}}

test ringcheck-list-twice {a cell listed twice gets the domain rule once} -body {
    ringcheck [case ringed_stage] [block_list stage_twice "ringed_stage\nringed_stage\n"]
} -result $stage_domain

test ringcheck-list-comments {comments and blank lines round a name are read} -body {
    ringcheck [case ringed_stage] [block_list stage_comments "# Stages\n\n  ringed_stage  # both rings\n"]
} -result $stage_domain

# Check's own list
test ringcheck-block-no-domain {the ringed block without its domain ring gives one domain finding} -body {

    # Drop the p+ tap and contacts of the block ring, outside its 12 um by 8 um
    # box, and keep its metal, which still carries VSS to the group ring
    set kept {}
    set section ""
    foreach line [split [layout_text [flat_layout olitrip_ringed_block]] \n] {
        regexp {^<< (\S+) >>$} $line -> section
        if {$section in {mvpsubdiff mvpsubdiffcont}
                && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]
                && ($x1 <= 0 || $y1 <= 0 || $x0 >= 2400 || $y0 >= 1600)} {
            continue
        }
        lappend kept $line
    }
    set path [as_block olitrip_ringed_block [join $kept \n]]
    list [ringcheck_own $path] [rules_of [list $path]]
} -result [list {1 {{domain ring missing around the pin domain at 1.000 2.140 10.170 5.200}}} \
    "device and domain rules, since olitrip_ringed_block is listed in $own_blocks"]

test ringcheck-receiver-listed {the ringed stage saved as the receiver misses its domain ring} -body {
    ringcheck_own [as_block olitrip_receiver [layout_text [case ringed_stage]]]
} -result $stage_domain

test ringcheck-unringed-stage {the flat olitrip_inv_strong misses its p+ and n-well rings} -body {
    ringcheck_own [flat_layout olitrip_inv_strong]
} -result {1 {{nwell ring missing around pmos at 0.000 3.270 3.410 9.270} {pplus ring missing around nmos at 0.000 0.000 3.410 2.000}}}

# Refused block lists
test ringcheck-list-empty {a list of comments alone fails} -body {
    set blocks [block_list comments_only "# No blocks yet\n\n"]
    expr {[refusal [case ringed_stage] $blocks] eq [list 2 "block list $blocks names no cell"]}
} -result 1

test ringcheck-list-zero {a list of no bytes fails} -body {
    set blocks [block_list zero_bytes ""]
    expr {[refusal [case ringed_stage] $blocks] eq [list 2 "block list $blocks names no cell"]}
} -result 1

test ringcheck-list-missing {a list that does not exist fails} -body {
    set blocks [file join $built no_list.txt]
    expr {[refusal [case ringed_stage] $blocks] eq [list 2 "block list $blocks does not exist"]}
} -result 1

test ringcheck-list-unreadable {a folder given as the list fails} -body {
    lassign [refusal [case ringed_stage] $built] status reason
    list $status [string match "cannot read block list $built: *" $reason]
} -result {2 1}

test ringcheck-list-garbled {a line of two words fails and is named} -body {
    set blocks [block_list two_words "ringed_stage\nringed stage\n"]
    expr {[refusal [case ringed_stage] $blocks]
        eq [list 2 "block list $blocks line 2 is not one cell name: 'ringed stage'"]}
} -result 1

test ringcheck-list-file-name {a file name in place of a cell name fails} -body {
    set blocks [block_list file_name "ringed_stage.mag\n"]
    expr {[refusal [case ringed_stage] $blocks]
        eq [list 2 "block list $blocks line 1 is not one cell name: 'ringed_stage.mag'"]}
} -result 1

test ringcheck-not-mag {a layout file not named CELL.mag fails} -body {
    set path [file join $built ringed_stage.txt]
    file copy -force [case ringed_stage] $path
    expr {[refusal $path] eq [list 2 "$path is not named CELL.mag, so its cell is unknown"]}
} -result 1

test ringcheck-option-no-list {the list option without a list fails} -body {
    lindex [run_check [list -blocks [case ringed_stage]]] 0
} -result 2

test ringcheck-option-unknown {an unknown option fails} -body {
    lindex [run_check [list -list $case_blocks [case ringed_stage]]] 0
} -result 2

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
    lindex [run_check {}] 0
} -result 2

finish
