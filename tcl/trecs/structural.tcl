namespace eval trecs::structural {
    variable token_pattern {\A(?:\s+|//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/|/\*|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+|[()\[\]:;,.{}]|.)}
    variable keywords {
        module endmodule input output wire assign inout reg tri wand wor
        supply0 supply1 parameter localparam defparam always initial
        generate function task specify primitive
    }
    variable supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}

    # The kit cells that the flow adds without changing the logic: taps and fill.
    variable set_aside {^sky130_fd_sc_hd__(?:tapvpwrvgnd_1|fill_[0-9]+)$}

    # parser state
    variable tokens {}
    variable position 0
    variable file {}
    variable context {}
}

# tokens

# Each token is {kind text line}. An escaped identifier is a name like any
# other, without its backslash, and is never a keyword. A character outside
# the subset becomes a token of kind other, which no rule of the parser takes.
proc trecs::structural::tokenize {text path} {
    variable token_pattern
    variable keywords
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
        if {[string is space $first] || [string match //* $token]
                || ([string match {/\**\*/} $token] && [string length $token] >= 4)} {
            incr line $lines
            continue
        }
        if {$token eq "/*"} {
            error "$path:$line: a comment with no closing */"
        }
        if {$first eq "\\"} {
            lappend tokens [list name [string range $token 1 end] $line]
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            lappend tokens [list [expr {$token in $keywords ? "keyword" : "name"}] $token $line]
        } elseif {[string is digit $first]} {
            lappend tokens [list number $token $line]
        } elseif {$token in {( ) [ ] : ; , . \{ \}}} {
            lappend tokens [list $token $token $line]
        } else {
            lappend tokens [list other $token $line]
        }
    }
    return $tokens
}

proc trecs::structural::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position 0]
}

