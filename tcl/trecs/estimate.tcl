namespace eval trecs::estimate {
    # tolerances against the chain
    variable delay_tolerance 0.02
    variable energy_tolerance 0.25

    # device values read
    variable device_values {qg qd qs qb vds cgso cgdo cgbo capbd capbs}

    # terminal capacitances by kind
    variable links {
        {g s cgso overlap} {g d cgdo overlap} {g b cgbo overlap}
        {d b capbd junction} {s b capbs junction}
    }

    variable kinds {load wiring intrinsic overlap junction}

    # carry-in operating points
    variable states {low high}
    variable values_file states.txt

    # vectors on one print line
    variable chunk 8
}

# bench netlist

# Names follow ngspice. The continuous models wrap each kit device in a
# subcircuit whose one M card carries the device's own name, so X0 of instance
# X1 is m.x1.x0.msky130_fd_pr__nfet_01v8.
proc trecs::estimate::topology {text {netlists {}}} {
    set result [dict create devices {} capacitors {}]
    set cells [dict create]
    foreach statement [trecs::chain::statements $text] {
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        set name [lindex $words 0]
        switch -glob -- $name {
            .* - v* - i* - f* - r* {
                continue
            }
            c* {
                if {[llength $words] != 4} {
                    error "'$statement' is not a capacitor with two nodes and a value"
                }
                dict lappend result capacitors [dict create name $name kind load \
                    a [lindex $words 1] b [lindex $words 2]]
            }
            x* {
                set cell [lindex $words end]
                if {![dict exists $cells $cell]} {
                    if {[dict exists $netlists $cell]} {
                        lassign [dict get $netlists $cell] path subckt
                        dict set cells $cell [trecs::netlist::read $path $subckt]
                    } else {
                        dict set cells $cell [trecs::netlist::read [trecs::netlist::extracted $cell] $cell]
                    }
                }
                instance $name [lrange $words 1 end-1] [dict get $cells $cell] result
            }
            default {
                error "element [lindex $words 0] is of a kind that the estimate does not take"
            }
        }
    }
    return $result
}

proc trecs::estimate::instance {name nodes netlist resultName} {
    upvar 1 $resultName result
    set cell [dict get $netlist name]
    set ports [string tolower [dict get $netlist ports]]
    if {[llength $ports] != [llength $nodes]} {
        error "$name gives [llength $nodes] nodes to $cell, which has [llength $ports] ports"
    }
    set map [dict create 0 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }

    foreach device [dict get $netlist devices] {
        set model [dict get $device model]
        if {![regexp {^sky130_fd_pr__([np])fet_} $model -> polarity]} {
            error "$cell: [dict get $device name] is a $model, neither an nfet nor a pfet"
        }
        set terminals [dict create]
        foreach terminal {d g s b} node [string tolower [dict get $device nodes]] {
            dict set terminals $terminal [expr {[dict exists $map $node] ? [dict get $map $node] : "$name.$node"}]
        }
        dict lappend result devices [dict create name m.$name.[string tolower [dict get $device name]].m$model \
            polarity $polarity terminals $terminals]
    }

    foreach statement [dict get $netlist others] {
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        if {[string index [lindex $words 0] 0] ne "c"} {
            error "$cell holds '$statement', and a resistor would split a node that the estimate counts whole"
        }
        set ends [lmap node [lrange $words 1 2] {expr {[dict exists $map $node] ? [dict get $map $node] : "$name.$node"}}]
        dict lappend result capacitors [dict create name c.$name.[lindex $words 0] kind wiring \
            a [lindex $ends 0] b [lindex $ends 1]]
    }
}

proc trecs::estimate::touching {topology switched} {
    set devices {}
    set capacitors {}
    set touched {}
    foreach device [dict get $topology devices] {
        set nodes [dict values [dict get $device terminals]]
        set ends [lmap node $nodes {expr {$node in $switched ? $node : [continue]}}]
        if {[llength $ends] > 0} {
            lappend devices $device
            lappend touched {*}$ends
        }
    }
    foreach capacitor [dict get $topology capacitors] {
        set ends [lmap end {a b} {
            set node [dict get $capacitor $end]
            expr {$node in $switched ? $node : [continue]}
        }]
        if {[llength $ends] > 0} {
            lappend capacitors $capacitor
            lappend touched {*}$ends
        }
    }
    set idle [lmap node $switched {expr {$node in $touched ? [continue] : $node}}]
    if {[llength $idle] > 0} {
        error "switched nodes [join $idle {, }] touch no device or capacitor of the bench"
    }
    return [dict create devices $devices capacitors $capacitors]
}

