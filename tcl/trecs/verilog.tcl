namespace eval trecs::verilog {
    variable supplies {VPWR supply1 VGND supply0 VPB supply1 VNB supply0}
}

# function parser

# Liberty binds ! tighter than ^, ^ tighter than &, and & tighter than |.
# Verilog binds & tighter than ^, so every nested operation is written out
# in parentheses rather than relying on either language's precedence.
proc trecs::verilog::parse {cell output text inputs} {
    set where "cell $cell: function of $output '$text'"
    set tokens [tokenize $where $text]
    if {[llength $tokens] == 0} {
        error "$where is empty"
    }
    set position 0
    set tree [parse_or $where $tokens position $inputs]
    if {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token eq ")"} {
            error "$where: unbalanced parentheses, ')' has no '('"
        }
        error "$where: expected an operator before '$token'"
    }
    return $tree
}

proc trecs::verilog::tokenize {where text} {
    set tokens {}
    set length [string length $text]
    for {set index 0} {$index < $length} {} {
        set char [string index $text $index]
        if {[string is space $char]} {
            incr index
        } elseif {$char in {! & | ^ ( )}} {
            lappend tokens $char
            incr index
        } elseif {[regexp {\A[A-Za-z_][A-Za-z0-9_]*} [string range $text $index end] name]} {
            lappend tokens $name
            incr index [string length $name]
        } else {
            error "$where: '$char' is not an input name or one of ! & | ^ ( )"
        }
    }
    return $tokens
}

proc trecs::verilog::parse_or {where tokens positionName inputs} {
    upvar 1 $positionName position
    return [parse_chain $where $tokens position $inputs | or parse_and]
}

proc trecs::verilog::parse_and {where tokens positionName inputs} {
    upvar 1 $positionName position
    return [parse_chain $where $tokens position $inputs & and parse_xor]
}

proc trecs::verilog::parse_xor {where tokens positionName inputs} {
    upvar 1 $positionName position
    return [parse_chain $where $tokens position $inputs ^ xor parse_not]
}

proc trecs::verilog::parse_chain {where tokens positionName inputs operator kind next} {
    upvar 1 $positionName position
    set operands [list [$next $where $tokens position $inputs]]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        lappend operands [$next $where $tokens position $inputs]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $kind {*}$operands]
}

proc trecs::verilog::parse_not {where tokens positionName inputs} {
    upvar 1 $positionName position
    if {[lindex $tokens $position] eq "!"} {
        incr position
        return [list not [parse_not $where $tokens position $inputs]]
    }
    return [parse_operand $where $tokens position $inputs]
}

proc trecs::verilog::parse_operand {where tokens positionName inputs} {
    upvar 1 $positionName position
    set previous [expr {$position > 0 ? [lindex $tokens $position-1] : ""}]
    set token [lindex $tokens $position]
    if {$position >= [llength $tokens] || $token in {& | ^ )}} {
        if {$previous in {! & | ^}} {
            error "$where: operator '$previous' has no right operand"
        }
        if {$token eq ")"} {
            if {$previous eq "("} {
                error "$where: empty parentheses"
            }
            error "$where: unbalanced parentheses, ')' has no '('"
        }
        if {$token eq ""} {
            error "$where: unbalanced parentheses, '(' has no ')'"
        }
        error "$where: operator '$token' has no left operand"
    }
    incr position
    if {$token eq "("} {
        set tree [parse_or $where $tokens position $inputs]
        if {[lindex $tokens $position] ne ")"} {
            error "$where: unbalanced parentheses, '(' has no ')'"
        }
        incr position
        return $tree
    }
    if {$token ni $inputs} {
        error "$where: '$token' is not an input of the cell (inputs: $inputs)"
    }
    return [list name $token]
}

# expressions

proc trecs::verilog::expression {tree} {
    set kind [lindex $tree 0]
    switch -- $kind {
        name {
            return [lindex $tree 1]
        }
        not {
            set inner [lindex $tree 1]
            if {[lindex $inner 0] eq "name"} {
                return "~[lindex $inner 1]"
            }
            return "~([expression $inner])"
        }
    }
    set operator [dict get {and & or | xor ^} $kind]
    set terms {}
    foreach operand [lrange $tree 1 end] {
        if {[lindex $operand 0] in {name not}} {
            lappend terms [expression $operand]
        } else {
            lappend terms "([expression $operand])"
        }
    }
    return [join $terms " $operator "]
}