proc trecs::structural::take {} {
    variable tokens
    variable position
    variable file
    variable context
    if {$position >= [llength $tokens]} {
        if {$context ne {}} {
            lassign $context name line
            error "$file:$line: module $name has no endmodule"
        }
        error "$file: the file ends early"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc trecs::structural::expect {kind what} {
    variable file
    lassign [take] found text line
    if {$found ne $kind} {
        error "$file:$line: expected $what, found '$text'"
    }
    return [list $text $line]
}

# files

proc trecs::structural::read_files {paths} {
    set modules [dict create]
    foreach path $paths {
        dict for {name module} [read_file $path] {
            if {[dict exists $modules $name]} {
                set other [dict get $modules $name]
                error "[dict get $module file]:[dict get $module line]: module $name is also defined at\
                    [dict get $other file]:[dict get $other line]"
            }
            dict set modules $name $module
        }
    }
    return $modules
}

proc trecs::structural::read_file {path} {
    if {![file isfile $path]} {
        error "Verilog file $path does not exist"
    }
    return [read_text [trecs::read_file $path] $path]
}

# Each module is a dict of name, file, line, ports (a list of {name
# direction range} in header order), nets (name to range, {} for a scalar)
# and instances (dicts of name, cell, line and connections, which map each
# pin to {} when left open, {net} or {net bit}).
proc trecs::structural::read_text {text path} {
    variable tokens [tokenize $text $path]
    variable position 0
    variable file $path
    variable context {}
    set modules [dict create]
    while {$position < [llength $tokens]} {
        lassign [take] kind word line
        if {$kind ne "keyword" || $word ne "module"} {
            error "$path:$line: expected module, found '$word'"
        }
        set module [read_module $line]
        set name [dict get $module name]
        if {[dict exists $modules $name]} {
            error "$path:$line: module $name is defined twice"
        }
        dict set modules $name $module
    }
    if {[dict size $modules] == 0} {
        error "$path holds no module"
    }
    return $modules
}

proc trecs::structural::read_module {line} {
    variable file
    variable context
    lassign [expect name "a module name"] name
    set context [list $name $line]

    # port list
    set header {}
    expect ( "'(' after module $name"
    if {[peek] eq ")"} {
        take
    } else {
        while {1} {
            lassign [expect name "a port name in the header of $name"] port port_line
            if {$port in $header} {
                error "$file:$port_line: port $port is listed twice in the header of $name"
            }
            lappend header $port
            lassign [take] kind text token_line
            if {$kind eq ")"} {
                break
            }
            if {$kind ne ","} {
                error "$file:$token_line: expected ',' or ')' in the header of $name, found '$text'"
            }
        }
    }
    expect ";" "';' after the header of $name"

    # body
    set nets [dict create]
    set directions [dict create]
    set instances {}
    set names {}
    set uses {}
    while {1} {
        lassign [take] kind word word_line
        if {$kind eq "keyword"} {
            switch -- $word {
                endmodule {
                    break
                }
                module {
                    error "$file:$line: module $name has no endmodule"
                }
                input - output - wire {
                    read_declaration $word $word_line $name $header nets directions
                }
                default {
                    error "$file:$word_line: $word statements are not read"
                }
            }
        } elseif {$kind eq "name"} {
            set instance [read_instance $word $word_line uses]
            set instance_name [dict get $instance name]
            if {$instance_name in $names} {
                error "$file:[dict get $instance line]: instance $instance_name appears twice in $name"
            }
            lappend names $instance_name
            lappend instances $instance
        } else {
            error "$file:$word_line: expected a declaration or an instance in $name, found '$word'"
        }
    }
    set context {}

    # checks
    set ports {}
    foreach port $header {
        if {![dict exists $directions $port]} {
            error "$file:$line: port $port of $name is declared neither input nor output"
        }
        lappend ports [list $port [dict get $directions $port] [dict get $nets $port]]
    }
    dict for {net range} $nets {
        foreach bit [expand_bus $net $range] {
            if {$bit ne $net && [dict exists $nets $bit]} {
                error "$file:$line: $bit in $name names both a bit of bus $net and a net of its own"
            }
        }
    }
    foreach use $uses {
        lassign $use net bit use_line
        if {![dict exists $nets $net]} {
            error "$file:$use_line: net $net is not declared in $name"
        }
        set range [dict get $nets $net]
        if {$bit eq {}} {
            continue
        }
        if {$range eq {}} {
            error "$file:$use_line: net $net of $name is no bus, so $net\[$bit\] does not exist"
        }
        lassign $range msb lsb
        if {$bit > max($msb, $lsb) || $bit < min($msb, $lsb)} {
            error "$file:$use_line: $net\[$bit\] lies outside $net\[$msb:$lsb\] in $name"
        }
    }
    return [dict create name $name file $file line $line ports $ports nets $nets instances $instances]
}

# A port may be declared again as a wire of the same range, as netlist
# writers do.
proc trecs::structural::read_declaration {kind line module header netsName directionsName} {
    variable file
    upvar 1 $netsName nets $directionsName directions
    set range {}
    if {[peek] eq "\["} {
        take
        lassign [expect number "a bit number in the range"] msb
        expect : "':' in the range"
        lassign [expect number "a bit number in the range"] lsb
        expect \] "']' after the range"
        set range [list [scan $msb %d] [scan $lsb %d]]
    }
    while {1} {
        lassign [expect name "a net name after $kind"] net net_line
        set directed [dict exists $directions $net]
        if {$kind ne "wire" && $net ni $header} {
            error "$file:$net_line: $net is declared $kind but is not in the header of $module"
        }
        if {[dict exists $nets $net]} {
            set again [expr {$kind eq "wire" ? $directed : !$directed}]
            if {!$again || [dict get $nets $net] ne $range} {
                error "$file:$net_line: $net is declared twice in $module"
            }
        }
        if {$kind ne "wire"} {
            dict set directions $net $kind
        }
        dict set nets $net $range
        lassign [take] found text token_line
        if {$found eq ";"} {
            return
        }
        if {$found ne ","} {
            error "$file:$token_line: expected ',' or ';' after $net, found '$text'"
        }
    }
}

proc trecs::structural::read_instance {cell line usesName} {
    variable file
    upvar 1 $usesName uses
    lassign [expect name "an instance name after $cell"] name
    expect ( "'(' after instance $name"
    set connections [dict create]
    if {[peek] eq ")"} {
        take
    } else {
        while {1} {
            lassign [take] kind text pin_line
            if {$kind ne "."} {
                error "$file:$pin_line: instance $name connects by position; only .PIN(NET) is read"
            }
            lassign [expect name "a pin name after '.'"] pin pin_line
            expect ( "'(' after .$pin"
            set reference {}
            if {[peek] ne ")"} {
                lassign [read_reference $name $pin] net bit net_line
                lappend uses [list $net $bit $net_line]
                set reference [expr {$bit eq {} ? [list $net] : [list $net $bit]}]
            }
            expect ) "')' after the net of .$pin"
            if {[dict exists $connections $pin]} {
                error "$file:$pin_line: pin $pin of instance $name is connected twice"
            }
            dict set connections $pin $reference
            lassign [take] kind text token_line
            if {$kind eq ")"} {
                break
            }
            if {$kind ne ","} {
                error "$file:$token_line: expected ',' or ')' in instance $name, found '$text'"
            }
        }
    }
    expect ";" "';' after instance $name"
    return [dict create name $name cell $cell line $line connections $connections]
}

# {net bit line}, with bit {} for a whole net
proc trecs::structural::read_reference {instance pin} {
    variable file
    lassign [take] kind text line
    switch -- $kind {
        \{ {
            error "$file:$line: .$pin of instance $instance is a concatenation, which is not read"
        }
        number {
            error "$file:$line: .$pin of instance $instance is a constant, which is not read"
        }
        name {}
        default {
            error "$file:$line: expected a net for .$pin of instance $instance, found '$text'"
        }
    }
    set bit {}
    if {[peek] eq "\["} {
        take
        lassign [expect number "a bit number after $text\["] bit
        if {[peek] eq ":"} {
            error "$file:$line: .$pin of instance $instance is a part select, which is not read"
        }
        expect \] "']' after $text\[$bit"
        set bit [scan $bit %d]
    }
    return [list $text $bit $line]
}

# bits

# from the left index of the range to the right, as Verilog connects them
proc trecs::structural::expand_bus {net range} {
    if {$range eq {}} {
        return [list $net]
    }
    lassign $range left right
    set step [expr {$left >= $right ? -1 : 1}]
    set bits {}
    for {set index $left} {$index != $right + $step} {incr index $step} {
        lappend bits "$net\[$index\]"
    }
    return $bits
}

proc trecs::structural::bits {module reference} {
    if {$reference eq {}} {
        return {}
    }
    lassign $reference net bit
    if {$bit ne {}} {
        return [list "$net\[$bit\]"]
    }
    return [expand_bus $net [dict get $module nets $net]]
}

# flattening

# Every leaf instance under top, in the order of the netlist text, as dicts of
# path (instance names joined with /), cell, file, line and connections,
# which map each pin to the flattened names of its bits ({} when open).
proc trecs::structural::flatten {modules top} {
    if {![dict exists $modules $top]} {
        error "no module $top in the files read"
    }
    set leaves {}
    expand_module $modules $top {} {} {} leaves
    return $leaves
}

proc trecs::structural::expand_module {modules name prefix map stack leavesName} {
    upvar 1 $leavesName leaves
    if {$name in $stack} {
        error "module $name instantiates itself through [join [linsert $stack end $name] { > }]"
    }
    lappend stack $name
    set module [dict get $modules $name]
    set file [dict get $module file]
    foreach instance [dict get $module instances] {
        set path $prefix[dict get $instance name]
        set cell [dict get $instance cell]
        set line [dict get $instance line]
        set connections [dict create]
        dict for {pin reference} [dict get $instance connections] {
            set flat {}
            foreach bit [bits $module $reference] {
                lappend flat [expr {[dict exists $map $bit] ? [dict get $map $bit] : "$prefix$bit"}]
            }
            dict set connections $pin $flat
        }
        if {![dict exists $modules $cell]} {
            lappend leaves [dict create path $path cell $cell file $file line $line connections $connections]
            continue
        }

        # An open output of a submodule keeps its own net inside, under the instance's path.
        set inner [dict get $modules $cell]
        set inner_map [dict create]
        set port_names {}
        foreach port [dict get $inner ports] {
            lassign $port port_name direction range
            lappend port_names $port_name
            set port_bits [expand_bus $port_name $range]
            set outer {}
            if {[dict exists $connections $port_name]} {
                set outer [dict get $connections $port_name]
            }
            if {$outer eq {}} {
                if {$direction eq "input"} {
                    error "$file:$line: input $port_name of instance $path ($cell) is not connected"
                }
                continue
            }
            if {[llength $outer] != [llength $port_bits]} {
                error "$file:$line: instance $path connects [llength $outer] bits to $port_name of $cell,\
                    which has [llength $port_bits]"
            }
            foreach port_bit $port_bits outer_bit $outer {
                dict set inner_map $port_bit $outer_bit
            }
        }
        foreach pin [dict keys $connections] {
            if {$pin ni $port_names} {
                error "$file:$line: instance $path connects $pin, which is no port of $cell"
            }
        }
        expand_module $modules $cell $path/ $inner_map $stack leaves
    }
}

# block schematic

# bus by bus in header order, bit 0 first
proc trecs::structural::block_ports {module} {
    set ports {}
    foreach port [dict get $module ports] {
        lassign $port name direction range
        set bits [expand_bus $name $range]
        if {$range ne {} && [lindex $range 0] > [lindex $range 1]} {
            set bits [lreverse $bits]
        }
        lappend ports {*}$bits
    }
    return $ports
}

proc trecs::structural::cell_ports {folder cell} {
    set path [file join $folder $cell $cell.spice]
    if {![file isfile $path]} {
        error "no schematic of $cell at $path"
    }
    foreach statement [trecs::netlist::statements [trecs::read_file $path]] {
        set words [regexp -all -inline {\S+} $statement]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [list $path [lrange $words 2 end]]
        }
    }
    error "$path has no .subckt $cell"
}

# SPICE has no hierarchy separator of its own here, and its names are
# case-blind, so flattened names are checked for clashes after / becomes _.
proc trecs::structural::spice_name {name} {
    return [string map {/ _} $name]
}

proc trecs::structural::claim {takenName kind name origin {where {}}} {
    upvar 1 $takenName taken
    set key [string tolower $name]
    if {[dict exists $taken $kind $key] && [dict get $taken $kind $key] ne $origin} {
        error "$where${kind}s [dict get $taken $kind $key] and $origin would both be $name in the schematic"
    }
    dict set taken $kind $key $origin
}

# Returns a dict of ports (the .subckt order) and text.
proc trecs::structural::schematic {top paths {folder {}}} {
    variable supplies
    if {$folder eq {}} {
        set folder [file join $::trecs::root cells]
    }
    set modules [read_files $paths]
    set cells [trecs::cell_names]
    dict for {name module} $modules {
        if {$name in $cells} {
            error "[dict get $module file]:[dict get $module line]: module $name has the name of a TRECS cell"
        }
    }
    set leaves [flatten $modules $top]
    set ports [block_ports [dict get $modules $top]]

    set taken [dict create]
    foreach supply {VGND VPWR} {
        claim taken net $supply "supply $supply"
    }
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            error "port $port of $top is a supply name, and the schematic adds VGND and VPWR itself"
        }
        claim taken net $port $port
    }

    set schematics [dict create]
    set lines {}
    foreach leaf $leaves {
        dict with leaf {}
        set where "$file:$line: instance $path"
        if {$cell ni $cells} {
            error "$where is of $cell, which is neither a TRECS cell nor a module of the files read"
        }
        set pins [concat [trecs::cell_get $cell inputs] [trecs::cell_get $cell outputs]]
        if {![dict exists $schematics $cell]} {
            lassign [cell_ports $folder $cell] schematic order
            set signals {}
            foreach port $order {
                if {![dict exists $supplies $port]} {
                    lappend signals $port
                }
            }
            if {[lsort $signals] ne [lsort $pins]} {
                error "the .subckt line of $cell in $schematic has the signals [join $signals],\
                    and the cell table names the pins [join $pins]"
            }
            dict set schematics $cell $order
        }
        foreach pin [dict keys $connections] {
            if {$pin ni $pins} {
                error "$where connects $pin, which is no pin of $cell"
            }
        }
        claim taken instance X[spice_name $path] $path "$file:$line: "
        set nodes {}
        foreach port [dict get $schematics $cell] {
            if {[dict exists $supplies $port]} {
                lappend nodes [dict get $supplies $port]
                continue
            }
            set bits {}
            if {[dict exists $connections $port]} {
                set bits [dict get $connections $port]
            }
            if {[llength $bits] > 1} {
                error "$where connects [llength $bits] bits to $port of $cell"
            }
            if {$bits eq {}} {
                if {$port in [trecs::cell_get $cell inputs]} {
                    error "$where leaves input $port of $cell open"
                }
                set net [spice_name $path]_$port
                claim taken net $net "open $port of $path" "$file:$line: "
            } else {
                set net [spice_name [lindex $bits 0]]
                claim taken net $net [lindex $bits 0] "$file:$line: "
            }
            lappend nodes $net
        }
        lappend lines "X[spice_name $path] [join $nodes] $cell"
    }

    set text [join [list \
        "* Generated by tcl/write_block_schematic.tcl from [join $paths {, }]. Do not edit." \
        ".subckt $top [join $ports] VGND VPWR" \
        {*}$lines \
        ".ends $top" {}] \n]
    return [dict create ports [concat $ports VGND VPWR] text $text]
}