proc trecs::estimate::vectors {touching} {
    variable device_values
    set nodes {}
    set names {}
    foreach device [dict get $touching devices] {
        lappend nodes {*}[dict values [dict get $device terminals]]
        foreach value $device_values {
            lappend names @[dict get $device name]\[$value\]
        }
    }
    foreach capacitor [dict get $touching capacitors] {
        lappend nodes [dict get $capacitor a] [dict get $capacitor b]
        lappend names @[dict get $capacitor name]\[capacitance\]
    }
    foreach node [lsort -unique $nodes] {
        if {$node ne "0"} {
            lappend names v($node)
        }
    }
    return $names
}

# operating points

proc trecs::estimate::supply {corner} {
    return [dict get [trecs::chain::corner $corner] vdd]
}

# The control block ends with quit, since a batch run would otherwise go on
# to the bench's own transient.
proc trecs::estimate::deck {bench corner source names {netlists {}}} {
    variable states
    variable values_file
    variable chunk
    set vdd [supply $corner]
    set lines [list .control]
    set redirect >
    foreach state $states level [list 0 $vdd] {
        lappend lines "alter $source dc = $level" op
        lappend lines "echo \"state $state\" $redirect $values_file"
        set redirect >>
        for {set index 0} {$index < [llength $names]} {incr index $chunk} {
            lappend lines "print [join [lrange $names $index [expr {$index + $chunk - 1}]]] >> $values_file"
        }
    }
    lappend lines quit .endc
    set subckts [dict create]
    dict for {cell netlist} $netlists {
        lassign $netlist path name
        dict set subckts $cell [trecs::netlist::subckt $name $path $cell]
    }
    return [trecs::chain::deck $bench $corner $lines $subckts]
}

# returns state -> vector -> number
proc trecs::estimate::read_states {text names} {
    variable states
    set result [dict create]
    set state {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^state\s+(\S+)$} $line -> name]} {
            if {$name ni $states} {
                error "line $number opens state '$name', not one of [join $states {, }]"
            }
            if {[dict exists $result $name]} {
                error "line $number opens state $name a second time"
            }
            set state $name
            dict set result $state [dict create]
            continue
        }
        if {![regexp {^(\S+)\s+=\s+(\S+)$} $line -> name value]} {
            error "line $number is neither a state nor a value: '$line'"
        }
        if {$state eq {}} {
            error "line $number gives $name before any state"
        }
        if {[dict exists $result $state $name]} {
            error "$name is printed twice in state $state"
        }
        if {![regexp $trecs::spice::number $value]} {
            error "$name is '$value' in state $state, not a number"
        }
        dict set result $state $name [expr {double($value)}]
    }
    foreach state $states {
        if {![dict exists $result $state]} {
            error "the values hold no state $state"
        }
        set missing [lmap name $names {expr {[dict exists $result $state $name] ? [continue] : $name}}]
        if {[llength $missing] > 0} {
            error "state $state lacks [join $missing {, }]"
        }
    }
    return $result
}

# capacitance

proc trecs::estimate::value {values state name} {
    if {![dict exists $values $state $name]} {
        error "state $state gives no $name"
    }
    return [dict get $values $state $name]
}

proc trecs::estimate::change {values name} {
    return [expr {[value $values high $name] - [value $values low $name]}]
}

proc trecs::estimate::node_change {values node} {
    if {$node eq "0"} {
        return 0.0
    }
    return [change $values v($node)]
}

# Intrinsic terminal charges of a device in one state, by terminal. ngspice
# prints them as BSIM4 computes them, in the frame of an nfet whose drain is
# the terminal at the higher voltage in that frame. A pfet's charges thus
# carry the opposite sign, and where the printed vds is negative the printed
# qd belongs to the source and qs to the drain. BSIM4 keeps the four
# neutral, so a sum far from zero means that a charge was misread.
proc trecs::estimate::intrinsic {values state device} {
    set name [dict get $device name]
    set printed [lmap terminal {g d s b} {value $values $state @$name\[q$terminal\]}]
    set largest [tcl::mathfunc::max {*}[lmap charge $printed {expr {abs($charge)}}]]
    if {abs([tcl::mathop::+ {*}$printed]) > 1e-3 * $largest + 1e-21} {
        error "the intrinsic charges of $name do not sum to zero in state $state: [join $printed {, }]"
    }
    set sign [expr {[dict get $device polarity] eq "n" ? 1.0 : -1.0}]
    lassign [lmap charge $printed {expr {$sign * $charge}}] g d s b
    if {[value $values $state @$name\[vds\]] < 0} {
        lassign [list $s $d] d s
    }
    return [dict create g $g d $d s $s b $b]
}

