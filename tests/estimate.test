package require tcltest 2.5

namespace eval ::trecs::test::estimate {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases estimate]
    variable runs [file join $root build tests estimate]
    lappend ::auto_path [file join $root tcl]
    package require trecs

    variable bench chain_mirror
    variable corner tt
    variable source Vin
    variable cell trecs_maj3i_1
    variable delay_tolerance $trecs::estimate::delay_tolerance
    variable energy_tolerance $trecs::estimate::energy_tolerance

    proc case {name} {
        variable cases
        return [trecs::read_file [file join $cases $name]]
    }


    proc vdd {} {
        variable corner
        return [trecs::estimate::supply $corner]
    }

    proc ns {value} {
        return [format %.6gn $value]
    }

    proc bench_text {} {
        variable bench
        return [trecs::read_file [trecs::chain::bench_path $bench]]
    }

    # bench nodes

    proc carries {} {
        set nodes {}
        for {set stage 0} {$stage <= $trecs::chain::stages} {incr stage} {
            lappend nodes c$stage
        }
        return $nodes
    }

    # Side inputs A and B of each carry cell as the bench ties them, by
    # instance.
    proc sides {} {
        variable cell
        set ports [string tolower [dict get [trecs::netlist::read [trecs::netlist::extracted $cell] $cell] ports]]
        set result [dict create]
        foreach statement [trecs::chain::statements [bench_text]] {
            set words [regexp -all -inline {\S+} [string tolower $statement]]
            if {![string match x* [lindex $words 0]] || [lindex $words end] ne $cell} {
                continue
            }
            set levels {}
            foreach port {a b} {
                set node [lindex $words [expr {[lsearch -exact $ports $port] + 1}]]
                switch -- $node {
                    vpwr {lappend levels 1}
                    0 {lappend levels 0}
                    default {error "[lindex $words 0] ties $port to $node, neither rail"}
                }
            }
            dict set result [lindex $words 0] $levels
        }
        return $result
    }

    # With A high and B low, the pfet gated by B ties pg to the carry out
    # while the one gated by A is off, so pg follows the carry. With A low
    # and B high, the nfet gated by B ties ng to it instead. nx and px sit on
    # a rail through the devices gated by A and B.
    proc inner_nodes {} {
        set nodes {}
        dict for {instance levels} [sides] {
            switch -- $levels {
                {1 0} {lappend nodes $instance.pg}
                {0 1} {lappend nodes $instance.ng}
                default {error "$instance has side inputs $levels, for which no inner node is known to switch"}
            }
        }
        return $nodes
    }

    proc switched {} {
        return [concat [carries] [inner_nodes]]
    }

    # stage decks

    proc stage_names {} {
        set names {}
        foreach edge {fall rise} {
            for {set stage 1} {$stage <= $trecs::chain::stages} {incr stage} {
                lappend names $edge$stage
            }
        }
        return $names
    }

    proc swing_names {} {
        set names {}
        foreach instance [dict keys [sides]] {
            foreach node {nx px ng pg} {
                lappend names swing_${instance}_$node
            }
        }
        return $names
    }

    # The bench with a measure for each stage. chain_mirror.sp takes the
    # sweep's input edges, so the first input edge makes c0 fall and the
    # second makes it rise. With inverting false every stage is measured with
    # the sense of its input, which is wrong for this chain.
    proc stage_deck {inverting} {
        variable bench
        variable corner
        set edge $trecs::chain::edge
        set half $trecs::chain::half
        set stop [ns [expr {$edge + 2 * $half}]]
        set nodes [carries]
        set mid [format %.6g [expr {[vdd] / 2.0}]]
        set lines {}
        foreach first {fall rise} delay [list $edge [expr {$edge + $half}]] {
            set senses [trecs::estimate::senses $first [llength $nodes] $inverting]
            lassign [trecs::estimate::stage_measures $first $nodes $senses $mid [ns $delay]] measures
            lappend lines {*}$measures
        }
        foreach name [swing_names] {
            regexp {^swing_(x\w+)_(\w+)$} $name -> instance node
            lappend lines ".meas tran $name pp v($instance.$node) from=[ns $trecs::chain::window] to=$stop"
        }
        return [trecs::chain::deck $bench $corner $lines]
    }

    # runs

    # The operating points and both stage decks run beside the chain.
    proc simulate {} {
        variable runs
        variable outcome
        variable bench
        variable corner
        variable source
        if {[info exists outcome]} {
            return $outcome
        }
        set outcome [dict create]
        file delete -force $runs
        set prepared [trecs::estimate::prepare $bench $corner [file join $runs estimate] $source [switched]]
        dict set outcome prepared [dict create code 0 value $prepared]
        set decks [dict create \
            op [dict get $prepared deck] \
            stages [trecs::spice::write_deck [file join $runs stages] stages.spice [stage_deck 1]] \
            wrong_sense [trecs::spice::write_deck [file join $runs wrong_sense] stages.spice [stage_deck 0]]]
        set jobs [dict map {name deck} $decks {trecs::spice::start $deck}]
        set code [catch {trecs::chain::run $bench $corner [file join $runs chain]} value]
        dict set outcome chain [dict create code $code value $value]
        dict for {name job} $jobs {
            set code [catch {lindex [trecs::spice::finish [list $job]] 0} value]
            dict set outcome $name [dict create code $code value $value log [dict get $job log]]
        }
        if {[dict get $outcome op code] == 0} {
            set code [catch {trecs::estimate::conclude $prepared [dict get $outcome op value] $trecs::chain::stages} value]
        } else {
            lassign [list 1 [dict get $outcome op value]] code value
        }
        dict set outcome energy [dict create code $code value $value]
        return $outcome
    }

    proc outcome {name} {
        set result [dict get [simulate] $name]
        return -code [dict get $result code] [dict get $result value]
    }

    # The log as ngspice wrote it, whether or not the run was refused.
    proc log_text {name} {
        return [trecs::read_file [dict get [simulate] $name log]]
    }

    proc stage_delays {log} {
        set values [trecs::spice::results $log [stage_names]]
        set stages [dict create]
        foreach edge {fall rise} {
            set names [lsearch -all -inline -glob [stage_names] $edge*]
            dict set stages $edge [trecs::estimate::stage_delays $values $names]
        }
        return $stages
    }

    proc chain_edges {} {
        set figures [outcome chain]
        return [dict create fall [dict get $figures fall] rise [dict get $figures rise]]
    }

    proc reported {} {
        return [expr {[dict get [outcome chain] delay_ps] * 1e-12}]
    }

    proc check_delays {log} {
        variable delay_tolerance
        return [trecs::estimate::compare_delays [stage_delays $log] [chain_edges] [reported] $delay_tolerance]
    }

    proc picoseconds {values} {
        return [lmap value $values {format %.1f [expr {$value * 1e12}]}]
    }

    proc femtofarads {value} {
        return [format %.3f [expr {$value * 1e15}]]
    }

    # Writes the figures beside the runs, with the message of any that failed.
    proc record {} {
        variable runs
        variable outcome
        if {![info exists outcome]} {
            return
        }
        set lines {}
        if {[catch {
            set stages [stage_delays [outcome stages]]
            set figures [outcome chain]
            foreach edge {fall rise} {
                set delays [dict get $stages $edge]
                lappend lines "c0 $edge: stages [join [picoseconds $delays] { }] ps, sum [picoseconds [tcl::mathop::+ {*}$delays]] ps, chain [picoseconds [dict get $figures $edge]] ps"
            }
            lappend lines "delay_ps [format %.1f [dict get $figures delay_ps]], energy_fj [format %.4f [dict get $figures energy_fj]]"
        } message]} {
            lappend lines "delays failed: $message"
        }
        if {[catch {
            set energy [outcome energy]
            dict for {node parts} [dict get $energy nodes] {
                set items [list $node]
                dict for {kind value} $parts {
                    lappend items "$kind [femtofarads $value]"
                }
                lappend items "sum [femtofarads [tcl::mathop::+ {*}[dict values $parts]]] fF"
                lappend lines [join $items {, }]
            }
            dict for {kind value} [dict get $energy kinds] {
                lappend lines "$kind [femtofarads $value] fF"
            }
            lappend lines "switched [femtofarads [dict get $energy sum]] fF, estimate [format %.4f [dict get $energy energy_fj]] fJ"
            set figure [dict get [outcome chain] energy_fj]
            lappend lines [format "energy_fj misses the estimate by %+.1f%%" [expr {($figure / [dict get $energy energy_fj] - 1) * 100}]]
        } message]} {
            lappend lines "energy failed: $message"
        }
        file mkdir $runs
        trecs::write_file [file join $runs figures.txt] "[join $lines \n]\n"
    }

    # A copy of the prepared run whose values file is written here.
    proc with_values {text} {
        variable runs
        set prepared [outcome prepared]
        set path [file join $runs garbled $trecs::estimate::values_file]
        file delete $path
        if {$text ne {}} {
            trecs::write_file $path $text
        }
        dict set prepared values $path
        return $prepared
    }

    # delay by stages
    test estimate-delay-1 {the stage sums of each edge agree with the chain within 2% and delay_ps is the worse} -body {
        dict keys [check_delays [outcome stages]]
    } -result {sums worse}

    test estimate-delay-2 {each stage's measure takes the sense that the inverting stage before it gives} -body {
        lindex [trecs::estimate::stage_measures fall {c0 c1 c2} [trecs::estimate::senses fall 3] 0.9 0.2n] 0
    } -result {{.meas tran fall1 trig v(c0) val=0.9 fall=1 td=0.2n targ v(c1) val=0.9 rise=1 td=0.2n} {.meas tran fall2 trig v(c1) val=0.9 rise=1 td=0.2n targ v(c2) val=0.9 fall=1 td=0.2n}}

    test estimate-delay-3 {stage edges taken with the wrong sense fail, the rising ones in ngspice} -body {
        check_delays [outcome wrong_sense]
    } -returnCodes error -match glob -result {*Error: measure  rise1 *out of interval*}

    test estimate-delay-4 {falling stage edges taken with the wrong sense miss by nanoseconds} -body {
        variable delay_tolerance
        set names {fall1 fall2 fall3 fall4}
        set values [trecs::spice::measures [log_text wrong_sense] $names]
        set delays [dict create fall [lmap name $names {dict get $values $name}] rise [dict get [stage_delays [outcome stages]] rise]]
        trecs::estimate::compare_delays $delays [chain_edges] [reported] $delay_tolerance
    } -returnCodes error -match glob -result {stage 1 of the fall edge takes 4*.* ps, more than the whole chain
stage 2 of the fall edge takes -3*.* ps, not a positive time
stage 3 of the fall edge takes 4*.* ps, more than the whole chain
stage 4 of the fall edge takes -3*.* ps, not a positive time}

    test estimate-delay-5 {stage sums just within 2% pass, the falling carry the worse} -body {
        trecs::estimate::compare_delays {fall {100e-12 101.9e-12} rise {50e-12 100e-12}} \
            {fall 200e-12 rise 150e-12} 200e-12 0.02
    } -result {sums {fall 2.019e-10 rise 1.5e-10} worse fall}

    test estimate-delay-6 {stage sums just within 2% pass, the rising carry the worse} -body {
        trecs::estimate::compare_delays {fall {50e-12 100e-12} rise {100e-12 96.1e-12}} \
            {fall 150e-12 rise 200e-12} 200e-12 0.02
    } -result {sums {fall 1.5e-10 rise 1.961e-10} worse rise}

    test estimate-delay-7 {a falling sum just past 2% above the chain fails} -body {
        trecs::estimate::compare_delays {fall {100e-12 104.1e-12} rise {125e-12 125e-12}} \
            {fall 200e-12 rise 250e-12} 250e-12 0.02
    } -returnCodes error -result {the fall stages sum to 204.1 ps, but the chain takes 200.0 ps}

    test estimate-delay-8 {a rising sum just past 2% below the chain fails} -body {
        trecs::estimate::compare_delays {fall {125e-12 125e-12} rise {100e-12 95.9e-12}} \
            {fall 250e-12 rise 200e-12} 250e-12 0.02
    } -returnCodes error -result {the rise stages sum to 195.9 ps, but the chain takes 200.0 ps}

    test estimate-delay-9 {delay_ps of the better edge fails when the fall is worse} -body {
        trecs::estimate::compare_delays {fall {100e-12 100e-12} rise {50e-12 100e-12}} \
            {fall 200e-12 rise 150e-12} 150e-12 0.02
    } -returnCodes error -result {delay_ps 150.0 is less than the chain's fall at 200.0 ps
delay_ps 150.0 is not the worse edge, fall at 200.0 ps}

    test estimate-delay-10 {delay_ps of the better edge fails when the rise is worse} -body {
        trecs::estimate::compare_delays {fall {50e-12 100e-12} rise {100e-12 100e-12}} \
            {fall 150e-12 rise 200e-12} 150e-12 0.02
    } -returnCodes error -result {delay_ps 150.0 is less than the chain's rise at 200.0 ps
delay_ps 150.0 is not the worse edge, rise at 200.0 ps}

    test estimate-delay-11 {delay_ps of the better edge fails when the two edges lie within 2%} -body {
        trecs::estimate::compare_delays {fall {100e-12 100e-12} rise {100e-12 99e-12}} \
            {fall 200e-12 rise 199e-12} 199e-12 0.02
    } -returnCodes error -result {delay_ps 199.0 is less than the chain's fall at 200.0 ps}

    test estimate-delay-12 {a missing stage measure stops the check} -body {
        stage_delays [case stages_missing.txt]
    } -returnCodes error -result {measure rise3 is missing}

    test estimate-delay-13 {a failed stage measure stops the check} -body {
        stage_delays [case stages_failed.txt]
    } -returnCodes error -result {Error: measure  fall2  trig(TRIG) : out of interval}

    test estimate-delay-14 {a negative stage delay stops the reading} -body {
        trecs::estimate::stage_delays {fall1 1e-10 fall2 -2e-11} {fall1 fall2}
    } -returnCodes error -result {stage delay fall2 is -20.0 ps, not positive}

    test estimate-delay-15 {an edge without stage delays stops the check} -body {
        trecs::estimate::compare_delays {fall {100e-12}} {fall 100e-12 rise 100e-12} 100e-12 0.02
    } -returnCodes error -result {no stage delays for the rise edge}

    # energy by switched capacitance
    test estimate-energy-1 {energy_fj lies within 25% of the estimate} -body {
        variable energy_tolerance
        set miss [trecs::estimate::compare_energy [dict get [outcome chain] energy_fj] [dict get [outcome energy] energy_fj] $energy_tolerance]
        expr {abs($miss) <= $energy_tolerance}
    } -result 1

    # A point of the sizing sweep far from the committed widths, built and
    # extracted as the sweep builds it.
    proc point_figures {} {
        variable runs
        variable bench
        variable corner
        variable source
        variable cell
        set point {name estimate n_carry 0.65 n_rest 0.65 p_carry 1.0 p_rest 1.0}
        set folder [file join $runs point]
        trecs::load_library
        trecs::sizing::prepare $folder $point
        set dropped [trecs::sizing::build $folder $point]
        if {[llength $dropped] > 0} {
            error "the point was dropped at [join $dropped {: }]"
        }
        set name [trecs::sizing::point_cell $point]
        set netlist [file join $folder build extracted $name.spice]
        set chain [trecs::chain::run $bench $corner [file join $folder chain] \
            [dict create $cell [trecs::netlist::subckt $name $netlist $cell]]]
        set prepared [trecs::estimate::prepare $bench $corner [file join $folder estimate] $source [switched] \
            [dict create $cell [list $netlist $name]]]
        set log [lindex [trecs::spice::finish [list [trecs::spice::start [dict get $prepared deck]]]] 0]
        set estimate [trecs::estimate::conclude $prepared $log $trecs::chain::stages]
        set figure [dict get $chain energy_fj]
        set sum [dict get $estimate energy_fj]
        trecs::write_file [file join $folder figures.txt] [format "point %s (%s): energy_fj %.4f, estimate %.4f fJ, %+.1f%%\n" \
            [dict get $point name] [trecs::sizing::widths $point] $figure $sum [expr {($figure - $sum) / $sum * 100}]]
        return [list $figure $sum]
    }

    test estimate-point-1 {a sweep point with every device at its widest lies within 25% of its estimate} -body {
        variable energy_tolerance
        lassign [point_figures] figure estimate
        set miss [trecs::estimate::compare_energy $figure $estimate $energy_tolerance]
        list [expr {abs($miss) <= $energy_tolerance}] [expr {$estimate > [dict get [outcome energy] energy_fj]}]
    } -result {1 1}

    test estimate-energy-2 {twice energy_fj, a division by 4 instead of 8, falls outside the band} -body {
        variable energy_tolerance
        trecs::estimate::compare_energy [expr {2 * [dict get [outcome chain] energy_fj]}] [dict get [outcome energy] energy_fj] $energy_tolerance
    } -returnCodes error -match glob -result {energy_fj * misses the estimate * by +*%, more than 25%}

    test estimate-energy-3 {an estimate of C times VDD squared, without the half, falls outside the band} -body {
        variable energy_tolerance
        trecs::estimate::compare_energy [dict get [outcome chain] energy_fj] [expr {2 * [dict get [outcome energy] energy_fj]}] $energy_tolerance
    } -returnCodes error -match glob -result {energy_fj * misses the estimate * by -*%, more than 25%}

    test estimate-energy-4 {each carry node holds its 2 fF load} -body {
        set loads {}
        dict for {node parts} [dict get [outcome energy] nodes] {
            lappend loads $node [femtofarads [dict get $parts load]]
        }
        set loads
    } -result {c0 0.000 c1 2.000 c2 2.000 c3 2.000 c4 2.000 x1.pg 0.000 x2.ng 0.000 x3.pg 0.000 x4.ng 0.000}

    test estimate-energy-5 {the listed inner nodes swing with the carry and the others stay near a rail} -body {
        set vdd [vdd]
        set values [trecs::spice::results [outcome stages] [swing_names]]
        set problems {}
        dict for {name swing} $values {
            regexp {^swing_(x\w+)_(\w+)$} $name -> instance node
            set listed [expr {"$instance.$node" in [inner_nodes]}]
            if {$listed && $swing < 2.0 / 3 * $vdd} {
                lappend problems "$instance.$node is listed but swings [format %.3f $swing] V"
            } elseif {!$listed && $swing > 1.0 / 3 * $vdd} {
                lappend problems "$instance.$node is not listed but swings [format %.3f $swing] V"
            }
        }
        set problems
    } -result {}

    test estimate-energy-6 {energy_fj just within 25% above and below the estimate passes} -body {
        list [format %.3f [trecs::estimate::compare_energy 12.49 10.0 0.25]] \
            [format %.3f [trecs::estimate::compare_energy 7.51 10.0 0.25]]
    } -result {0.249 -0.249}

    test estimate-energy-7 {energy_fj just past 25% above the estimate fails} -body {
        trecs::estimate::compare_energy 12.51 10.0 0.25
    } -returnCodes error -result {energy_fj 12.510 misses the estimate 10.000 by +25.1%, more than 25%}

    test estimate-energy-8 {energy_fj just past 25% below the estimate fails} -body {
        trecs::estimate::compare_energy 7.49 10.0 0.25
    } -returnCodes error -result {energy_fj 7.490 misses the estimate 10.000 by -25.1%, more than 25%}

    test estimate-energy-9 {a missing energy figure is not read as zero} -body {
        trecs::estimate::compare_energy {} 10.0 0.25
    } -returnCodes error -result {energy_fj '' is not a positive number}

    test estimate-energy-10 {no switched capacitance is an error, not zero energy} -body {
        trecs::estimate::energy 0.0 1.8 4
    } -returnCodes error -result {switched capacitance 0.0 F is not positive}

    # counting rules, on hand values

    # Nodes a and b with 1 fF each to ground and 1 fF between them. Node a
    # rises, and b moves as its two levels give.
    proc pair {switched levels} {
        set capacitors [list \
            [dict create name cw kind wiring a a b b] \
            [dict create name ca kind load a a b 0] \
            [dict create name cb kind load a b b 0]]
        set values {}
        foreach state {low high} a {0.0 1.8} b $levels {
            dict set values $state [dict create v(a) $a v(b) $b]
            foreach name {cw ca cb} {
                dict set values $state @$name\[capacitance\] 1e-15
            }
        }
        set result [trecs::estimate::capacitance [dict create devices {} capacitors $capacitors] $switched $values 1.8]
        dict map {node parts} [dict get $result nodes] {femtofarads [dict get $parts wiring]}
    }

    test estimate-count-1 {a capacitance between two nodes that move against each other counts twice at each end} -body {
        pair {a b} {1.8 0.0}
    } -result {a 2.000 b 2.000}

    test estimate-count-2 {a capacitance between two nodes that move together counts nothing} -body {
        pair {a b} {0.0 1.8}
    } -result {a 0.000 b 0.000}

    test estimate-count-3 {a capacitance to a node that holds still counts once} -body {
        pair {a} {1.8 1.8}
    } -result {a 1.000}

    test estimate-count-4 {a node counted as switched that does not swing fails} -body {
        pair {a b} {1.8 1.5}
    } -returnCodes error -result {node b is counted as switched but moves -0.300 V between the states}

    test estimate-count-5 {a switched node that touches nothing fails} -body {
        variable bench
        trecs::estimate::touching [trecs::estimate::topology [bench_text]] {c1 x1.nothing}
    } -returnCodes error -result {switched nodes x1.nothing touch no device or capacitor of the bench}

    # operating point values
    # states.txt keeps, from the values that the estimate's deck wrote for
    # chain_mirror at tt, the two state lines and in each state device X5 of
    # X1, wiring capacitor Cw43 of X1 and the voltages of c1, vpwr and x1.pg.
    # In state low the printed vds of X5 is negative, so its printed qd
    # belongs to the source.
    proc state_names {} {
        return [lmap line [split [string trim [case states.txt]] \n] {
            expr {[regexp {^(\S+) = } $line -> name] ? $name : [continue]}
        }]
    }

    proc state_values {text} {
        return [trecs::estimate::read_states $text [lsort -unique [state_names]]]
    }

    proc fixture_device {} {
        return [dict create name m.x1.x5.msky130_fd_pr__pfet_01v8_hvt polarity p \
            terminals [dict create d x1.pg g 0 s c1 b vpwr]]
    }

    test estimate-states-1 {the values of both states} -body {
        set values [state_values [case states.txt]]
        list [dict get $values low v(x1.pg)] [dict get $values high v(x1.pg)] \
            [dict get $values high @m.x1.x5.msky130_fd_pr__pfet_01v8_hvt\[capbs\]]
    } -result {0.4957122 1.8 2.358358e-16}

    test estimate-states-2 {a pfet's charges change sign, and qd and qs swap where vds is negative} -body {
        set values [state_values [case states.txt]]
        list [trecs::estimate::intrinsic $values low [fixture_device]] [trecs::estimate::intrinsic $values high [fixture_device]]
    } -result {{g -4.416469e-16 d 8.64452e-19 s 5.77677e-19 b 4.40205e-16} {g -8.439599e-16 d 2.69856e-16 s 2.69856e-16 b 3.04247e-16}}

    test estimate-states-3 {an nfet's charges keep their sign} -body {
        set values [state_values [case states.txt]]
        trecs::estimate::intrinsic $values high [dict replace [fixture_device] polarity n]
    } -result {g 8.439599e-16 d -2.69856e-16 s -2.69856e-16 b -3.04247e-16}

    test estimate-states-4 {a value that ngspice printed as nan fails} -body {
        state_values [regsub {(v\(x1\.pg\) = )\S+} [case states.txt] {\1nan}]
    } -returnCodes error -result {v(x1.pg) is 'nan' in state low, not a number}

    test estimate-states-5 {a line that is neither a state nor a value fails} -body {
        state_values [string map {"state high\n" "state high\nWarning: vin: no DC value, transient time 0 value used\n"} [case states.txt]]
    } -returnCodes error -match glob -result {line * is neither a state nor a value: 'Warning: vin: no DC value, transient time 0 value used'}

    test estimate-states-6 {a vector missing from one state fails} -body {
        set text [case states.txt]
        set at [string last "v(x1.pg) = " $text]
        state_values [string replace $text $at [string first \n $text $at]]
    } -returnCodes error -result {state high lacks v(x1.pg)}

    test estimate-states-7 {a missing state fails} -body {
        set text [case states.txt]
        state_values [string range $text 0 [string first "state high" $text]-1]
    } -returnCodes error -result {the values hold no state high}

    test estimate-states-8 {a value before any state fails} -body {
        state_values "v(c1) = 0.0\n[case states.txt]"
    } -returnCodes error -result {line 1 gives v(c1) before any state}

    test estimate-states-9 {a vector printed twice in one state fails} -body {
        set text [case states.txt]
        state_values [string map {"state high\n" "state high\nv(c1) = 1.8\n"} $text]
    } -returnCodes error -result {v(c1) is printed twice in state high}

    test estimate-states-10 {charges that do not sum to zero fail} -body {
        set values [state_values [regsub {(x5\.msky130_fd_pr__pfet_01v8_hvt\[qb\] = )-4\.40205e-16} [case states.txt] {\1-4.80205e-16}]]
        trecs::estimate::intrinsic $values low [fixture_device]
    } -returnCodes error -result {the intrinsic charges of m.x1.x5.msky130_fd_pr__pfet_01v8_hvt do not sum to zero in state low: 4.416469e-16, -5.77677e-19, -8.64452e-19, -4.80205e-16}

    test estimate-states-11 {a value missing from the values fails when it is used} -body {
        trecs::estimate::value {low {} high {}} low v(c1)
    } -returnCodes error -result {state low gives no v(c1)}

    test estimate-states-12 {a device that the values do not hold fails} -body {
        set values [state_values [case states.txt]]
        set other [dict replace [fixture_device] name m.x1.x9.msky130_fd_pr__pfet_01v8_hvt]
        trecs::estimate::capacitance [dict create devices [list [fixture_device] $other] capacitors {}] {c1 x1.pg} $values 1.8
    } -returnCodes error -result {state low gives no @m.x1.x9.msky130_fd_pr__pfet_01v8_hvt[qg]}

    # the run's own inputs
    test estimate-run-1 {the run's log cut before ngspice's closing line fails} -body {
        set log [outcome op]
        set cut [string range $log 0 [string last "ngspice-" $log]-1]
        trecs::estimate::conclude [outcome prepared] $cut $trecs::chain::stages
    } -returnCodes error -match glob -result {the log ends with * and not with ngspice's closing lines*}

    test estimate-run-2 {a log without sign-off's compatibility mode fails} -body {
        trecs::estimate::conclude [outcome prepared] [string map {{Compatibility modes selected: hs a} {}} [outcome op]] $trecs::chain::stages
    } -returnCodes error -match glob -result {*the log lacks "Compatibility modes selected: hs a"*}

    test estimate-run-3 {a run that wrote no values fails} -body {
        trecs::estimate::conclude [with_values {}] [outcome op] $trecs::chain::stages
    } -returnCodes error -match glob -result {ngspice wrote no values to */build/tests/estimate/garbled/states.txt}

    proc cut_values {length} {
        set text [trecs::read_file [dict get [outcome prepared] values]]
        return [string range $text 0 [expr {[string first "state high" $text] + $length}]]
    }

    test estimate-run-4 {values cut short after a line of the second state fail} -body {
        set text [cut_values 200]
        set cut [string range $text 0 [string last \n $text]]
        trecs::estimate::conclude [with_values $cut] [outcome op] $trecs::chain::stages
    } -returnCodes error -match glob -result {state high lacks *}

    test estimate-run-5 {values cut short inside a line fail} -body {
        trecs::estimate::conclude [with_values [cut_values 200]] [outcome op] $trecs::chain::stages
    } -returnCodes error -match glob -result {line * is neither a state nor a value: '@m.*'}

    test estimate-run-6 {the estimate counts every switched node} -body {
        dict keys [dict get [outcome energy] nodes]
    } -result {c0 c1 c2 c3 c4 x1.pg x2.ng x3.pg x4.ng}

    # bench netlist
    test estimate-topology-1 {the bench's devices and capacitors under ngspice's names} -body {
        set topology [trecs::estimate::topology [bench_text]]
        set device [lsearch -inline -index 1 [dict get $topology devices] m.x1.x7.msky130_fd_pr__pfet_01v8_hvt]
        list [llength [dict get $topology devices]] [llength [dict get $topology capacitors]] $device \
            [lindex [dict get $topology capacitors] end]
    } -result {42 216 {name m.x1.x7.msky130_fd_pr__pfet_01v8_hvt polarity p terminals {d x1.pg g 0 s c1 b vpwr}} {name c4 kind load a c4 b 0}}

    test estimate-topology-2 {an element of a kind that holds charge outside the estimate fails} -body {
        trecs::estimate::topology [string map {"C1 c1 0 2f" "D1 c1 0 diode"} [bench_text]]
    } -returnCodes error -result {element d1 is of a kind that the estimate does not take}

    test estimate-topology-3 {an instance with a node too few fails} -body {
        trecs::estimate::topology [string map {"X4 0 vpwr c3 0 0 vpwr vpwr c4" "X4 0 vpwr c3 0 vpwr vpwr c4"} [bench_text]]
    } -returnCodes error -result {x4 gives 7 nodes to trecs_maj3i_1, which has 8 ports}

    test estimate-topology-4 {a cell with a resistor fails} -body {
        variable cases
        set netlist [trecs::netlist::read [file join $cases resistor.spice] trecs_inv_1]
        set result {}
        trecs::estimate::instance x1 {in 0 0 vpwr vpwr out} $netlist result
    } -returnCodes error -result {trecs_inv_1 holds 'Rw0 Y Y2 12.5', and a resistor would split a node that the estimate counts whole}

    test estimate-topology-5 {a cell without an extracted netlist fails} -body {
        trecs::estimate::topology [string map {"c0 trecs_inv_1" "c0 trecs_none_1"} [bench_text]]
    } -returnCodes error -match glob -result {no netlist of trecs_none_1 at */build/extracted/trecs_none_1.spice}

    test estimate-topology-6 {an unknown corner fails before any run} -body {
        trecs::estimate::supply ff
    } -returnCodes error -result {unknown corner 'ff', not one of tt, ss}

    record
    cleanupTests
}
namespace delete ::trecs::test::estimate
