# Worst-point check

namespace eval worstpoint {
    variable default_list [file join [file dirname [info script]] worst_points.txt]
    variable columns {row where value unit netlist}
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 M 1e6 G 1e9}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Stop with a reason when the check cannot run
proc worstpoint::refuse {reason} {
    puts "worstpoint: cannot check: $reason"
    exit 2
}

# Read a whole file, or stop
proc worstpoint::read_text {path what} {
    if {![file exists $path]} {
        refuse "$what $path does not exist"
    }
    if {[catch {open $path} channel]} {
        refuse "cannot read $what $path: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        refuse "cannot read $what $path: $text"
    }
    close $channel
    return $text
}

# Split one CSV line into fields
#
# signoff writes with Python's csv module, which quotes a field that holds a
# comma, as the where of a statistic row does, and doubles a quote inside it.
proc worstpoint::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } else {
                set quoted 0
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        return -code error "a quoted field is not closed"
    }
    lappend fields $field
    return $fields
}

# Give back the point of a where and its sample, or raise an error
#
# A where is the corner name, then name=value conditions, then either
# "sample N" for one mismatch run or ", STATISTIC of N samples" for a row
# summed over its samples. The point key sorts the conditions and writes
# numbers in one form, so that vdd=2.0 and vdd=2 are one point.
proc worstpoint::parse_where {where} {
    variable number_pattern
    set sample ""
    if {[regexp {^(.*), ([\w/]+) of ([1-9][0-9]*) samples$} $where -> where statistic count]} {
        set sample "$statistic of $count"
    } elseif {[regexp {^(.*) sample ([1-9][0-9]*)$} $where -> body number]} {
        set where $body
        set sample $number
    }
    set words [split $where " "]
    set corner [lindex $words 0]
    if {![regexp {^\w[\w.+-]*$} $corner]} {
        return -code error "'$corner' is no corner name"
    }
    set conditions {}
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=([^=\s]+)$} $word -> name value]} {
            return -code error "'$word' is no name=value condition"
        }
        if {[dict exists $conditions $name]} {
            return -code error "$name is given twice"
        }
        if {[regexp $number_pattern $value]} {
            set value [format %.12g [scan $value %g]]
        }
        dict set conditions $name $value
    }
    set key $corner
    foreach name [lsort [dict keys $conditions]] {
        append key " $name=[dict get $conditions $name]"
    }
    return [list $key $where $sample]
}

# Read the values file into lines of row, point key, shown point, sample,
# value, unit, netlist and the value as written
proc worstpoint::read_values {path} {
    variable columns
    variable number_pattern
    set lines [split [string trimright [read_text $path "values file"] \n] \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        refuse "$path has no header line"
    }
    if {[catch {csv_fields [string trimright [lindex $lines 0] \r]} header]} {
        refuse "$path header: $header"
    }
    foreach column $columns {
        set place($column) [lsearch -exact $header $column]
        if {$place($column) < 0} {
            refuse "$path has no column $column (its header is [join $header ,])"
        }
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        refuse "$path names a column twice (its header is [join $header ,])"
    }

    # Read every line, since a garbled line anywhere puts the whole run in doubt
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {csv_fields $line} fields]} {
            refuse "$path line $number: $fields"
        }
        if {[llength $fields] != [llength $header]} {
            refuse "$path line $number has [llength $fields] fields, not [llength $header]"
        }
        foreach column $columns {
            set $column [lindex $fields $place($column)]
        }
        if {![regexp {^\S+$} $row]} {
            refuse "$path line $number has no row name"
        }
        if {![regexp $number_pattern $value]} {
            refuse "$path line $number: value '$value' of $row is not a number"
        }
        if {![regexp {^\w+$} $netlist]} {
            refuse "$path line $number: netlist '$netlist' of $row is not one word"
        }
        if {[catch {parse_where $where} parsed]} {
            refuse "$path line $number: where '$where' of $row does not parse: $parsed"
        }
        lassign $parsed key shown sample
        lappend found [list $row $key $shown $sample [scan $value %g] $unit $netlist $value]
    }
    return $found
}

# Read the list of mismatch rows, their corner rows, sides and tolerances
proc worstpoint::read_list {path} {
    variable number_pattern
    set entries {}
    set number 0
    foreach line [split [read_text $path "list"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} {
            refuse "$path line $number is not MISMATCH_ROW CORNER_ROW max|min TOLERANCE UNIT"
        }
        lassign $words mismatch corner side tolerance unit
        if {$side ni {max min}} {
            refuse "$path line $number: side '$side' is neither max nor min"
        }
        if {![regexp $number_pattern $tolerance] || [scan $tolerance %g] < 0} {
            refuse "$path line $number: tolerance '$tolerance' is not a number of 0 or more"
        }
        if {$mismatch eq $corner} {
            refuse "$path line $number names $mismatch as its own corner row"
        }
        foreach entry $entries {
            if {[lindex $entry 0] eq $mismatch} {
                refuse "$path names $mismatch twice"
            }
        }
        lappend entries [list $mismatch $corner $side $tolerance $unit]
    }
    if {[llength $entries] == 0} {
        refuse "$path names no row"
    }
    return $entries
}

# Give back the tolerance in the unit of the row's values
proc worstpoint::scaled {tolerance unit row_unit row} {
    variable prefixes
    if {$unit eq $row_unit} {
        return $tolerance
    }
    foreach {prefix scale} $prefixes {
        foreach {row_prefix row_scale} $prefixes {
            set base [string range $unit [string length $prefix] end]
            if {$base ne "" && "$prefix$base" eq $unit && "$row_prefix$base" eq $row_unit} {
                return [expr {$tolerance * $scale / $row_scale}]
            }
        }
    }
    refuse "the tolerance unit $unit does not fit the unit '$row_unit' of $row"
}