# Switched capacitance by node and kind, in F, is the charge each switched
# node takes between the two states over VDD.
#
# qg, qd, qs and qb are BSIM4's intrinsic charges, exact in both states, so the
# channel needs no capacitance model. ngspice prints no overlap or junction
# charge, so those come from its capacitances. cgso, cgdo and cgbo hold the
# fringe cf and do not change with bias. capbd and capbs are the mean of the
# two states, which overstates a junction swung from 0 to 1.8 V by 4 to 14%
# with this chain's card gradings. cgso and cgdo leave out the bias dependent
# overlap cgsl and cgdl, which the pfet_01v8_hvt card sets to an eighth of
# cgso, a few aF a device.
#
# Each capacitance adds, at each switched end, C times the change of the
# voltage across it, so one between two carries that move against each other
# counts twice at each end. Counting it once would undercount this bench: 2 fF
# added from c1 to c2 of chain_mirror raised energy_fj at tt 3.4 times as much
# as 2 fF from c2 to ground.
proc trecs::estimate::capacitance {touching switched values vdd} {
    variable kinds
    variable links
    set nodes [dict create]
    foreach node $switched {
        set swing [node_change $values $node]
        if {abs($swing) < $vdd / 2} {
            error [format "node %s is counted as switched but moves %.3f V between the states" $node $swing]
        }
        foreach kind $kinds {
            dict set nodes $node $kind 0.0
        }
    }

    foreach capacitor [dict get $touching capacitors] {
        set name @[dict get $capacitor name]\[capacitance\]
        set farads [value $values low $name]
        if {$farads != [value $values high $name]} {
            error "[dict get $capacitor name] changes its capacitance between the states"
        }
        set kind [dict get $capacitor kind]
        foreach {end other} {a b b a} {
            set node [dict get $capacitor $end]
            if {$node in $switched} {
                set charge [expr {$farads * ([node_change $values $node] - [node_change $values [dict get $capacitor $other]])}]
                dict set nodes $node $kind [expr {[dict get $nodes $node $kind] + $charge}]
            }
        }
    }

    foreach device [dict get $touching devices] {
        set name [dict get $device name]
        set terminals [dict get $device terminals]
        set low [intrinsic $values low $device]
        set high [intrinsic $values high $device]
        dict for {terminal node} $terminals {
            if {$node in $switched} {
                set charge [expr {[dict get $high $terminal] - [dict get $low $terminal]}]
                dict set nodes $node intrinsic [expr {[dict get $nodes $node intrinsic] + $charge}]
            }
        }
        foreach link $links {
            lassign $link one two parameter kind
            set farads [expr {([value $values low @$name\[$parameter\]] + [value $values high @$name\[$parameter\]]) / 2.0}]
            foreach {end other} [list $one $two $two $one] {
                set node [dict get $terminals $end]
                if {$node in $switched} {
                    set charge [expr {$farads * ([node_change $values $node] - [node_change $values [dict get $terminals $other]])}]
                    dict set nodes $node $kind [expr {[dict get $nodes $node $kind] + $charge}]
                }
            }
        }
    }

    # A node that takes charge against its swing would give back energy,
    # which no part of the estimate allows.
    set total [dict create]
    foreach kind $kinds {
        dict set total $kind 0.0
    }
    dict for {node charges} $nodes {
        set swing [node_change $values $node]
        set charge [tcl::mathop::+ {*}[dict values $charges]]
        if {!($charge * $swing > 0)} {
            error [format "node %s takes %.3g C while it moves %.3f V" $node $charge $swing]
        }
        set sign [expr {$swing > 0 ? 1.0 : -1.0}]
        dict for {kind charge} $charges {
            set farads [expr {$sign * $charge / $vdd + 0.0}]
            dict set nodes $node $kind $farads
            dict set total $kind [expr {[dict get $total $kind] + $farads}]
        }
    }
    return [dict create nodes $nodes kinds $total sum [tcl::mathop::+ {*}[dict values $total]]]
}

# fJ per edge and stage. Each switched node is charged once from the supply
# over a rising and a falling edge, hence the halving.
proc trecs::estimate::energy {capacitance vdd stages} {
    if {!($capacitance > 0)} {
        error "switched capacitance $capacitance F is not positive"
    }
    return [expr {$capacitance * $vdd * $vdd / (2.0 * $stages) * 1e15}]
}

# the whole estimate

proc trecs::estimate::prepare {bench corner folder source switched {netlists {}}} {
    variable values_file
    set switched [lsort -unique [string tolower $switched]]
    set touching [touching [topology [trecs::read_file [trecs::chain::bench_path $bench]] $netlists] $switched]
    set names [vectors $touching]
    set values [file join $folder $values_file]
    file delete $values
    set deck [trecs::spice::write_deck $folder $bench.op.spice [deck $bench $corner [string tolower $source] $names $netlists]]
    return [dict create deck $deck values $values names $names touching $touching switched $switched \
        vdd [supply $corner]]
}

