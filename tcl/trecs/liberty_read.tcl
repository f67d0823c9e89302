namespace eval trecs::liberty {
    variable token_pattern {\A(?:\s+|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t\r]*\n|"[^"\n]*"|[{}():;,]|[^\s{}():;,"\\]+|.)}
    variable number_pattern {\A[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\Z}

    # The kit writes one grid to different precision in different groups
    # (0.1224740 and 0.1224745 ns), so index values are matched to one part
    # in 10^4. Neighbouring grid values differ by a factor of two or more.
    variable index_tolerance 1e-4
}

# files

proc trecs::liberty::read_file {path} {
    if {![file isfile $path]} {
        error "Liberty file $path does not exist"
    }
    return [read_text [trecs::read_file $path] $path]
}

proc trecs::liberty::read_text {text path} {
    set tokens [read_tokens $text $path]
    set position 0
    set statements [read_statements $tokens position $path {}]
    set libraries {}
    foreach {kind entry} $statements {
        if {$kind ne "group" || [dict get $entry name] ne "library"} {
            error "$path:[dict get $entry line]: [dict get $entry name] stands outside the library group"
        }
        lappend libraries $entry
    }
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, not one"
    }
    return [read_library [lindex $libraries 0] $path]
}

# tokens

proc trecs::liberty::read_tokens {text path} {
    variable token_pattern
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        regexp -start $position -indices $token_pattern $text span
        set token [string range $text $position [lindex $span 1]]
        set position [expr {[lindex $span 1] + 1}]
        set first [string index $token 0]
        set lines [expr {[string length $token] - [string length [string map {\n {}} $token]]}]
        if {[string is space $first]
                || ([string match {/\**\*/} $token] && [string length $token] >= 4)
                || ($first eq "\\" && $lines)} {
            incr line $lines
            continue
        }
        if {$first eq "\\"} {
            error "$path:$line: a backslash that does not end the line"
        }
        if {$first eq "\""} {
            if {[string length $token] < 2} {
                error "$path:$line: a string with no closing quote"
            }
            lappend tokens [list string [string range $token 1 end-1] $line]
        } elseif {$first in {\{ \} ( ) : ; ,}} {
            lappend tokens [list $first $token $line]
        } elseif {[string first /* $token] >= 0} {
            error "$path:$line: a comment with no closing */"
        } else {
            lappend tokens [list word $token $line]
        }
    }
    return $tokens
}

# statements

# A statement is a simple attribute (name : value ;), a complex attribute
# (name (values) ;) or a group (name (values) { statements }). Each is
# returned as its kind and a dict of name, values, line and, for a group,
# its statements.
proc trecs::liberty::read_statements {tokens positionName path opener} {
    upvar 1 $positionName position
    set statements {}
    while {1} {
        if {$position >= [llength $tokens]} {
            if {$opener ne ""} {
                lassign $opener name values line
                error "$path:$line: group $name ([join $values {, }]) has no closing brace"
            }
            return $statements
        }
        lassign [lindex $tokens $position] type text line
        incr position
        if {$type eq "\}"} {
            if {$opener eq ""} {
                error "$path:$line: '\}' closes no group"
            }
            return $statements
        }
        if {$type ne "word"} {
            error "$path:$line: expected an attribute or group name, found '$text'"
        }
        set name $text
        lassign [lindex $tokens $position] type text
        incr position
        if {$type eq ":"} {
            set value [read_value $tokens position $path $name]
            read_expect $tokens position $path ";" "after the value of $name"
            lappend statements simple [dict create name $name values [list $value] line $line]
            continue
        }
        if {$type ne "("} {
            error "$path:$line: expected ':' or '(' after $name, found '$text'"
        }
        set values [read_arguments $tokens position $path $name]
        lassign [lindex $tokens $position] type text
        incr position
        if {$type eq ";"} {
            lappend statements complex [dict create name $name values $values line $line]
        } elseif {$type eq "\{"} {
            set body [read_statements $tokens position $path [list $name $values $line]]
            lappend statements group [dict create name $name values $values line $line statements $body]
        } else {
            error "$path:$line: expected ';' or '\{' after $name (...), found '$text'"
        }
    }
}