# cell checks

proc trecs::verilog::pins {cell} {
    variable supplies
    set inputs [trecs::cell_get $cell inputs]
    set outputs [trecs::cell_get $cell outputs]
    if {[llength $outputs] == 0} {
        error "cell $cell has no outputs"
    }
    set seen {}
    foreach pin [concat $outputs $inputs] {
        if {![regexp {\A[A-Za-z_][A-Za-z0-9_]*\Z} $pin]} {
            error "cell $cell: pin name '$pin' is not a Verilog name"
        }
        if {[dict exists $supplies $pin]} {
            error "cell $cell: pin $pin is a supply name"
        }
        if {$pin in $seen} {
            error "cell $cell: pin $pin is listed twice"
        }
        lappend seen $pin
    }
    return [list $outputs $inputs]
}

proc trecs::verilog::functions {cell} {
    lassign [pins $cell] outputs inputs
    set function [trecs::cell_get $cell function]
    if {[catch {llength $function} count] || $count % 2} {
        error "cell $cell: function is not a list of outputs and expressions"
    }
    set trees [dict create]
    foreach {pin text} $function {
        if {$pin ni $outputs} {
            error "cell $cell: function given for $pin, which is not an output (outputs: $outputs)"
        }
        if {[dict exists $trees $pin]} {
            error "cell $cell: function of $pin is given twice"
        }
        dict set trees $pin [parse $cell $pin $text $inputs]
    }
    foreach pin $outputs {
        if {![dict exists $trees $pin]} {
            error "cell $cell: output $pin has no function"
        }
    }
    return $trees
}

# modules

proc trecs::verilog::module {cell} {
    variable supplies
    set trees [functions $cell]
    lassign [pins $cell] outputs inputs
    set signals [concat $outputs $inputs]
    set powered [concat $signals [dict keys $supplies]]

    lappend lines "`celldefine" "module $cell ("
    lappend lines "`ifdef USE_POWER_PINS"
    lappend lines {*}[port_list $powered]
    lappend lines "`else"
    lappend lines {*}[port_list $signals]
    lappend lines "`endif" ");" ""

    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    foreach pin $inputs {
        lappend lines "    input  $pin;"
    }
    lappend lines ""

    lappend lines "`ifdef USE_POWER_PINS"
    foreach pin [dict keys $supplies] {
        lappend lines "    input  $pin;"
    }
    lappend lines "`else"
    dict for {pin kind} $supplies {
        lappend lines "    $kind $pin;"
    }
    lappend lines "`endif" ""

    foreach pin $outputs {
        lappend lines "    assign $pin = [expression [dict get $trees $pin]];"
    }
    lappend lines "" "endmodule" "`endcelldefine"
    return [join $lines \n]
}

proc trecs::verilog::port_list {ports} {
    set lines {}
    foreach port [lrange $ports 0 end-1] {
        lappend lines "    $port,"
    }
    lappend lines "    [lindex $ports end]"
    return $lines
}

# library file

proc trecs::verilog::text {table {cells {}}} {
    if {[llength $cells] == 0} {
        set cells [trecs::cell_names]
    }
    if {[llength $cells] == 0} {
        error "the cell table $table holds no cells"
    }
    set parts [list \
        "// Generated by tcl/write_verilog.tcl from $table. Do not edit." \
        "" \
        "`timescale 1ns / 1ps" \
        "`default_nettype none"]
    foreach cell $cells {
        lappend parts "" [module $cell]
    }
    lappend parts "" "`default_nettype wire"
    return "[join $parts \n]\n"
}

proc trecs::verilog::write {path table {cells {}}} {
    set text [text $table $cells]
    file mkdir [file dirname $path]
    set partial $path.[pid].partial
    set channel [open $partial w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $partial $path
    return $path
}
