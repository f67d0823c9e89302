namespace eval trecs {
    variable cells [dict create]
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable keys {sites inputs outputs function widths}
}

proc trecs::cell {name body} {
    variable cells
    variable keys
    if {[dict exists $cells $name]} {
        error "cell $name is listed twice"
    }
    if {[catch {dict size $body}]} {
        error "cell $name: its entry is not a list of keys and values"
    }
    foreach key [dict keys $body] {
        if {$key ni $keys} {
            error "cell $name: unknown key $key"
        }
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            error "cell $name: no $key"
        }
    }
    set sites [dict get $body sites]
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell $name: sites must be a positive whole number, not '$sites'"
    }
    dict for {device width} [dict get $body widths] {
        if {![string is double -strict $width] || $width <= 0} {
            error "cell $name: width of $device must be a positive number of um, not '$width'"
        }
    }
    dict set cells $name $body
}

proc trecs::load_library {{path {}}} {
    variable cells
    variable root
    if {$path eq {}} {
        set path [file join $root cells library.tcl]
    }
    set cells [dict create]
    namespace eval :: [list source $path]
    return [dict keys $cells]
}

proc trecs::cell_names {} {
    variable cells
    return [dict keys $cells]
}

proc trecs::cell_get {name key} {
    variable cells
    if {![dict exists $cells $name]} {
        error "cell $name is not in the cell table"
    }
    return [dict get $cells $name $key]
}

proc trecs::width {name device} {
    set widths [cell_get $name widths]
    if {![dict exists $widths $device]} {
        error "cell $name has no width for $device"
    }
    return [dict get $widths $device]
}

proc trecs::read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# A file is written whole or not at all, so a failed run leaves the old one.
proc trecs::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.[pid].partial
    try {
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $path
    } on error {message options} {
        catch {close $channel}
        file delete $partial
        return -options $options $message
    }
    return $path
}
