# Cell build tests

source [file join [file dirname [info script]] setup.tcl]

# Build a list of cells into a fresh folder and give back status, output and files
proc build_case {list_file} {
    set folder [file join $::run_folder build_case]
    file delete -force $folder
    file mkdir $folder
    set script "set primitives_file [list $list_file]\nset build_root [list $folder]\n"
    append script "source cells/build.tcl\n"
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

finish