proc trecs::liberty::read_value {tokens positionName path name} {
    upvar 1 $positionName position
    lassign [lindex $tokens $position] type text line
    if {$type ni {word string}} {
        if {$type eq ""} {
            error "$path: the file ends inside $name"
        }
        error "$path:$line: expected a value in $name, found '$text'"
    }
    incr position
    return $text
}

proc trecs::liberty::read_expect {tokens positionName path wanted context} {
    upvar 1 $positionName position
    lassign [lindex $tokens $position] type text line
    if {$type ne $wanted} {
        if {$type eq ""} {
            error "$path: the file ends where '$wanted' is expected $context"
        }
        error "$path:$line: expected '$wanted' $context, found '$text'"
    }
    incr position
}

proc trecs::liberty::read_arguments {tokens positionName path name} {
    upvar 1 $positionName position
    set values {}
    if {[lindex $tokens $position 0] eq ")"} {
        incr position
        return $values
    }
    while {1} {
        lappend values [read_value $tokens position $path $name]
        lassign [lindex $tokens $position] type text line
        incr position
        if {$type eq ")"} {
            return $values
        }
        if {$type ne ","} {
            if {$type eq ""} {
                error "$path: the file ends inside $name (...)"
            }
            error "$path:$line: expected ',' or ')' in $name (...), found '$text'"
        }
    }
}

# groups

# Returns the simple attributes of a group as a dict, refusing one that is
# given twice.
proc trecs::liberty::read_attributes {group path} {
    set attributes [dict create]
    set lines [dict create]
    foreach {kind entry} [dict get $group statements] {
        if {$kind ne "simple"} {
            continue
        }
        set name [dict get $entry name]
        if {[dict exists $attributes $name]} {
            error "$path:[dict get $entry line]: $name is given twice in [read_label $group] (first at line [dict get $lines $name])"
        }
        dict set attributes $name [lindex [dict get $entry values] 0]
        dict set lines $name [dict get $entry line]
    }
    return $attributes
}

proc trecs::liberty::read_entries {group kind name} {
    set found {}
    foreach {type entry} [dict get $group statements] {
        if {$type eq $kind && [dict get $entry name] eq $name} {
            lappend found $entry
        }
    }
    return $found
}

proc trecs::liberty::read_line {group name} {
    return [dict get [lindex [read_entries $group simple $name] 0] line]
}

proc trecs::liberty::read_label {group} {
    return "[dict get $group name] ([join [dict get $group values] {, }])"
}

proc trecs::liberty::read_name {group path} {
    set values [dict get $group values]
    if {[llength $values] != 1 || [lindex $values 0] eq ""} {
        error "$path:[dict get $group line]: [read_label $group] does not name one [dict get $group name]"
    }
    return [lindex $values 0]
}

proc trecs::liberty::read_number {text path line what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$path:$line: '$text' in $what is not a number"
    }
    return [expr {double($text)}]
}

proc trecs::liberty::read_numbers {text path line what} {
    set numbers {}
    foreach item [split $text ,] {
        lappend numbers [read_number [string trim $item] $path $line $what]
    }
    return $numbers
}

# library

proc trecs::liberty::read_library {group path} {
    set library [dict create path $path name [read_name $group $path]]
    set attributes [read_attributes $group $path]
    if {[dict exists $attributes time_unit]} {
        dict set library time_unit [dict get $attributes time_unit]
    }
    foreach entry [read_entries $group complex capacitive_load_unit] {
        lassign [dict get $entry values] scale unit
        set scale [read_number $scale $path [dict get $entry line] capacitive_load_unit]
        dict set library capacitive_load_unit [list $scale [string tolower $unit]]
    }

    set templates [dict create scalar 0]
    foreach {kind entry} [dict get $group statements] {
        if {$kind ne "group" || ![string match *_template [dict get $entry name]]} {
            continue
        }
        set name [read_name $entry $path]
        if {[dict exists $templates $name]} {
            error "$path:[dict get $entry line]: template $name is defined twice"
        }
        set count 0
        while {[dict exists [read_attributes $entry $path] variable_[expr {$count + 1}]]} {
            incr count
        }
        dict set templates $name $count
    }

    set cells [dict create]
    foreach {kind entry} [dict get $group statements] {
        if {$kind ne "group"} {
            continue
        }
        if {[dict get $entry name] eq "cell"} {
            set name [read_name $entry $path]
            if {[dict exists $cells $name]} {
                error "$path:[dict get $entry line]: cell $name is given twice (first at line [dict get $cells $name line])"
            }
            dict set cells $name [read_cell $entry $name $templates $path]
        } else {
            read_tables $entry $templates $path [read_label $entry]
        }
    }
    dict set library cells $cells
    return $library
}

