namespace eval trecs::timing {
    variable tolerance 0.15

    # The bench's ramp rises from 0 to 100% in 100 ps, which is 60 ps
    # between the Liberty's slew thresholds of 20% and 80%.
    variable input_slew 0.06

    variable rails {vpwr 1'b1 0 1'b0}
    variable kit sky130_fd_sc_hd

    # Carry sense with the benches' side inputs one high and one low, so that a
    # majority passes its carry on. OpenSTA's path, whose senses come from the
    # Liberty, is held to this table.
    variable inverting {
        trecs_inv_1 1
        trecs_maj3i_1 1
        sky130_fd_sc_hd__maj3_1 0
    }

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# chain

# stages in carry order, loads in pF
proc trecs::timing::chain {path} {
    variable rails
    set supplies $trecs::verilog::supplies
    if {![file readable $path]} {
        error "no chain bench at $path"
    }

    # cells and loads
    set instances {}
    set capacitors {}
    foreach statement [trecs::chain::statements [trecs::read_file $path]] {
        set words [regexp -all -inline {\S+} $statement]
        set name [lindex $words 0]
        if {[string match -nocase x* $name]} {
            set cell [lindex $words end]
            set nodes [string tolower [lrange $words 1 end-1]]
            if {[string first = $statement] >= 0} {
                error "$path: $name gives parameters, which the chain does not take"
            }
            set ports [dict get [trecs::netlist::read [trecs::netlist::extracted $cell] $cell] ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$path: $name has [llength $nodes] nodes and $cell has [llength $ports] ports"
            }
            set pins {}
            foreach port $ports node $nodes {
                if {[dict exists $supplies $port]} {
                    set level [expr {[dict get $supplies $port] eq "supply1" ? "1'b1" : "1'b0"}]
                    if {![dict exists $rails $node] || [dict get $rails $node] ne $level} {
                        error "$path: $name has supply pin $port on node $node"
                    }
                    continue
                }
                lappend pins $port $node
            }
            lappend instances [dict create name $name cell $cell pins $pins]
        } elseif {[string match -nocase c* $name]} {
            if {[llength $words] != 4} {
                error "$path: $name is not a capacitor of two nodes and a value"
            }
            lappend capacitors [list $name {*}[string tolower [lrange $words 1 2]] [lindex $words 3]]
        }
    }
    if {[llength $instances] < 2} {
        error "$path holds [llength $instances] cells, not a driver and a chain"
    }

    # nets and their users
    set users [dict create]
    foreach instance $instances {
        dict for {pin node} [dict get $instance pins] {
            if {![dict exists $rails $node]} {
                dict lappend users $node [list [dict get $instance name] $pin]
            }
        }
    }
    set named [dict create]
    foreach instance $instances {
        dict set named [dict get $instance name] $instance
    }

    # carry path
    set driver [lindex $instances 0]
    set free {}
    dict for {pin node} [dict get $driver pins] {
        if {![dict exists $rails $node] && [llength [dict get $users $node]] == 1} {
            lappend free $node
        }
    }
    if {[llength $free] != 1} {
        error "$path: the driver [dict get $driver name] has [llength $free] nodes that no other cell uses, not one"
    }
    set input [lindex $free 0]
    set net $input
    set previous {}
    set stages {}
    set nets {}
    while {1} {
        set next {}
        foreach user [dict get $users $net] {
            if {[lindex $user 0] ne $previous} {
                lappend next $user
            }
        }
        if {[llength $next] == 0} {
            break
        }
        if {[llength $next] > 1} {
            error "$path: node $net feeds [llength $next] cells ([join [lmap user $next {lindex $user 0}] {, }]), not one"
        }
        lassign [lindex $next 0] name pin
        set instance [dict get $named $name]
        if {[lsearch -exact -index 0 $stages $name] >= 0} {
            error "$path: the carry path passes $name twice"
        }
        set outputs {}
        set connections {}
        dict for {other node} [dict get $instance pins] {
            if {[dict exists $rails $node]} {
                lappend connections $other [dict get $rails $node]
                continue
            }
            lappend connections $other $node
            if {$other ne $pin} {
                lappend outputs $other $node
            }
        }
        if {[dict size $outputs] != 1} {
            error "$path: $name has [dict size $outputs] signal pins besides $pin, not one output"
        }
        lassign $outputs output net
        lappend stages [list $name [dict get $instance cell] $pin $output $connections]
        lappend nets $net
        set previous $name
    }
    if {[llength $stages] != [llength $instances]} {
        set off [lmap instance $instances {
            set name [dict get $instance name]
            if {[lsearch -exact -index 0 $stages $name] >= 0} continue
            set name
        }]
        error "$path: the carry path from $input does not pass [join $off {, }]"
    }

    # loads
    set loads [dict create]
    foreach net $nets {
        dict set loads $net 0.0
    }
    foreach capacitor $capacitors {
        lassign $capacitor name first second value
        foreach {node other} [list $first $second $second $first] {
            if {![dict exists $loads $node]} {
                continue
            }
            if {$other ne "0"} {
                error "$path: $name joins carry node $node to $other, not to ground"
            }
            dict set loads $node [expr {[dict get $loads $node] + [picofarads $value $path $name]}]
        }
    }

    set stages [lmap stage $stages {
        lassign $stage name cell pin output connections
        dict create name $name cell $cell input $pin output $output connections $connections
    }]
    return [dict create module [file rootname [file tail $path]] input $input \
        output [lindex $nets end] nets $nets stages $stages loads $loads]
}

proc trecs::timing::picofarads {value path name} {
    variable number
    set scales {f 1e-3 p 1.0 {} 1e12}
    if {![regexp -nocase {^(.*?)([fp]?)$} $value -> mantissa suffix]
            || ![regexp $number $mantissa]} {
        error "$path: the value '$value' of $name is not a number in F, pF or fF"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc trecs::timing::cells {chain} {
    return [lsort -unique [lmap stage [dict get $chain stages] {dict get $stage cell}]]
}

# views

proc trecs::timing::verilog {chain} {
    set input [dict get $chain input]
    set output [dict get $chain output]
    set lines [list "module [dict get $chain module] ($input, $output);"]
    lappend lines "    input $input;" "    output $output;"
    set wires [lrange [dict get $chain nets] 0 end-1]
    if {[llength $wires]} {
        lappend lines "    wire [join $wires {, }];"
    }
    lappend lines ""
    foreach stage [dict get $chain stages] {
        set connections {}
        dict for {pin value} [dict get $stage connections] {
            lappend connections ".$pin\($value\)"
        }
        lappend lines "    [dict get $stage cell] [dict get $stage name] ([join $connections {, }]);"
    }
    lappend lines endmodule
    return "[join $lines \n]\n"
}

proc trecs::timing::liberties {corner cells} {
    variable kit
    set corners $trecs::char::corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', not one of [join [dict keys $corners] {, }]"
    }
    set library [dict get $corners $corner library]
    set paths [list [file join $::trecs::root lib $library.lib]]
    if {[llength [lsearch -all -glob $cells ${kit}__*]]} {
        set name ${kit}__[string range $library [string length trecs__] end]
        lappend paths [file join [trecs::kit_folder "the kit's Liberty"] libs.ref $kit lib $name.lib]
    }
    return $paths
}

# The units are set after the Liberty files, since each read_liberty puts
# back the units of its file.
proc trecs::timing::script {chain liberties verilog} {
    variable input_slew
    set input [dict get $chain input]
    set output [dict get $chain output]
    set first [lindex [dict get $chain stages] 0]
    set driver [dict get $first name]/[dict get $first output]

    set lines {}
    foreach path $liberties {
        lappend lines [list read_liberty $path]
    }
    lappend lines [list read_verilog $verilog] [list link_design [dict get $chain module]]
    lappend lines "set_cmd_units -time ns -capacitance pF" ""

    lappend lines "set_input_transition $input_slew \[get_ports $input\]"
    dict for {net load} [dict get $chain loads] {
        if {$load > 0} {
            lappend lines "set_load $load \[get_nets $net\]"
        }
    }
    lappend lines ""

    foreach net [dict get $chain nets] {
        lappend lines [list puts "trecs net $net"] "report_net -digits 6 $net"
    }
    foreach edge {fall rise} {
        lappend lines [list puts "trecs path $edge"]
        lappend lines "report_checks -unconstrained -${edge}_through \[get_pins $driver\] -${edge}_to \[get_ports $output\] -format full -digits 6"
    }
    lappend lines [list puts "trecs end"]
    return "[join $lines \n]\n"
}

# run

# returns fall and rise in seconds, first carry node to last
proc trecs::timing::run {bench corner folder {liberties {}}} {
    set chain [chain [trecs::chain::bench_path $bench]]
    if {$liberties eq {}} {
        set liberties [liberties $corner [cells $chain]]
    }
    foreach path $liberties {
        if {![file isfile $path]} {
            error "no Liberty at $path"
        }
    }
    if {[auto_execok sta] eq {}} {
        error "OpenSTA (sta) is not on the PATH"
    }

    set folder [file normalize $folder]
    set verilog [trecs::write_file [file join $folder $bench.v] [verilog $chain]]
    set liberties [lmap path $liberties {file normalize $path}]
    set script [trecs::write_file [file join $folder $bench.sta] [script $chain $liberties $verilog]]
    set text [trecs::run_tool $folder $bench [list sta -no_init -no_splash -threads 1 -exit $script]]
    return [read_log [string trimright $text \n] $chain]
}

# report

proc trecs::timing::edges {chain edge} {
    variable inverting
    set flip {fall rise rise fall}
    set stages [dict get $chain stages]
    foreach stage $stages {
        set cell [dict get $stage cell]
        if {![dict exists $inverting $cell]} {
            error "the carry sense of $cell is not known"
        }
    }
    set driver [dict get [lindex $stages 0] cell]
    set input [expr {[dict get $inverting $driver] ? [dict get $flip $edge] : $edge}]
    set edges [list $input $edge]
    set current $edge
    foreach stage [lrange $stages 1 end] {
        if {[dict get $inverting [dict get $stage cell]]} {
            set current [dict get $flip $current]
        }
        lappend edges $current
    }
    if {$current ne $edge} {
        error "the bench takes the $edge of [dict get $chain output] against the $edge of [lindex [dict get $chain nets] 0], and its cells carry a $edge to a $current"
    }
    return $edges
}

proc trecs::timing::read_log {text chain} {
    set sections [dict create]
    set order {}
    set current {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*(warning|error)\M} $line]} {
            error "OpenSTA line $number: [string trim $line]"
        }
        if {$ended} {
            if {[string trim $line] ne ""} {
                error "OpenSTA line $number follows the end of the script: $line"
            }
            continue
        }
        if {$line eq "trecs end"} {
            set ended 1
            continue
        }
        if {[regexp {^trecs (net|path) (\S+)$} $line -> kind name]} {
            set current [list $kind $name]
            if {[dict exists $sections $current]} {
                error "OpenSTA line $number: the $kind $name is reported twice"
            }
            dict set sections $current {}
            lappend order $current
            continue
        }
        if {$current eq {}} {
            if {[string trim $line] ne ""} {
                error "OpenSTA line $number comes before the first report: $line"
            }
            continue
        }
        dict lappend sections $current [list $number $line]
    }
    if {!$ended} {
        error "the OpenSTA log ends before the script does, so the run or its log was cut short"
    }

    foreach net [dict get $chain nets] {
        if {![dict exists $sections [list net $net]]} {
            error "the OpenSTA log has no report of net $net"
        }
        read_net [dict get $sections [list net $net]] $net [dict get $chain loads $net]
    }
    set result [dict create]
    foreach edge {fall rise} {
        if {![dict exists $sections [list path $edge]]} {
            error "the OpenSTA log has no $edge path"
        }
        dict set result $edge [read_path [dict get $sections [list path $edge]] $chain $edge]
    }
    return $result
}

