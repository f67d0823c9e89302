namespace eval trecs::sizing {
    variable cell trecs_maj3i_1
    variable driver trecs_inv_1
    variable reference sky130_fd_sc_hd__maj3_1

    variable corners {
        tt {process tt vdd 1.80 temp 25}
        ss {process ss vdd 1.60 temp 100}
    }

    # device groups
    variable groups {
        MNA n_carry MNB n_carry MNC n_carry MNG n_rest MNH n_rest
        MPA p_carry MPB p_carry MPC p_carry MPG p_rest MPH p_rest
    }
    variable models {
        n_carry sky130_fd_pr__nfet_01v8 n_rest sky130_fd_pr__nfet_01v8
        p_carry sky130_fd_pr__pfet_01v8_hvt p_rest sky130_fd_pr__pfet_01v8_hvt
    }

    # widths in um
    variable limits {n {0.42 0.65} p {0.42 1.0}}
    variable edges {0.42 0.55 1.0}
    variable near 0.02
    variable nfet_widths {0.42 0.48 0.58 0.65}
    variable pfet_widths {0.42 0.52 0.64 0.84 1.0}

    # Side inputs A and B of each stage follow the incrementing operation
    # (A = 1111, B = 0000). The mirror block inverts the operands of odd bits.
    variable sides {
        sky130_fd_sc_hd__maj3_1 {{1 0} {1 0} {1 0} {1 0}}
        trecs_maj3i_1 {{1 0} {0 1} {1 0} {0 1}}
    }

    # bench timing in ns
    variable edge 0.2
    variable half 4.0
    variable window 0.1
    variable ramp 0.1
    variable load_ff 2
    variable stages 4

    # shares of the reference chain
    variable delay_limit 0.45
    variable delay_goal 0.5
    variable energy_goal 0.6
    variable edp_goal 0.25
    variable check_limit 1.0
    variable settle_share 0.02
}

proc trecs::sizing::grid {} {
    variable nfet_widths
    variable pfet_widths
    set points {}
    set rest [lindex $nfet_widths 0]
    set prest [lindex $pfet_widths 0]
    foreach split {0 1} {
        foreach n $nfet_widths {
            foreach p $pfet_widths {
                if {$split && $n == $rest && $p == $prest} {
                    continue
                }
                set point [dict create n_carry $n p_carry $p]
                if {$split} {
                    dict set point n_rest $rest
                    dict set point p_rest $prest
                } else {
                    dict set point n_rest $n
                    dict set point p_rest $p
                }
                lappend points $point
            }
        }
    }
    set named {}
    set index 0
    foreach point $points {
        lappend named [dict merge [dict create name [format p%03d [incr index]]] $point]
    }
    return $named
}

proc trecs::sizing::check_widths {point} {
    variable limits
    set problems {}
    foreach group {n_carry n_rest p_carry p_rest} {
        if {![dict exists $point $group]} {
            lappend problems "no width for $group"
            continue
        }
        set width [dict get $point $group]
        lassign [dict get $limits [string index $group 0]] low high
        if {![string is double -strict $width]} {
            lappend problems "$group width '$width' is not a number of um"
        } elseif {$width < $low || $width > $high} {
            lappend problems "$group width $width um lies outside $low to $high um"
        }
    }
    if {[llength $problems] > 0} {
        error "point [dict get $point name]: [join $problems {, }]"
    }
}

proc trecs::sizing::edge_flags {point} {
    variable edges
    variable near
    set flags {}
    foreach group {n_carry n_rest p_carry p_rest} {
        set width [dict get $point $group]
        foreach edge $edges {
            set distance [expr {abs($width - $edge)}]
            if {$distance < 1e-9} {
                lappend flags "$group on $edge"
            } elseif {$distance <= $near + 1e-9} {
                lappend flags "$group near $edge"
            }
        }
    }
    return $flags
}