# Checks every table below a group that the cell reader does not keep.
proc trecs::liberty::read_tables {group templates path where} {
    if {[llength [read_entries $group complex values]]} {
        read_table $group $templates $path $where
    }
    foreach {kind entry} [dict get $group statements] {
        if {$kind eq "group"} {
            read_tables $entry $templates $path "$where, [read_label $entry]"
        }
    }
}

# cells

proc trecs::liberty::read_cell {group cell templates path} {
    set attributes [read_attributes $group $path]
    set result [dict create line [dict get $group line] pins [dict create]]
    if {[dict exists $attributes area]} {
        dict set result area [read_number [dict get $attributes area] $path [read_line $group area] "area of $cell"]
    }
    set names [dict create]
    foreach {kind entry} [dict get $group statements] {
        if {$kind ne "group"} {
            continue
        }
        set type [dict get $entry name]
        set line [dict get $entry line]
        if {$type in {bus bundle}} {
            error "$path:$line: cell $cell has a $type group, whose pins this reader does not read"
        }
        if {$type ni {pin pg_pin}} {
            read_tables $entry $templates $path "cell $cell, [read_label $entry]"
            continue
        }
        set pin [read_name $entry $path]
        if {[dict exists $names $pin]} {
            error "$path:$line: pin $pin of cell $cell is given twice (first at line [dict get $names $pin])"
        }
        dict set names $pin $line
        if {$type eq "pin"} {
            dict set result pins $pin [read_pin $entry $cell $pin $templates $path]
        }
    }
    return $result
}

proc trecs::liberty::read_pin {group cell pin templates path} {
    set attributes [read_attributes $group $path]
    set result [dict create direction {} function {} timing {}]
    foreach key {direction function} {
        if {[dict exists $attributes $key]} {
            dict set result $key [dict get $attributes $key]
        }
    }
    foreach key {capacitance max_capacitance} {
        if {[dict exists $attributes $key]} {
            dict set result $key [read_number [dict get $attributes $key] $path [read_line $group $key] "$key of $cell/$pin"]
        }
    }
    set arcs [dict create]
    foreach {kind entry} [dict get $group statements] {
        if {$kind ne "group"} {
            continue
        }
        if {[dict get $entry name] ne "timing"} {
            read_tables $entry $templates $path "cell $cell, pin $pin, [read_label $entry]"
            continue
        }
        set timing [read_timing $entry $cell $pin $templates $path]
        foreach related [dict get $timing related_pin] {
            set key [list $related [dict get $timing timing_type] [dict get $timing timing_sense] [dict get $timing when]]
            if {[dict exists $arcs $key]} {
                error "$path:[dict get $entry line]: cell $cell has two timing groups from $related to $pin with the same type, sense and when (first at line [dict get $arcs $key])"
            }
            dict set arcs $key [dict get $entry line]
        }
        dict lappend result timing $timing
    }
    return $result
}

# Liberty's default timing_type is combinational. A missing timing_sense is
# returned empty, since Liberty derives it from the function.
proc trecs::liberty::read_timing {group cell pin templates path} {
    set line [dict get $group line]
    set attributes [read_attributes $group $path]
    if {![dict exists $attributes related_pin]} {
        error "$path:$line: a timing group of $cell/$pin has no related_pin"
    }
    set related [regexp -all -inline {\S+} [dict get $attributes related_pin]]
    if {[llength $related] == 0} {
        error "$path:$line: a timing group of $cell/$pin has an empty related_pin"
    }
    set result [dict create related_pin $related timing_sense {} timing_type combinational when {} line $line]
    foreach key {timing_sense timing_type when} {
        if {[dict exists $attributes $key]} {
            dict set result $key [dict get $attributes $key]
        }
    }
    set tables [dict create]
    foreach {kind entry} [dict get $group statements] {
        if {$kind ne "group"} {
            continue
        }
        set name [dict get $entry name]
        set where "$name of $cell/$pin from [join $related { }]"
        if {[dict exists $tables $name]} {
            error "$path:[dict get $entry line]: $where is given twice"
        }
        if {[llength [read_entries $entry complex values]] == 0} {
            read_tables $entry $templates $path $where
            continue
        }
        dict set tables $name [read_table $entry $templates $path $where]
    }
    dict set result tables $tables
    return $result
}