# The wire capacitance of each carry node must be the bench's load alone,
# which shows that no wire load model of a Liberty adds to it.
proc trecs::timing::read_net {lines net load} {
    variable number
    set names {}
    set wires {}
    foreach entry $lines {
        lassign $entry line text
        if {[regexp {^Net (\S+)$} $text -> name]} {
            lappend names $name
        } elseif {[regexp {^ Wire capacitance: (\S+)$} $text -> value]} {
            if {![regexp $number $value]} {
                error "OpenSTA line $line: the wire capacitance of $net is '$value', not a number"
            }
            lappend wires $value
        }
    }
    if {$names ne [list $net] || [llength $wires] != 1} {
        error "the OpenSTA report of net $net names [llength $names] nets and gives [llength $wires] wire capacitances, not one of each"
    }
    set wire [lindex $wires 0]
    if {abs($wire - $load) > 1e-6} {
        error "OpenSTA puts $wire pF of wire on $net, and the bench $load pF"
    }
}

proc trecs::timing::read_path {lines chain edge} {
    variable number
    set marks {rise ^ fall v}
    set stages [dict get $chain stages]
    set input [dict get $chain input]
    set output [dict get $chain output]
    set edges [edges $chain $edge]

    # expected rows
    set expected [list [list "input external delay" [lindex $edges 0]] [list "$input ($input)" [lindex $edges 0]]]
    foreach stage $stages sense [lrange $edges 1 end] {
        lappend expected [list "[dict get $stage name]/[dict get $stage output] ([dict get $stage cell])" $sense]
    }
    lappend expected [list "$output (out)" $edge]

    set header {}
    set rows {}
    set arrival {}
    set state head
    foreach entry $lines {
        lassign $entry line text
        set text [string trimright $text]
        if {$text eq "No paths found."} {
            error "OpenSTA line $line: OpenSTA found no path for the $edge of $output"
        }
        switch -- $state {
            head {
                if {[regexp {^-+$} $text]} {
                    set state rows
                } elseif {$text ne ""} {
                    lappend header $text
                }
            }
            rows {
                if {[regexp {^-+$} $text]} {
                    set state tail
                } elseif {[regexp {^\s*(\S+)\s+data arrival time$} $text -> value]} {
                    if {![regexp $number $value]} {
                        error "OpenSTA line $line: the arrival time '$value' is not a number"
                    }
                    set arrival $value
                } elseif {[regexp {^\s*(\S+)\s+(\S+)\s+([v^])\s+(\S.*)$} $text -> delay time mark description]} {
                    foreach value [list $delay $time] {
                        if {![regexp $number $value]} {
                            error "OpenSTA line $line: '$value' is not a number"
                        }
                    }
                    lappend rows [list $line $delay $time $mark $description]
                } elseif {$text ne ""} {
                    error "OpenSTA line $line can't be read: $text"
                }
            }
            tail {
                if {$text ni {"" "(Path is unconstrained)"}} {
                    error "OpenSTA line $line can't be read: $text"
                }
                set state done
            }
            done {
                if {$text ne ""} {
                    error "OpenSTA line $line can't be read: $text"
                }
            }
        }
    }
    if {$state ne "done"} {
        error "the OpenSTA report of the $edge path ends before its closing rule"
    }
    set wanted [list "Startpoint: $input (input port)" "Endpoint: $output (output port)" \
        "Path Group: unconstrained" "Path Type: max"]
    if {[lrange $header 0 3] ne $wanted || [llength $header] != 5
            || ![regexp {^\s*Delay\s+Time\s+Description$} [lindex $header 4]]} {
        error "the OpenSTA report of the $edge path does not begin as a path from $input to $output:\n[join $header \n]"
    }
    if {$arrival eq {}} {
        error "the OpenSTA report of the $edge path has no data arrival time"
    }

    # rows against the chain
    if {[llength $rows] != [llength $expected]} {
        error "the OpenSTA $edge path has [llength $rows] rows and the chain [llength $expected]"
    }
    set previous 0.0
    foreach row $rows want $expected {
        lassign $row line delay time mark description
        lassign $want name sense
        if {$description ne $name} {
            error "OpenSTA line $line: the $edge path reaches $description where the chain has $name"
        }
        if {$mark ne [dict get $marks $sense]} {
            set found [expr {$mark eq "^" ? "rise" : "fall"}]
            error "OpenSTA line $line: the $edge path takes a $found at $description, and the chain a $sense"
        }
        if {abs($previous + $delay - $time) > 2e-6} {
            error "OpenSTA line $line: $previous + $delay is not $time"
        }
        if {$delay < 0} {
            error "OpenSTA line $line: a negative delay of $delay ns"
        }
        set previous $time
    }
    if {abs($arrival - $previous) > 2e-6} {
        error "the $edge path arrives at $arrival ns, and its last row at $previous ns"
    }

    # first carry node to last
    set first [lindex $rows 2 2]
    set last [lindex $rows end-1 2]
    set delay [expr {($last - $first) * 1e-9}]
    if {!($delay > 0)} {
        error "the $edge path takes [expr {$delay * 1e12}] ps from [lindex $rows 2 4] to [lindex $rows end-1 4]"
    }
    return $delay
}

