# Cell build tests

source [file join [file dirname [info script]] setup.tcl]

# Build a list of cells into a fresh folder and give back status, output and files
#
# The build runs from the project given, the checkout itself unless a patched
# copy is named.
proc build_case {list_file {project ""}} {
    if {$project eq ""} {
        set project $::project_root
    }
    set folder [file join $::run_folder build_case]
    file delete -force $folder
    file mkdir $folder
    set script "set primitives_file [list $list_file]\nset build_root [list $folder]\n"
    append script "cd [list $project]\nsource cells/build.tcl\n"
    set status [catch {exec magic -dnull -noconsole -rcfile $::rcfile << $script 2>@1} output]
    set files {}
    foreach path [glob -nocomplain -directory [file join $folder build] */*] {
        lappend files [file tail $path]
    }
    return [list $status $output [lsort $files]]
}

test build-bad-set {a bad parameter set fails the build and leaves none of its views} -body {
    cd $::project_root
    lassign [build_case [file join $::project_root tests cases build bad_set.tcl]] \
        status output files
    list $status [string match "*case_bad_nmos failed: mos: parameter w = 0.415*" $output] $files
} -result {1 1 {case_good_nmos.gds case_good_nmos.mag case_good_nmos.spice}}

# Copy the package and build scripts, and apply a planted patch to the copy
proc patched_copy {patch} {
    set copy [file join $::run_folder patched]
    file delete -force $copy
    file mkdir $copy
    foreach folder {cells olitrip} {
        file copy [file join $::project_root $folder] $copy
    }
    exec patch -d $copy -p1 -i [file join $::project_root tests faults $patch] 2>@1
    return $copy
}

test build-block-no-feedback {the ringed block builds with no Magic feedback entry} -body {
    puts "build: building the ringed block"
    lassign [build_case [file join $::project_root tests cases build ringed_block.tcl]] \
        status output files
    list $status [regexp {feedback|problems occurred} $output] $files
} -result {0 0 {olitrip_ringed_block.gds olitrip_ringed_block.mag olitrip_ringed_block.mag\
    olitrip_ringed_block.spice olitrip_ringed_block_group_ring.mag\
    olitrip_ringed_block_nmos.mag olitrip_ringed_block_nwell_ring.mag\
    olitrip_ringed_block_pmos.mag olitrip_ringed_block_pplus_ring.mag}}

test build-feedback-fails {a block whose GDS write leaves feedback fails and prints each entry} -body {
    puts "build: building the ringed block with the hierarchical GDS write planted"
    set copy [patched_copy build_hierarchy_gds.patch]
    lassign [build_case [file join $::project_root tests cases build ringed_block.tcl] $copy] \
        status output files
    set entries [regexp -all -line {^build: olitrip_ringed_block feedback \d+ at \(-?[0-9.]+, -?[0-9.]+, -?[0-9.]+, -?[0-9.]+\): CIF error in cell olitrip_ringed_block, layer HVI: parent and child disagree on CIF$} $output]
    list $status [expr {$entries > 0}] \
        [regexp "olitrip_ringed_block could not be written: Magic left $entries feedback entries" $output] \
        $files
} -result {1 1 1 {}}

finish