# tables

# Returns index_1 ... index_N and values, with values as a list of rows
# along the last index. Every index that the template declares must be in
# the table itself, because the reader takes nothing from a template but
# its number of variables.
proc trecs::liberty::read_table {group templates path where} {
    set line [dict get $group line]
    set template [read_name $group $path]
    if {![dict exists $templates $template]} {
        error "$path:$line: $where uses template $template, which the library does not define"
    }
    set variables [dict get $templates $template]
    set table [dict create]
    set lengths {}
    foreach {kind entry} [dict get $group statements] {
        set name [dict get $entry name]
        if {$kind eq "complex" && [regexp {\Aindex_([0-9]+)\Z} $name -> number] && $number > $variables} {
            error "$path:[dict get $entry line]: $where has $name, and its template $template has $variables variables"
        }
    }
    for {set number 1} {$number <= $variables} {incr number} {
        set entries [read_entries $group complex index_$number]
        if {[llength $entries] == 0} {
            error "$path:$line: $where has no index_$number"
        }
        if {[llength $entries] > 1} {
            error "$path:[dict get [lindex $entries 1] line]: $where has index_$number twice"
        }
        set entry [lindex $entries 0]
        if {[llength [dict get $entry values]] != 1} {
            error "$path:[dict get $entry line]: index_$number of $where is not one quoted list"
        }
        set index [read_numbers [lindex [dict get $entry values] 0] $path [dict get $entry line] "index_$number of $where"]
        foreach previous [lrange $index 0 end-1] next [lrange $index 1 end] {
            if {$next <= $previous} {
                error "$path:[dict get $entry line]: index_$number of $where does not rise ($previous then $next)"
            }
        }
        dict set table index_$number $index
        lappend lengths [llength $index]
    }

    set entries [read_entries $group complex values]
    if {[llength $entries] == 0} {
        error "$path:$line: $where has no values"
    }
    if {[llength $entries] > 1} {
        error "$path:[dict get [lindex $entries 1] line]: $where has values twice"
    }
    set entry [lindex $entries 0]
    set rows {}
    set count 0
    foreach text [dict get $entry values] {
        set row [read_numbers $text $path [dict get $entry line] "the values of $where"]
        lappend rows $row
        incr count [llength $row]
    }
    set expected [expr [join [concat 1 $lengths] *]]
    if {$count != $expected} {
        set product [expr {[llength $lengths] > 1 ? "[join $lengths { x }] = $expected" : $expected}]
        error "$path:[dict get $entry line]: $where holds $count values, not $product"
    }
    set width [expr {$variables ? [lindex $lengths end] : 1}]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$path:[dict get $entry line]: $where has a row of [llength $row] values, not $width"
        }
    }
    dict set table values $rows
    return $table
}

# Returns the entry of a table at one point of its grid, one index value
# for each variable. A point that is not on the grid is refused rather
# than interpolated.
proc trecs::liberty::table_at {table point where} {
    variable index_tolerance
    set positions {}
    set number 0
    foreach value $point {
        incr number
        if {![dict exists $table index_$number]} {
            error "$where has no index_$number"
        }
        set index [dict get $table index_$number]
        set position [lsearch -exact [lmap entry $index {
            expr {abs($entry - $value) <= $index_tolerance * abs($value)}
        }] 1]
        if {$position < 0} {
            error "$where has no index_$number value at $value (index_$number: [join $index {, }])"
        }
        lappend positions $position
    }
    if {[dict exists $table index_[expr {$number + 1}]]} {
        error "$where has more variables than the [llength $point] of the point"
    }
    set rows [dict get $table values]
    switch -- [llength $positions] {
        0 {return [lindex $rows 0 0]}
        1 {return [lindex $rows 0 [lindex $positions 0]]}
        2 {return [lindex $rows {*}$positions]}
    }
    error "$where: points of [llength $positions] variables are not read"
}