proc trecs::sizing::sized_cell {text name point} {
    variable cell
    variable groups
    variable models
    set lines {}
    set seen {}
    set header 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\M" $line]} {
            regsub -nocase "$cell\\M" $line $name line
            incr header
        } elseif {[regexp -nocase "^\\s*\\.ends\\s+$cell\\M" $line]} {
            regsub -nocase "$cell\\M" $line $name line
        } elseif {[regexp -nocase {^\s*x?(m\S*)\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)} $line -> device model]} {
            set device [string toupper $device]
            if {![dict exists $groups $device]} {
                error "$cell has a device $device that no width group holds"
            }
            set group [dict get $groups $device]
            if {$model ne [dict get $models $group]} {
                error "$cell device $device is a $model, not a [dict get $models $group]"
            }
            if {[regsub -nocase {\mw=\S+} $line "w=[dict get $point $group]" line] != 1} {
                error "$cell device $device has no single w="
            }
            lappend seen $device
        }
        lappend lines $line
    }
    if {$header != 1} {
        error "the schematic holds $header subcircuits named $cell"
    }
    set missing {}
    foreach device [dict keys $groups] {
        if {$device ni $seen} {
            lappend missing $device
        }
    }
    if {[llength $missing] > 0} {
        error "the schematic of $cell lacks [join $missing {, }]"
    }
    return [join $lines \n]
}

# one chain, own supply
proc trecs::sizing::chain {index cell sides vdd} {
    variable driver
    variable stages
    variable load_ff
    variable edge
    variable half
    variable window
    set k $index
    set start [ns $window]
    set stop [ns [expr {$edge + 2 * $half}]]
    set high [ns [expr {$edge + $half}]]
    set mid [format %.6g [expr {$vdd / 2.0}]]
    set lines [list "* chain $k, $cell"]
    lappend lines "Vs$k s$k 0 $vdd"
    lappend lines "Fq$k q$k 0 Vs$k 1"
    lappend lines "Cq$k q$k 0 1p"
    lappend lines "Rq$k q$k 0 1T"

    # The integrator starts from 0 V. The operating point alone leaves it at
    # the leakage current times 1 TOhm, tens of volts at ss, where the relative
    # tolerance swamps the tens of millivolts that the window adds.
    lappend lines ".ic v(q$k)=0"
    lappend lines "Xd$k in 0 0 s$k s$k c0_$k $driver"
    if {[llength $sides] != $stages} {
        error "chain $k has side inputs for [llength $sides] stages, not $stages"
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set previous [expr {$stage - 1}]
        set nets {}
        foreach level [lindex $sides $stage-1] {
            lappend nets [expr {$level ? "s$k" : 0}]
        }
        lappend lines "X${stage}_$k $nets c${previous}_$k 0 0 s$k s$k c${stage}_$k $cell"
        lappend lines "C${stage}_$k c${stage}_$k 0 ${load_ff}f"
    }
    set last c${stages}_$k
    lappend lines ".meas tran fall$k trig v(c0_$k) val=$mid fall=1 targ v($last) val=$mid fall=1 td=[ns $edge]"
    lappend lines ".meas tran rise$k trig v(c0_$k) val=$mid rise=1 targ v($last) val=$mid rise=1 td=$high"
    lappend lines ".meas tran charge$k integ i(Vs$k) from=$start to=$stop"
    lappend lines ".meas tran first$k find v(q$k) at=$start"
    lappend lines ".meas tran last$k find v(q$k) at=$stop"
    lappend lines ".meas tran low$k find v($last) at=$high"
    lappend lines ".meas tran high$k find v($last) at=$stop"
    return [join $lines \n]
}

proc trecs::sizing::ns {value} {
    return [format %.6gn $value]
}

proc trecs::sizing::measure_names {index} {
    set names {}
    foreach name {fall rise charge first last low high} {
        lappend names $name$index
    }
    return $names
}

proc trecs::sizing::deck {corner cells chains} {
    variable corners
    variable edge
    variable half
    variable ramp
    set vdd [dict get $corners $corner vdd]
    set rise [ns [expr {$edge + $ramp}]]
    set high [ns [expr {$edge + $half}]]
    set fall [ns [expr {$edge + $half + $ramp}]]
    set stop [ns [expr {$edge + 2 * $half}]]

    set lines [list "* carry sizing chains, corner $corner"]
    lappend lines [trecs::spice::models [dict get $corners $corner process]]
    lappend lines ".temp [dict get $corners $corner temp]"
    lappend lines {*}$cells
    lappend lines "Vin in 0 pwl(0 0 [ns $edge] 0 $rise $vdd $high $vdd $fall 0)"
    set index 0
    foreach {cell sides} $chains {
        lappend lines [chain [incr index] $cell $sides $vdd]
    }

    # ngspice's default chgtol of 1e-14 C exceeds the charge of every node
    # here (2 fF at 1.8 V holds 3.6 fC), so its truncation error control never
    # acts, the steps ride the ceiling and the two energy measures part by up
    # to 1%. With these two the measures agree within 0.2%, and delays lie
    # within 0.5 ps and energies within 0.3% of a run with 1 ps steps.
    lappend lines ".options chgtol=1e-16 trtol=1"
    lappend lines ".tran 10p $stop 0 50p"
    lappend lines .end
    return "[join $lines \n]\n"
}

