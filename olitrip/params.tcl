# Parameter checks

# Merge given parameters over the defaults, refusing unknown keys
proc olitrip::merge_params {generator defaults given} {
    if {[catch {llength $given} count] || $count % 2 != 0} {
        error "$generator: parameters must be key and value pairs"
    }
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            error "$generator: unknown parameter '$key'\
                (known: [join [dict keys $defaults] {, }])"
        }
    }
    return [dict merge $defaults $given]
}

# Refuse a Magic session without the sky130A tech
#
# Magic started without the kit's rc file holds a default tech, which knows
# none of the layers, so it would save an empty cell and still let the
# generator return a netlist.
proc olitrip::need_tech {generator} {
    set tech [magic::tech name]
    if {$tech ne "sky130A"} {
        error "$generator: Magic has the tech '$tech' loaded, not sky130A, so start it with the kit's sky130A.magicrc"
    }
}

# Quote a refused value on one line
proc olitrip::quoted {value} {
    return '[regsub -all {\s+} $value { }]'
}

# Stop on a value outside its limits
#
# Every limit is printed in this one format, with the unit after the value and
# the bound, and the device when the bound belongs to one.
proc olitrip::limit_error {generator key value side bound unit {device {}}} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    set which [expr {$side eq "below" ? "below the minimum" : "above the maximum"}]
    set text "$generator: parameter $key = $value$unit is $which of [spice_um $bound]$unit"
    if {$device ne ""} {
        append text " for $device"
    }
    error $text
}

# Read a plain decimal number and give it back without leading zeros
#
# Tcl's own reading takes 010 as octal, 0x10 as hex, and Inf and NaN as
# numbers, so only digits with at most one point and an optional exponent
# pass here. A minus sign passes only where the caller allows a negative value.
proc olitrip::need_number {generator key value {signed 0}} {
    set pattern {^(-?)(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    if {![regexp $pattern $value -> sign digits exponent] || ($sign ne "" && !$signed)} {
        error "$generator: parameter $key = [quoted $value] is not a plain decimal number"
    }
    regsub {^0+(?=\d)} $digits {} digits
    return $sign$digits$exponent
}

# Check a length against its limits and the grid, and give back its reading
proc olitrip::need_length {generator key value minimum maximum {device {}}} {
    set number [need_number $generator $key $value]
    if {$number < $minimum - 1e-9} {
        limit_error $generator $key $value below $minimum um $device
    }
    if {$number > $maximum + 1e-9} {
        limit_error $generator $key $value above $maximum um $device
    }
    need_grid $generator $key $value $number
    return $number
}

# Check a coordinate that may be negative, and give back its reading
proc olitrip::need_coordinate {generator key value reach} {
    set number [need_number $generator $key $value 1]
    if {$number < -$reach - 1e-9} {
        limit_error $generator $key $value below -$reach um
    }
    if {$number > $reach + 1e-9} {
        limit_error $generator $key $value above $reach um
    }
    need_grid $generator $key $value $number
    return $number
}

# Refuse a length off the 5 nm grid
proc olitrip::need_grid {generator key value number} {
    set count [expr {$number / [rule grid]}]
    if {abs($count - round($count)) > 1e-6} {
        error "$generator: parameter $key = $value um is off the 5 nm grid"
    }
}

# Check a whole count against its limits and give back its reading
proc olitrip::need_count {generator key value minimum maximum} {
    if {![regexp {^\d+$} $value]} {
        error "$generator: parameter $key = [quoted $value] is not a whole number in decimal digits"
    }
    regsub {^0+(?=\d)} $value {} digits
    if {$digits < $minimum} {
        limit_error $generator $key $value below $minimum {}
    }
    if {$digits > $maximum} {
        limit_error $generator $key $value above $maximum {}
    }
    return $digits
}

# Refuse a value that is not one of a list
proc olitrip::need_choice {generator key value choices} {
    if {$value ni $choices} {
        error "$generator: parameter $key = [quoted $value] is not one of: [join $choices {, }]"
    }
}

# Refuse a list that is not a set of distinct choices, and give it back
proc olitrip::need_set {generator key value choices} {
    if {[catch {llength $value}]} {
        error "$generator: parameter $key = [quoted $value] is not a list"
    }
    set seen {}
    foreach item $value {
        need_choice $generator $key $item $choices
        if {$item in $seen} {
            error "$generator: parameter $key = [quoted $value] names $item twice"
        }
        lappend seen $item
    }
    return $seen
}

# Refuse a cell name that Magic or SPICE would mangle
proc olitrip::need_name {generator value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$generator: cell name '$value' must be a letter followed by letters, digits or underscores"
    }
}

# Refuse to redraw a cell that another cell places as a subcell
#
# Magic does not delete a cell in use, so a redraw would paint over a
# subcell of another cell. A stage names its own device cells as children,
# which the stage itself may place while it is being redrawn.
proc olitrip::need_free {generator name {children {}}} {
    set cells [magic::cellname list allcells]
    foreach cell [concat [list $name] $children] {
        if {$cell ni $cells} continue
        set users {}
        foreach parent [magic::cellname list parents $cell] {
            if {$cell eq $name || $parent ne $name} {
                lappend users $parent
            }
        }
        if {[llength $users] > 0} {
            set users [join [lsort -unique $users] {, }]
            error "$generator: cell $cell is placed in $users, so it cannot be redrawn"
        }
    }
}

# Refuse to draw a cell that this session cannot draw cleanly
proc olitrip::need_drawable {generator name {children {}}} {
    need_tech $generator
    need_name $generator $name
    need_free $generator $name $children
}
