package require tcltest 2.5

namespace eval ::trecs::test::sizing_check {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases estimate]
    variable runs [file join $root build tests estimate]
    lappend ::auto_path [file join $root tcl]
    package require trecs

    # the chosen point of the carry sizing, at tt
    variable point [dict create name p001 n_carry 0.42 n_rest 0.42 p_carry 0.42 p_rest 0.42]
    variable corner_name tt
    variable delay_tolerance $trecs::estimate::delay_tolerance
    variable energy_tolerance $trecs::estimate::energy_tolerance

    proc case {name} {
        variable cases
        set channel [open [file join $cases $name] r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc corner {} {
        variable corner_name
        return [dict get $trecs::sizing::corners $corner_name]
    }

    proc ns {value} {
        return [trecs::sizing::ns $value]
    }

    # chain netlist

    proc chain_cell {} {
        variable point
        return ${trecs::sizing::cell}_[dict get $point name]
    }

    # The cells as the sweep writes them: the driver's schematic and the
    # carry cell sized to the point.
    proc cells {} {
        variable root
        variable point
        set driver $trecs::sizing::driver
        set cell $trecs::sizing::cell
        trecs::sizing::check_widths $point
        set base [trecs::spice::schematic [file join $root cells $cell $cell.spice]]
        return [list \
            [trecs::spice::schematic [file join $root cells $driver $driver.spice]] \
            [trecs::sizing::sized_cell $base [chain_cell] $point]]
    }

    proc sides {} {
        return [dict get $trecs::sizing::sides $trecs::sizing::cell]
    }

    proc carries {} {
        set nodes {}
        for {set stage 0} {$stage <= $trecs::sizing::stages} {incr stage} {
            lappend nodes c$stage
        }
        return $nodes
    }

    # With A high and B low, MPH (gate B) ties pg to the carry out while MPG
    # (gate A) is off, so pg follows the carry. With A low and B high, MNH
    # ties ng to it instead. nx and px sit on a rail through MNA or MNB and
    # MPA or MPB.
    proc inner_nodes {} {
        set nodes {}
        set stage 0
        foreach levels [sides] {
            incr stage
            switch -- $levels {
                {1 0} {lappend nodes x$stage.pg}
                {0 1} {lappend nodes x$stage.ng}
                default {error "stage $stage has side inputs $levels, for which no inner node is known to switch"}
            }
        }
        return $nodes
    }

    proc switched {} {
        return [concat [carries] [inner_nodes]]
    }

    proc chain_lines {} {
        set vdd [dict get [corner] vdd]
        set lines [list "Vpwr vpwr 0 $vdd"]
        set edge $trecs::sizing::edge
        set half $trecs::sizing::half
        set ramp $trecs::sizing::ramp
        lappend lines "Vin in 0 pwl(0 0 [ns $edge] 0 [ns [expr {$edge + $ramp}]] $vdd [ns [expr {$edge + $half}]] $vdd [ns [expr {$edge + $half + $ramp}]] 0)"
        lappend lines "Xd in 0 0 vpwr vpwr c0 $trecs::sizing::driver"
        set stage 0
        foreach levels [sides] {
            incr stage
            set nets [lmap level $levels {expr {$level ? "vpwr" : 0}}]
            lappend lines "X$stage $nets c[expr {$stage - 1}] 0 0 vpwr vpwr c$stage [chain_cell]"
            lappend lines "C$stage c$stage 0 ${trecs::sizing::load_ff}f"
        }
        if {$stage != $trecs::sizing::stages} {
            error "the side inputs give $stage stages, not $trecs::sizing::stages"
        }
        return $lines
    }

    proc stage_names {} {
        set names {}
        foreach edge {fall rise} {
            for {set stage 1} {$stage <= $trecs::sizing::stages} {incr stage} {
                lappend names $edge$stage
            }
        }
        return $names
    }

    proc swing_names {} {
        set names {}
        for {set stage 1} {$stage <= $trecs::sizing::stages} {incr stage} {
            foreach node {nx px ng pg} {
                lappend names swing_x${stage}_$node
            }
        }
        return $names
    }

    # One chain with a measure for each stage. The first input edge makes c0
    # fall and the second makes it rise. With inverting false every stage is
    # measured with the sense of its input, which is wrong for this chain.
    proc stage_deck {inverting} {
        set corner [corner]
        set vdd [dict get $corner vdd]
        set edge $trecs::sizing::edge
        set half $trecs::sizing::half
        set stop [ns [expr {$edge + 2 * $half}]]
        set lines [list "* stage delays of one [chain_cell] chain"]
        lappend lines [trecs::spice::models [dict get $corner process]]
        lappend lines ".temp [dict get $corner temp]"
        lappend lines {*}[cells] {*}[chain_lines]
        set nodes [carries]
        set mid [format %.6g [expr {$vdd / 2.0}]]
        foreach first {fall rise} delay [list $edge [expr {$edge + $half}]] {
            set senses [trecs::estimate::senses $first [llength $nodes] $inverting]
            lassign [trecs::estimate::stage_measures $first $nodes $senses $mid [ns $delay]] measures
            lappend lines {*}$measures
        }
        foreach name [swing_names] {
            regexp {^swing_(x\d+)_(\w+)$} $name -> instance node
            lappend lines ".meas tran $name pp v($instance.$node) from=[ns $trecs::sizing::window] to=$stop"
        }

        # The sweep's tolerances with a fifth of its largest step.
        lappend lines ".options chgtol=1e-16 trtol=1"
        lappend lines ".tran 1p $stop 0 10p"
        lappend lines .end
        return "[join $lines \n]\n"
    }

    # runs

    # The sweep's deck holds this one chain, the stage decks run beside it,
    # and the .op dump for the bins follows alone.
    proc simulate {} {
        variable runs
        variable outcome
        variable corner_name
        if {[info exists outcome]} {
            return $outcome
        }
        set outcome [dict create]
        file delete -force $runs
        set decks [dict create \
            sweep [trecs::spice::write_deck [file join $runs sweep] chains.spice [trecs::sizing::deck $corner_name [cells] [list [chain_cell] [sides]]]] \
            stages [trecs::spice::write_deck [file join $runs stages] stages.spice [stage_deck 1]] \
            wrong_sense [trecs::spice::write_deck [file join $runs wrong_sense] stages.spice [stage_deck 0]]]
        set jobs [dict map {name deck} $decks {trecs::spice::start $deck}]
        dict for {name job} $jobs {
            set code [catch {lindex [trecs::spice::finish [list $job]] 0} value]
            dict set outcome $name [dict create code $code value $value log [dict get $job log]]
        }
        set code [catch {
            trecs::estimate::switched_energy [file join $runs probe] \
                [trecs::estimate::netlist [stage_deck 1]] [switched] [corner] $trecs::sizing::stages
        } value]
        dict set outcome energy [dict create code $code value $value]
        return $outcome
    }

    proc outcome {name} {
        set result [dict get [simulate] $name]
        return -code [dict get $result code] [dict get $result value]
    }

    # The log as ngspice wrote it, whether or not the run was refused.
    proc log_text {name} {
        set path [dict get [simulate] $name log]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc sweep_values {} {
        return [trecs::spice::results [outcome sweep] [trecs::sizing::measure_names 1]]
    }

    proc sweep_figures {} {
        return [trecs::sizing::figures [sweep_values] 1 [dict get [corner] vdd]]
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

    proc check_delays {log} {
        variable delay_tolerance
        set values [sweep_values]
        set chain [dict create fall [dict get $values fall1] rise [dict get $values rise1]]
        set reported [expr {[dict get [sweep_figures] delay_ps] * 1e-12}]
        return [trecs::estimate::compare_delays [stage_delays $log] $chain $reported $delay_tolerance]
    }

    proc picoseconds {values} {
        return [lmap value $values {format %.1f [expr {$value * 1e12}]}]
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
            set values [sweep_values]
            set figures [sweep_figures]
            foreach edge {fall rise} {
                set delays [dict get $stages $edge]
                lappend lines "c0 $edge: stages [join [picoseconds $delays] { }] ps, sum [picoseconds [tcl::mathop::+ {*}$delays]] ps, sweep [picoseconds [dict get $values ${edge}1]] ps"
            }
            lappend lines "delay_ps [format %.1f [dict get $figures delay_ps]], energy_fj [format %.3f [dict get $figures energy_fj]]"
        } message]} {
            lappend lines "delays failed: $message"
        }
        if {[catch {
            set energy [outcome energy]
            dict for {kind value} [dict get $energy kinds] {
                lappend lines "$kind [format %.3f [expr {$value * 1e15}]] fF"
            }
            dict for {node parts} [dict get $energy nodes] {
                set items [list $node]
                dict for {kind value} $parts {
                    lappend items "$kind [format %.3f [expr {$value * 1e15}]]"
                }
                lappend lines [join $items {, }]
            }
            lappend lines "switched [format %.3f [expr {[dict get $energy sum] * 1e15}]] fF, estimate [format %.3f [dict get $energy energy_fj]] fJ"
            dict for {geometry parameters} [dict get $energy parameters] {
                lappend lines "$geometry: card [dict get $parameters card]"
            }
        } message]} {
            lappend lines "energy failed: $message"
        }
        file mkdir $runs
        set channel [open [file join $runs figures.txt] w]
        puts $channel [join $lines \n]
        close $channel
    }

    # delay by stages
    test sizing_check-delay-1 {the stage sums of each edge agree with the sweep within 2% and delay_ps is the worse} -body {
        dict keys [check_delays [outcome stages]]
    } -result {sums worse}

    test sizing_check-delay-2 {each stage's measure takes the sense that the inverting stage before it gives} -body {
        lindex [trecs::estimate::stage_measures fall {c0 c1 c2} [trecs::estimate::senses fall 3] 0.9 0.2n] 0
    } -result {{.meas tran fall1 trig v(c0) val=0.9 fall=1 td=0.2n targ v(c1) val=0.9 rise=1 td=0.2n} {.meas tran fall2 trig v(c1) val=0.9 rise=1 td=0.2n targ v(c2) val=0.9 fall=1 td=0.2n}}

    test sizing_check-delay-3 {stage edges taken with the wrong sense fail, the rising ones in ngspice} -body {
        check_delays [outcome wrong_sense]
    } -returnCodes error -match glob -result {*Error: measure  rise1 *out of interval*}

    test sizing_check-delay-4 {falling stage edges taken with the wrong sense miss by nanoseconds} -body {
        variable delay_tolerance
        set names {fall1 fall2 fall3 fall4}
        set values [trecs::spice::measures [log_text wrong_sense] $names]
        set chain [dict create fall [dict get [sweep_values] fall1] rise [dict get [sweep_values] rise1]]
        set stages [dict create fall [lmap name $names {dict get $values $name}] rise [dict get [stage_delays [outcome stages]] rise]]
        trecs::estimate::compare_delays $stages $chain [expr {[dict get [sweep_figures] delay_ps] * 1e-12}] $delay_tolerance
    } -returnCodes error -match glob -result {stage 1 of the fall edge takes 4*.* ps, more than the whole chain
stage 2 of the fall edge takes -3*.* ps, not a positive time
stage 3 of the fall edge takes 4*.* ps, more than the whole chain
stage 4 of the fall edge takes -3*.* ps, not a positive time}

    test sizing_check-delay-5 {stage sums just within 2% pass, the falling carry the worse} -body {
        trecs::estimate::compare_delays {fall {100e-12 101.9e-12} rise {50e-12 100e-12}} \
            {fall 200e-12 rise 150e-12} 200e-12 0.02
    } -result {sums {fall 2.019e-10 rise 1.5e-10} worse fall}

    test sizing_check-delay-6 {stage sums just within 2% pass, the rising carry the worse} -body {
        trecs::estimate::compare_delays {fall {50e-12 100e-12} rise {100e-12 96.1e-12}} \
            {fall 150e-12 rise 200e-12} 200e-12 0.02
    } -result {sums {fall 1.5e-10 rise 1.961e-10} worse rise}

    test sizing_check-delay-7 {a falling sum just past 2% above the chain fails} -body {
        trecs::estimate::compare_delays {fall {100e-12 104.1e-12} rise {125e-12 125e-12}} \
            {fall 200e-12 rise 250e-12} 250e-12 0.02
    } -returnCodes error -result {the fall stages sum to 204.1 ps, but the chain takes 200.0 ps}

    test sizing_check-delay-8 {a rising sum just past 2% below the chain fails} -body {
        trecs::estimate::compare_delays {fall {125e-12 125e-12} rise {100e-12 95.9e-12}} \
            {fall 250e-12 rise 200e-12} 250e-12 0.02
    } -returnCodes error -result {the rise stages sum to 195.9 ps, but the chain takes 200.0 ps}

    test sizing_check-delay-9 {delay_ps of the better edge fails when the fall is worse} -body {
        trecs::estimate::compare_delays {fall {100e-12 100e-12} rise {50e-12 100e-12}} \
            {fall 200e-12 rise 150e-12} 150e-12 0.02
    } -returnCodes error -result {delay_ps 150.0 is less than the chain's fall at 200.0 ps
delay_ps 150.0 is not the worse edge, fall at 200.0 ps}

    test sizing_check-delay-10 {delay_ps of the better edge fails when the rise is worse} -body {
        trecs::estimate::compare_delays {fall {50e-12 100e-12} rise {100e-12 100e-12}} \
            {fall 150e-12 rise 200e-12} 150e-12 0.02
    } -returnCodes error -result {delay_ps 150.0 is less than the chain's rise at 200.0 ps
delay_ps 150.0 is not the worse edge, rise at 200.0 ps}

    test sizing_check-delay-11 {delay_ps of the better edge fails when the two edges lie within 2%} -body {
        trecs::estimate::compare_delays {fall {100e-12 100e-12} rise {100e-12 99e-12}} \
            {fall 200e-12 rise 199e-12} 199e-12 0.02
    } -returnCodes error -result {delay_ps 199.0 is less than the chain's fall at 200.0 ps}

    test sizing_check-delay-12 {a missing stage measure stops the check} -body {
        stage_delays [case stages_missing.txt]
    } -returnCodes error -result {measure rise3 is missing}

    test sizing_check-delay-13 {a failed stage measure stops the check} -body {
        stage_delays [case stages_failed.txt]
    } -returnCodes error -result {Error: measure  fall2  trig(TRIG) : out of interval}

    test sizing_check-delay-14 {a negative stage delay stops the reading} -body {
        trecs::estimate::stage_delays {fall1 1e-10 fall2 -2e-11} {fall1 fall2}
    } -returnCodes error -result {stage delay fall2 is -20.0 ps, not positive}

    test sizing_check-delay-15 {an edge without stage delays stops the check} -body {
        trecs::estimate::compare_delays {fall {100e-12}} {fall 100e-12 rise 100e-12} 100e-12 0.02
    } -returnCodes error -result {no stage delays for the rise edge}

    # energy by switched capacitance
    test sizing_check-energy-1 {energy_fj lies within 25% of the estimate} -body {
        variable energy_tolerance
        set miss [trecs::estimate::compare_energy [dict get [sweep_figures] energy_fj] [dict get [outcome energy] energy_fj] $energy_tolerance]
        expr {abs($miss) <= $energy_tolerance}
    } -result 1

    test sizing_check-energy-2 {twice energy_fj, a division by 4 instead of 8, falls outside the band} -body {
        variable energy_tolerance
        trecs::estimate::compare_energy [expr {2 * [dict get [sweep_figures] energy_fj]}] [dict get [outcome energy] energy_fj] $energy_tolerance
    } -returnCodes error -match glob -result {energy_fj * misses the estimate * by +*%, more than 25%}

    test sizing_check-energy-3 {an estimate of C times VDD squared, without the half, falls outside the band} -body {
        variable energy_tolerance
        trecs::estimate::compare_energy [dict get [sweep_figures] energy_fj] [expr {2 * [dict get [outcome energy] energy_fj]}] $energy_tolerance
    } -returnCodes error -match glob -result {energy_fj * misses the estimate * by -*%, more than 25%}

    test sizing_check-energy-4 {each carry node holds its 2 fF load} -body {
        set loads {}
        dict for {node parts} [dict get [outcome energy] nodes] {
            lappend loads $node [format %.3f [expr {[dict get $parts load] * 1e15}]]
        }
        set loads
    } -result {c0 0.000 c1 2.000 c2 2.000 c3 2.000 c4 2.000 x1.pg 0.000 x2.ng 0.000 x3.pg 0.000 x4.ng 0.000}

    test sizing_check-energy-5 {the listed inner nodes swing with the carry and the others stay near a rail} -body {
        set vdd [dict get [corner] vdd]
        set values [trecs::spice::results [outcome stages] [swing_names]]
        set problems {}
        dict for {name swing} $values {
            regexp {^swing_(x\d+)_(\w+)$} $name -> instance node
            set listed [expr {"$instance.$node" in [inner_nodes]}]
            if {$listed && $swing < 2.0 / 3 * $vdd} {
                lappend problems "$instance.$node is listed but swings [format %.3f $swing] V"
            } elseif {!$listed && $swing > 1.0 / 3 * $vdd} {
                lappend problems "$instance.$node is not listed but swings [format %.3f $swing] V"
            }
        }
        set problems
    } -result {}

    test sizing_check-energy-6 {energy_fj just within 25% above and below the estimate passes} -body {
        list [format %.3f [trecs::estimate::compare_energy 12.49 10.0 0.25]] \
            [format %.3f [trecs::estimate::compare_energy 7.51 10.0 0.25]]
    } -result {0.249 -0.249}

    test sizing_check-energy-7 {energy_fj just past 25% above the estimate fails} -body {
        trecs::estimate::compare_energy 12.51 10.0 0.25
    } -returnCodes error -result {energy_fj 12.510 misses the estimate 10.000 by +25.1%, more than 25%}

    test sizing_check-energy-8 {energy_fj just past 25% below the estimate fails} -body {
        trecs::estimate::compare_energy 7.49 10.0 0.25
    } -returnCodes error -result {energy_fj 7.490 misses the estimate 10.000 by -25.1%, more than 25%}

    test sizing_check-energy-9 {a missing energy figure is not read as zero} -body {
        trecs::estimate::compare_energy {} 10.0 0.25
    } -returnCodes error -result {energy_fj '' is not a positive number}

    test sizing_check-energy-10 {no switched capacitance is an error, not zero energy} -body {
        trecs::estimate::energy 0.0 1.8 4
    } -returnCodes error -result {switched capacitance 0.0 F is not positive}

    # model cards
    test sizing_check-card-1 {a card from a library with includes and parameters} -body {
        variable cases
        set library [trecs::estimate::library [file join $cases good.lib.spice] tt]
        set values [trecs::estimate::card_values $library sky130_fd_pr__nfet_01v8 nshort_model.48]
        list [dict get $values cgso] [dict get $values cjd] [dict get $values cjsws]
    } -result {2.449068e-10 0.00135 3.67354204e-11}

    test sizing_check-card-2 {no model file fails} -body {
        variable cases
        trecs::estimate::library [file join $cases nokit.lib.spice] tt
    } -returnCodes error -match glob -result {no model library at */tests/cases/estimate/nokit.lib.spice}

    test sizing_check-card-3 {a library without the corner's section fails} -body {
        variable cases
        trecs::estimate::library [file join $cases good.lib.spice] ss
    } -returnCodes error -match glob -result {*/good.lib.spice has no section .lib ss}

    test sizing_check-card-4 {a card without cgdo fails} -body {
        variable cases
        set library [trecs::estimate::library [file join $cases no_cgdo.lib.spice] tt]
        trecs::estimate::card_values $library sky130_fd_pr__nfet_01v8 nshort_model.48
    } -returnCodes error -result {card nshort_model.48 in sky130_fd_pr__nfet_01v8 has no cgdo}

    test sizing_check-card-5 {a card parameter naming an undefined parameter fails} -body {
        variable cases
        set library [trecs::estimate::library [file join $cases undefined.lib.spice] tt]
        trecs::estimate::card_values $library sky130_fd_pr__nfet_01v8 nshort_model.48
    } -returnCodes error -result {card nshort_model.48 in sky130_fd_pr__nfet_01v8: cgso: parameter sw_func_tox_lv_ratio is not defined in the model library}

    test sizing_check-card-6 {a garbled card expression fails} -body {
        variable cases
        set library [trecs::estimate::library [file join $cases garbled.lib.spice] tt]
        trecs::estimate::card_values $library sky130_fd_pr__nfet_01v8 nshort_model.48
    } -returnCodes error -match glob -result {card nshort_model.48 in sky130_fd_pr__nfet_01v8: cjs: '{0.00135*}' does not evaluate: *}

    test sizing_check-card-7 {a card missing from the library fails} -body {
        variable cases
        set library [trecs::estimate::library [file join $cases good.lib.spice] tt]
        trecs::estimate::card_values $library sky130_fd_pr__nfet_01v8 nshort_model.47
    } -returnCodes error -result {the model library has no card nshort_model.47 in sky130_fd_pr__nfet_01v8}

    # operating point dump
    proc good_parameters {dump} {
        variable cases
        set library [trecs::estimate::library [file join $cases good.lib.spice] tt]
        set parameters [trecs::estimate::device_parameters $library {{sky130_fd_pr__nfet_01v8 0.42 0.15}} [trecs::estimate::read_dump $dump]]
        dict get $parameters {sky130_fd_pr__nfet_01v8 0.42 0.15}
    }

    test sizing_check-dump-1 {the dump's bin and the card agree} -body {
        set values [good_parameters [case dump.txt]]
        list [dict get $values card] [dict get $values defaults]
    } -result {nshort_model.48 {ad 0.0 as 0.0 pd 0.0 ps 0.0}}

    test sizing_check-dump-2 {a card value that ngspice did not use fails} -body {
        good_parameters [regsub {(\mcgso\s+)\S+} [case dump.txt] {\12.45907e-10}]
    } -returnCodes error -result {cgso of card nshort_model.48 in sky130_fd_pr__nfet_01v8 is 2.449068e-10 in the library, but ngspice used 2.45907e-10}

    test sizing_check-dump-3 {a dump without the compatibility mode fails} -body {
        trecs::estimate::read_dump [string map {{Compatibility modes selected: hs a} {}} [case dump.txt]]
    } -returnCodes error -result {the log lacks "Compatibility modes selected: hs a", so ngspice ran without sign-off's compatibility mode}

    test sizing_check-dump-4 {a garbled dump fails} -body {
        trecs::estimate::read_dump [case dump_garbled.txt]
    } -returnCodes error -result {the dump's row 'cgdo 2.44907e-10 2.44907e-10' has 2 values for 1 models}

    test sizing_check-dump-5 {a model row without instance and card fails} -body {
        trecs::estimate::read_dump [string map {x1:nshort_model.48 nshort_model.48} [case dump.txt]]
    } -returnCodes error -result {the dump's model row holds 'nshort_model.48', not instance:card}

    test sizing_check-dump-6 {a parameter that the dump prints as no value fails} -body {
        good_parameters [regsub {(\mcjs\s+)\S+} [case dump.txt] {\1<<NAN, error = 7>>}]
    } -returnCodes error -result {the dump gives cjs of x1 as '<<NAN, error = 7>>', not a number}

    test sizing_check-dump-7 {a dump without the device fails} -body {
        trecs::estimate::read_dump "Note: Compatibility modes selected: hs a\n"
    } -returnCodes error -result {the dump holds no model table}

    # netlists
    test sizing_check-netlist-1 {a hand schematic and an extracted one flatten alike} -body {
        set netlist [trecs::estimate::netlist [case netlist.spice]]
        list [lmap device [dict get $netlist devices] {dict get $device name}] \
            [lmap capacitor [dict get $netlist capacitors] {list [dict get $capacitor a] [dict get $capacitor b] [dict get $capacitor level]}]
    } -result {{x1.mn x1.mp x2.xn x2.xp} {{mid y 1} {y 0 0}}}

    test sizing_check-netlist-2 {a width with a unit suffix fails} -body {
        trecs::estimate::netlist [string map {w=0.65 w=0.65u} [case netlist.spice]]
    } -returnCodes error -result {device x1.mn has w '0.65u', not a number in um}

    test sizing_check-netlist-3 {a garbled load fails} -body {
        trecs::estimate::netlist [string map {2f 2q} [case netlist.spice]]
    } -returnCodes error -result {capacitor cload: '2q' is not a number}

    test sizing_check-netlist-4 {a switched node that no element touches fails} -body {
        set netlist [trecs::estimate::netlist [case netlist.spice]]
        set values [good_parameters [case dump.txt]]
        set parameters [dict create]
        foreach geometry [trecs::estimate::geometries $netlist] {
            dict set parameters $geometry $values
        }
        trecs::estimate::capacitance $netlist {y x1.nothing} $parameters [corner]
    } -returnCodes error -result {switched nodes x1.nothing touch no device or capacitor of the netlist}

    test sizing_check-netlist-5 {a device without card values fails} -body {
        set netlist [trecs::estimate::netlist [case netlist.spice]]
        trecs::estimate::capacitance $netlist {y} {} [corner]
    } -returnCodes error -result {no card values for x1.mn (sky130_fd_pr__nfet_01v8 0.65 0.15)}

    record
    cleanupTests
}
namespace delete ::trecs::test::sizing_check