# comparison

# delay_ps is held to the worse of OpenSTA's two edges. Misses are shares of
# OpenSTA's figure.
proc trecs::timing::compare {figures estimate {limit {}}} {
    variable number
    variable tolerance
    if {$limit eq {}} {
        set limit $tolerance
    }
    set values [dict create]
    foreach {name source key scale} [list fall $figures fall 1e12 rise $figures rise 1e12 \
            delay_ps $figures delay_ps 1.0 sta_fall $estimate fall 1e12 sta_rise $estimate rise 1e12] {
        if {![dict exists $source $key]} {
            error "$name is missing"
        }
        set value [dict get $source $key]
        if {![regexp $number $value] || !($value > 0)} {
            error "$name '$value' is not a positive number"
        }
        dict set values $name [expr {$value * $scale}]
    }
    set worse [expr {[dict get $values sta_rise] > [dict get $values sta_fall] ? "rise" : "fall"}]

    set misses [dict create]
    set problems {}
    foreach {name reference} [list delay_ps $worse fall fall rise rise] {
        set figure [dict get $values $name]
        set expected [dict get $values sta_$reference]
        set miss [expr {($figure - $expected) / $expected}]
        dict set misses $name $miss
        if {abs($miss) > $limit} {
            lappend problems [format "%s %.1f ps misses OpenSTA's %s %.1f ps by %+.1f%%, more than %g%%" \
                $name $figure $reference $expected [expr {$miss * 100}] [expr {$limit * 100}]]
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $misses
}