# stages divide the energy as the bench divides its figure
proc trecs::estimate::conclude {prepared log stages} {
    trecs::spice::check_log $log
    trecs::spice::check_end $log
    set path [dict get $prepared values]
    if {![file isfile $path]} {
        error "ngspice wrote no values to $path"
    }
    set values [read_states [trecs::read_file $path] [dict get $prepared names]]
    set vdd [dict get $prepared vdd]
    set result [capacitance [dict get $prepared touching] [dict get $prepared switched] $values $vdd]
    dict set result energy_fj [energy [dict get $result sum] $vdd $stages]
    return $result
}

# comparisons

proc trecs::estimate::compare_energy {figure estimate tolerance} {
    foreach {name value} [list energy_fj $figure estimate $estimate] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name '$value' is not a positive number"
        }
    }
    set miss [expr {($figure - $estimate) / $estimate}]
    if {abs($miss) > $tolerance} {
        error [format "energy_fj %.3f misses the estimate %.3f by %+.1f%%, more than %g%%" $figure $estimate [expr {$miss * 100}] [expr {$tolerance * 100}]]
    }
    return $miss
}

# stage delays

proc trecs::estimate::senses {first count {inverting 1}} {
    if {$first ni {rise fall}} {
        error "edge sense '$first' is neither rise nor fall"
    }
    set result [list $first]
    set sense $first
    for {set index 1} {$index < $count} {incr index} {
        if {$inverting} {
            set sense [expr {$sense eq "rise" ? "fall" : "rise"}]
        }
        lappend result $sense
    }
    return $result
}

proc trecs::estimate::stage_measures {name nodes senses mid delay} {
    if {[llength $senses] != [llength $nodes]} {
        error "[llength $nodes] nodes with [llength $senses] edge senses"
    }
    set lines {}
    set names {}
    for {set index 1} {$index < [llength $nodes]} {incr index} {
        set from [lindex $nodes $index-1]
        set to [lindex $nodes $index]
        lappend names $name$index
        lappend lines ".meas tran $name$index trig v($from) val=$mid [lindex $senses $index-1]=1 td=$delay targ v($to) val=$mid [lindex $senses $index]=1 td=$delay"
    }
    return [list $lines $names]
}

proc trecs::estimate::stage_delays {values names} {
    set delays {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure $name is missing"
        }
        set delay [dict get $values $name]
        if {!($delay > 0)} {
            error "stage delay $name is [format %.1f [expr {$delay * 1e12}]] ps, not positive"
        }
        lappend delays $delay
    }
    return $delays
}

proc trecs::estimate::compare_delays {stages chain reported tolerance} {
    set sums [dict create]
    set problems {}
    foreach edge {fall rise} {
        if {![dict exists $stages $edge] || [llength [dict get $stages $edge]] == 0} {
            error "no stage delays for the $edge edge"
        }
        if {![dict exists $chain $edge]} {
            error "no chain delay for the $edge edge"
        }
        set figure [dict get $chain $edge]

        # Stage measures that take their crossings from the wrong half period
        # still chain from one to the next, so their sum alone can match.
        set stage 0
        foreach delay [dict get $stages $edge] {
            incr stage
            if {!($delay > 0)} {
                lappend problems [format "stage %d of the %s edge takes %.1f ps, not a positive time" $stage $edge [expr {$delay * 1e12}]]
            } elseif {$delay > $figure} {
                lappend problems [format "stage %d of the %s edge takes %.1f ps, more than the whole chain" $stage $edge [expr {$delay * 1e12}]]
            }
        }
        set sum [tcl::mathop::+ {*}[dict get $stages $edge]]
        dict set sums $edge $sum
        if {abs($sum - $figure) > $tolerance * $figure} {
            lappend problems [format "the %s stages sum to %.1f ps, but the chain takes %.1f ps" $edge [expr {$sum * 1e12}] [expr {$figure * 1e12}]]
        }
    }
    # ngspice prints a parameter measure such as delay_ps to six significant
    # digits, and the edges to seven.
    foreach edge {fall rise} {
        set figure [dict get $chain $edge]
        if {$reported < $figure * (1 - 1e-5)} {
            lappend problems [format "delay_ps %.1f is less than the chain's %s at %.1f ps" [expr {$reported * 1e12}] $edge [expr {$figure * 1e12}]]
        }
    }
    set worse [expr {[dict get $sums fall] >= [dict get $sums rise] ? "fall" : "rise"}]
    set expected [dict get $sums $worse]
    if {abs($reported - $expected) > $tolerance * $expected} {
        lappend problems [format "delay_ps %.1f is not the worse edge, %s at %.1f ps" [expr {$reported * 1e12}] $worse [expr {$expected * 1e12}]]
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return [dict create sums $sums worse $worse]
}