proc trecs::sizing::figures {values index vdd} {
    variable stages
    variable settle_share
    foreach name {fall rise charge first last low high} {
        set $name [dict get $values $name$index]
    }
    if {$low > $settle_share * $vdd || $high < (1 - $settle_share) * $vdd} {
        error "chain $index has not settled: last carry [format %.3f $low] V before the second edge and [format %.3f $high] V at the end"
    }
    set integral [expr {-$charge * $vdd}]
    set integrator [expr {($last - $first) * 1e-12 * $vdd}]
    if {$integral <= 0} {
        error "chain $index draws no supply energy ($integral J)"
    }
    return [dict create \
        delay_ps [expr {max($fall, $rise) * 1e12}] \
        energy_fj [expr {$integral / (2 * $stages) * 1e15}] \
        energy_check_pct [expr {abs($integral - $integrator) / $integral * 100}]]
}

proc trecs::sizing::ratios {row reference} {
    set result [dict create]
    foreach corner [dict keys $reference] {
        set delay [expr {[dict get $row $corner delay_ps] / [dict get $reference $corner delay_ps]}]
        set energy [expr {[dict get $row $corner energy_fj] / [dict get $reference $corner energy_fj]}]
        dict set result $corner [dict create delay $delay energy $energy edp [expr {$delay * $energy}]]
    }
    return $result
}

proc trecs::sizing::worst_delay {row reference} {
    set worst 0
    dict for {corner ratio} [ratios $row $reference] {
        set worst [expr {max($worst, [dict get $ratio delay])}]
    }
    return $worst
}

proc trecs::sizing::check_energy {rows} {
    variable check_limit
    set problems {}
    dict for {name row} $rows {
        dict for {corner figures} $row {
            set check [dict get $figures energy_check_pct]
            if {!($check < $check_limit)} {
                lappend problems "$name at $corner: energy_check_pct [format %.3f $check] is not under $check_limit"
            }
        }
    }
    if {[llength $problems] > 0} {
        error "the two energy measures disagree\n[join $problems \n]"
    }
}

# Among the points whose delay is at most delay_limit of the reference at
# every corner, take the least energy at tt, then the least tt delay, then
# the earlier point.
proc trecs::sizing::select {rows reference} {
    variable delay_limit
    set candidates {}
    set best {}
    dict for {name row} $rows {
        set worst [worst_delay $row $reference]
        if {$best eq {} || $worst < $best} {
            set best $worst
        }
        if {$worst <= $delay_limit} {
            lappend candidates [list $name [dict get $row tt energy_fj] [dict get $row tt delay_ps]]
        }
    }
    if {[llength $candidates] == 0} {
        if {$best eq {}} {
            error "no point to choose from"
        }
        error "no point has a delay of at most $delay_limit of the reference at every corner. The best reaches [format %.3f $best]."
    }
    set chosen [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        lassign $candidate name energy delay
        if {$energy < [lindex $chosen 1] || ($energy == [lindex $chosen 1] && $delay < [lindex $chosen 2])} {
            set chosen $candidate
        }
    }
    return [lindex $chosen 0]
}

proc trecs::sizing::simulate {folder schematics extracted points} {
    variable corners
    variable sides
    variable cell
    variable driver
    variable reference

    set cells [list [trecs::spice::schematic [dict get $schematics $driver]]]
    lappend cells ".include [file normalize $extracted]"
    set base [trecs::spice::schematic [dict get $schematics $cell]]
    set chains [list $reference [dict get $sides $reference]]
    foreach point $points {
        check_widths $point
        set name ${cell}_[dict get $point name]
        lappend cells [sized_cell $base $name $point]
        lappend chains $name [dict get $sides $cell]
    }

    set names {}
    for {set index 1} {$index <= [llength $chains] / 2} {incr index} {
        lappend names {*}[measure_names $index]
    }

    # corners side by side
    set jobs {}
    foreach corner [dict keys $corners] {
        set deck [trecs::spice::write_deck [file join $folder $corner] chains.spice [deck $corner $cells $chains]]
        lappend jobs [trecs::spice::start $deck]
    }
    set logs [trecs::spice::finish $jobs]

    set rows [dict create]
    foreach corner [dict keys $corners] log $logs {
        set values [trecs::spice::results $log $names]
        set vdd [dict get $corners $corner vdd]
        set index 0
        foreach {chain pattern} $chains {
            set key [expr {$chain eq $reference ? "reference" : [string range $chain [string length ${cell}_] end]}]
            dict set rows $key $corner [figures $values [incr index] $vdd]
        }
    }
    return $rows
}