# Judge one list entry on one netlist and give back 1 when it passes
proc worstpoint::judge {entry netlist lines tolerance row_unit} {
    lassign $entry mismatch corner side given_tolerance unit
    set sign [dict get {max 1 min -1} $side]

    # Take the worst value of each corner point
    set worst_of {}
    foreach line $lines {
        lassign $line row key shown sample value - kind text
        if {$row ne $corner || $sample ne "" || $kind ne $netlist} {
            continue
        }
        set shown_of($key) $shown
        if {![dict exists $worst_of $key]
            || $sign * ($value - [lindex [dict get $worst_of $key] 0]) > 0} {
            dict set worst_of $key [list $value $text]
        }
    }

    # Find the worst point and every point within the tolerance of it
    set worst_key ""
    foreach key [lsort [dict keys $worst_of]] {
        set value [lindex [dict get $worst_of $key] 0]
        if {$worst_key eq "" || $sign * ($value - $worst) > 0} {
            set worst_key $key
            set worst $value
        }
    }

    # Allow a part in 10^9 of the tolerance, so that a point exactly at the
    # tolerance is not lost to the rounding of the subtraction
    set reach [expr {$tolerance * (1 + 1e-9)}]
    set band {}
    foreach key [lsort [dict keys $worst_of]] {
        if {$sign * ($worst - [lindex [dict get $worst_of $key] 0]) <= $reach} {
            lappend band $key
        }
    }

    # Take the points that the mismatch row samples
    set sampled {}
    foreach line $lines {
        lassign $line row key shown sample value - kind
        if {$row eq $mismatch && $kind eq $netlist && $key ni $sampled} {
            lappend sampled $key
            set shown_of($key) $shown
        }
    }
    set sampled [lsort $sampled]

    # Pass when a sampled point lies in the band
    set shared 0
    foreach key $band {
        if {$key in $sampled} {
            set shared 1
        }
    }

    # Report the row
    set band_shown {}
    foreach key $band {
        lappend band_shown $shown_of($key)
    }
    set sampled_shown {}
    foreach key $sampled {
        lappend sampled_shown $shown_of($key)
    }
    set word [dict get {max highest min lowest} $side]
    set worst_text [string trim "[lindex [dict get $worst_of $worst_key] 1] $row_unit"]
    set verdict [expr {$shared ? "pass" : "FAIL, no sample lies within the tolerance of the worst point"}]
    puts "worstpoint: $mismatch on $netlist: $corner is $word at $shown_of($worst_key) ($worst_text),\
        within $given_tolerance $unit of it: [join $band_shown {, }];\
        sampled at [join $sampled_shown {, }]; $verdict"
    return $shared
}

# Check every listed row and exit with the verdict
proc worstpoint::main {arguments} {
    variable default_list
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        refuse "usage: tclsh worstpoint.tcl VALUES.csv \[LIST\]"
    }
    lassign $arguments values_path list_path
    if {$list_path eq ""} {
        set list_path $default_list
    }
    puts "worstpoint: reading $values_path with the list $list_path"
    set entries [read_list $list_path]
    set values [read_values $values_path]

    # Check that every listed row has values before judging any
    set plans {}
    foreach entry $entries {
        lassign $entry mismatch corner side tolerance unit
        set corner_lines {}
        set kinds {}
        set units {}
        foreach line $values {
            lassign $line row key shown sample value row_unit netlist
            if {$row eq $corner && $sample eq ""} {
                lappend corner_lines $line
                if {$netlist ni $kinds} {lappend kinds $netlist}
                if {$row_unit ni $units} {lappend units $row_unit}
            }
        }
        if {[llength $corner_lines] == 0} {
            refuse "corner row $corner of $mismatch has no values"
        }
        if {[llength $units] != 1} {
            refuse "corner row $corner has values in several units: [join $units {, }]"
        }
        set row_tolerance [scaled $tolerance $unit [lindex $units 0] $corner]
        foreach netlist [lsort $kinds] {
            set mismatch_lines {}
            foreach line $values {
                if {[lindex $line 0] eq $mismatch && [lindex $line 6] eq $netlist} {
                    lappend mismatch_lines $line
                }
            }
            if {[llength $mismatch_lines] == 0 && [lsearch -exact -index 0 $values $mismatch] < 0} {
                refuse "mismatch row $mismatch has no values"
            }
            if {[llength $mismatch_lines] == 0} {
                refuse "mismatch row $mismatch has no values on the $netlist netlist"
            }
            lappend plans [list $entry $netlist [concat $corner_lines $mismatch_lines] \
                $row_tolerance [lindex $units 0]]
        }
    }

    # Judge every row on each of its netlists
    set failed {}
    foreach plan $plans {
        lassign $plan entry netlist lines row_tolerance row_unit
        if {![judge $entry $netlist $lines $row_tolerance $row_unit]} {
            set mismatch [lindex $entry 0]
            if {$mismatch ni $failed} {
                lappend failed $mismatch
            }
        }
    }
    set rows [expr {[llength $entries] == 1 ? "row" : "rows"}]
    puts "worstpoint: [llength $entries] $rows checked, [llength $failed] failed"
    exit [expr {[llength $failed] > 0}]
}

worstpoint::main $argv
