namespace eval trecs::netlist {
    variable kit_prefix sky130_fd_pr__
}

proc trecs::netlist::extracted {cell} {
    return [file join $::trecs::root build extracted $cell.spice]
}

# continuation lines joined, comments dropped
proc trecs::netlist::statements {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string index [string trimleft $line] 0] eq "*" || [string trim $line] eq ""} {
            continue
        }
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {[llength $result] == 0} {
                error "the netlist begins with a continuation line"
            }
            lset result end "[lindex $result end] [string range [string trimleft $line] 1 end]"
            continue
        }
        lappend result [string trim $line]
    }
    return $result
}

# The subcircuit as a dict: name, ports, devices (each a dict of name, nodes,
# model and its parameters in their order) and the other lines as they stand.
proc trecs::netlist::read {path cell} {
    variable kit_prefix
    if {![file readable $path]} {
        error "no netlist of $cell at $path"
    }
    set text [trecs::read_file $path]

    set inside 0
    set found 0
    set result [dict create name $cell ports {} devices {} others {}]
    foreach statement [statements $text] {
        set words [regexp -all -inline {\S+} $statement]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$path: .subckt [lindex $words 1] starts inside another subcircuit"
            }
            if {[string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "$path holds .subckt $cell twice"
                }
                set inside 1
                set found 1
                dict set result ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "x" && [string first $kit_prefix [string tolower $statement]] >= 0} {
            dict lappend result devices [device $path $words]
        } elseif {[string index $first 0] in {c r}} {
            if {[llength $words] != 4} {
                error "$path: '$statement' is not an element with two nodes and a value"
            }
            dict lappend result others $statement
        } else {
            error "$path: '$statement' is no kit device, capacitor or resistor"
        }
    }
    if {!$found} {
        error "$path has no .subckt $cell"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    if {[llength [dict get $result devices]] == 0} {
        error "$path: .subckt $cell holds no kit device"
    }
    return $result
}

proc trecs::netlist::device {path words} {
    variable kit_prefix
    set nodes {}
    set model {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            if {$model eq {}} {
                error "$path: [lindex $words 0] has parameters before its model"
            }
            if {$value eq {}} {
                error "$path: [lindex $words 0] gives $key no value"
            }
            lappend parameters [string tolower $key] $value
        } elseif {$model ne {}} {
            error "$path: [lindex $words 0] has '$word' after its model"
        } elseif {[string match -nocase ${kit_prefix}* $word]} {
            set model [string tolower $word]
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] != 4} {
        error "$path: [lindex $words 0] has [llength $nodes] nodes, not drain, gate, source and body"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$path: [lindex $words 0] has no $key"
        }
    }
    return [dict create name [lindex $words 0] nodes $nodes model $model parameters $parameters]
}

# device geometry in um
proc trecs::netlist::size {device key} {
    set value [dict get $device parameters $key]
    if {![string is double -strict $value]} {
        error "[dict get $device name] gives $key as '$value', not a number of um"
    }
    return [expr {double($value)}]
}

# The device card that every deck of the project writes. Geometry stays a
# plain number, since the models scale it to um.
proc trecs::netlist::device_line {cell device} {
    set words [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
    dict for {key value} [dict get $device parameters] {
        lappend words $key=$value
    }
    return [join $words]
}

# The subcircuit as decks include it, under another name if given.
proc trecs::netlist::subckt {cell {path {}} {name {}}} {
    if {$path eq {}} {
        set path [extracted $cell]
    }
    if {$name eq {}} {
        set name $cell
    }
    set netlist [read $path $cell]
    set lines [list ".subckt $name [join [dict get $netlist ports]]"]
    foreach device [dict get $netlist devices] {
        lappend lines [device_line $cell $device]
    }
    lappend lines {*}[dict get $netlist others]
    lappend lines ".ends $name"
    return [join $lines \n]
}