proc trecs::structural::write_schematic {output top paths} {
    set schematic [schematic $top $paths]
    trecs::write_file $output [dict get $schematic text]
    return [dict get $schematic ports]
}

# instance comparison

# path to cell of every leaf but the kit's taps and fill, and how many of those
proc trecs::structural::instance_cells {top paths} {
    variable set_aside
    set cells [dict create]
    set aside 0
    foreach leaf [flatten [read_files $paths] $top] {
        dict with leaf {}
        if {[regexp $set_aside $cell]} {
            incr aside
            continue
        }
        if {[dict exists $cells $path]} {
            error "$file:$line: instance $path appears twice once flattened"
        }
        dict set cells $path $cell
    }
    return [list $cells $aside]
}

# Returns a dict of differences (one sentence each, by instance path),
# matched and set_aside (the kit's taps and fill in the final netlist).
proc trecs::structural::compare {top final structural} {
    lassign [instance_cells $top [list $final]] built aside
    lassign [instance_cells $top $structural] drawn
    set differences {}
    set matched 0
    foreach path [lsort -dictionary [dict keys [dict merge $built $drawn]]] {
        if {![dict exists $drawn $path]} {
            lappend differences "extra instance $path ([dict get $built $path]) in $final"
        } elseif {![dict exists $built $path]} {
            lappend differences "missing instance $path ([dict get $drawn $path]) in $final"
        } elseif {[dict get $built $path] ne [dict get $drawn $path]} {
            lappend differences "instance $path is [dict get $built $path] in $final\
                and [dict get $drawn $path] in the structural Verilog"
        } else {
            incr matched
        }
    }
    return [dict create differences $differences matched $matched set_aside $aside]
}