proc trecs::sizing::number {value digits} {
    return [format %.${digits}f $value]
}

proc trecs::sizing::report {rows points chosen} {
    variable cell
    variable reference
    variable corners
    variable delay_limit
    variable delay_goal
    variable energy_goal
    variable edp_goal
    variable check_limit
    variable near
    variable edges
    variable groups
    variable edge
    variable half
    variable window
    variable ramp
    variable load_ff
    variable settle_share

    set base [dict get $rows reference]
    set lines {}
    lappend lines "<!-- Generated by char/sizing.tcl (make sizing). Do not edit. -->"
    lappend lines "# Carry sizing of $cell" ""
    lappend lines "`make sizing` wrote this report. It sets the device widths of $cell before the cell is drawn, from four-stage chains of its schematic beside a chain of four extracted $reference cells."
    lappend lines ""
    lappend lines "## Bench" ""
    lappend lines "Each chain holds four carry cells with every bit propagating. The side inputs are static and follow the incrementing operation (A = 1111, B = 0000), so only the carry nodes switch. Every stage of the reference has A high and B low. The $cell chain has A high and B low on the first and third stage and the other way on the second and fourth, because the mirror block inverts the operands of odd bits. Each carry node has ${load_ff} fF to ground. The carry in is driven by the trecs_inv_1 schematic from a ramp of [expr {round($ramp * 1000)}] ps, and the driver shares the chain's measured supply."
    lappend lines ""
    lappend lines "The input rises at $edge ns and falls $half ns later, and the energy window runs from $window ns to $half ns after the fall. Every chain of a corner sits in one deck with its own supply. The models are the continuous set at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Transients take adaptive steps of at most 50 ps with chgtol = 1e-16 and trtol = 1, because at ngspice's default chgtol the step control never acts on nodes this small."
    lappend lines ""
    lappend lines "The $cell schematics give no drain or source areas, so their points leave out the junction capacitance of the diffusions, which the extracted reference includes. Their energies are therefore low against the reference, by more at wider points. The chain benches on the extracted cells give the figures that are signed off."
    lappend lines ""
    lappend lines "| figure | definition |"
    lappend lines "|---|---|"
    lappend lines "| delay_ps | worst of the rising and falling carry, 50% at the chain input to 50% at the fourth carry |"
    lappend lines "| energy_fj | supply energy over the window, divided by 8 (two edges, four stages) |"
    lappend lines "| energy_check_pct | difference of the integrated supply current and the charge copied onto 1 pF, as a share of the first, at the worse corner |"
    lappend lines ""
    lappend lines "The sweep fails when energy_check_pct is not under $check_limit% at any point and corner, or when the fourth carry of a chain lies more than [expr {round($settle_share * 100)}]% of the supply from its rail at the end of either half period."
    lappend lines ""
    lappend lines "Each point sets four widths, one for each group of devices."
    lappend lines ""
    lappend lines "| group | devices |"
    lappend lines "|---|---|"
    foreach group {n_carry n_rest p_carry p_rest} {
        set devices {}
        dict for {device owner} $groups {
            if {$owner eq $group} {
                lappend devices $device
            }
        }
        lappend lines "| $group | [join $devices {, }] |"
    }
    lappend lines ""
    lappend lines "## Rule" ""
    lappend lines "Among the points whose chain delay is at most $delay_limit of the reference chain's delay at both tt and ss, the point of least energy_fj at tt is chosen. Equal energies go to the lower delay at tt, then to the earlier point. The goal is $delay_goal, and the difference is kept for layout parasitics, because the points are schematics and the reference is extracted. The energy ratio (goal at most $energy_goal) and the energy-delay product ratio (goal at most $edp_goal) are reported beside it. The same rule applies to every rival carry cell."
    lappend lines ""
    lappend lines "Widths lie from 0.42 to 0.65 um for nfets and from 0.42 to 1.0 um for pfets, so that the cell fits a row of 7 sites. A width within $near um of a bin edge of the continuous set ([join $edges {, }] um) is allowed and flagged in the edge column."
    lappend lines ""
    lappend lines "## Reference" ""
    lappend lines "| chain | delay_ps tt | delay_ps ss | energy_fj tt | energy_fj ss | energy_check_pct |"
    lappend lines "|---|---|---|---|---|---|"
    lappend lines "| 4 x $reference, extracted | [number [dict get $base tt delay_ps] 1] | [number [dict get $base ss delay_ps] 1] | [number [dict get $base tt energy_fj] 2] | [number [dict get $base ss energy_fj] 2] | [number [worst_check $base] 3] |"
    lappend lines ""
    lappend lines "## Points" ""
    lappend lines "Widths are in um. Ratios are to the reference chain at the same corner."
    lappend lines ""
    lappend lines "| point | n_carry | n_rest | p_carry | p_rest | delay_ps tt | delay_ps ss | energy_fj tt | energy_fj ss | delay ratio tt | delay ratio ss | energy ratio tt | energy ratio ss | EDP ratio tt | EDP ratio ss | energy_check_pct | edge |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach point $points {
        set name [dict get $point name]
        set row [dict get $rows $name]
        set ratio [ratios $row $base]
        set flags [edge_flags $point]
        set mark [expr {$name eq $chosen ? "**$name**" : $name}]
        set cells [list $mark]
        foreach group {n_carry n_rest p_carry p_rest} {
            lappend cells [dict get $point $group]
        }
        foreach key {delay_ps energy_fj} digits {1 2} {
            foreach corner {tt ss} {
                lappend cells [number [dict get $row $corner $key] $digits]
            }
        }
        foreach key {delay energy edp} {
            foreach corner {tt ss} {
                lappend cells [number [dict get $ratio $corner $key] 3]
            }
        }
        lappend cells [number [worst_check $row] 3]
        lappend cells [expr {[llength $flags] ? [join $flags {, }] : "none"}]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""

    set point [lsearch -inline -index 1 $points $chosen]
    set row [dict get $rows $chosen]
    set ratio [ratios $row $base]
    set within 0
    foreach candidate $points {
        if {[worst_delay [dict get $rows [dict get $candidate name]] $base] <= $delay_limit} {
            incr within
        }
    }
    lappend lines "## Choice" ""
    lappend lines "$within of the [llength $points] points meet the delay limit at both corners, and point $chosen is chosen."
    lappend lines ""
    lappend lines "| group | width um | edge |"
    lappend lines "|---|---|---|"
    foreach group {n_carry n_rest p_carry p_rest} {
        set flag none
        foreach item [edge_flags $point] {
            if {[lindex $item 0] eq $group} {
                set flag [lrange $item 1 end]
            }
        }
        lappend lines "| $group | [dict get $point $group] | $flag |"
    }
    lappend lines ""
    lappend lines "| corner | delay_ps | energy_fj | delay ratio | energy ratio | EDP ratio |"
    lappend lines "|---|---|---|---|---|---|"
    foreach corner {tt ss} {
        lappend lines "| $corner | [number [dict get $row $corner delay_ps] 1] | [number [dict get $row $corner energy_fj] 2] | [number [dict get $ratio $corner delay] 3] | [number [dict get $ratio $corner energy] 3] | [number [dict get $ratio $corner edp] 3] |"
    }
    lappend lines ""
    return [join $lines \n]
}

proc trecs::sizing::worst_check {row} {
    set worst 0
    dict for {corner figures} $row {
        set worst [expr {max($worst, [dict get $figures energy_check_pct])}]
    }
    return $worst
}

proc trecs::sizing::sweep {output} {
    variable cell
    variable driver
    variable reference
    set root $::trecs::root
    set extracted [file join $root build extracted $reference.spice]
    if {![file readable $extracted]} {
        error "no extracted netlist at $extracted, so run signoff extract signoff/trecs.toml $reference"
    }
    set schematics [dict create]
    foreach name [list $cell $driver] {
        dict set schematics $name [file join $root cells $name $name.spice]
    }

    set points [grid]
    set rows [simulate [file join $root build sizing] $schematics $extracted $points]
    check_energy $rows
    set candidates [dict remove $rows reference]
    set chosen [select $candidates [dict get $rows reference]]

    trecs::write_file $output "[report $rows $points $chosen]\n"
    return $chosen
}
