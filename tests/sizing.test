package require tcltest 2.5

namespace eval ::trecs::test::sizing {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases sizing]
    variable schematic [file join $root cells trecs_maj3i_1 trecs_maj3i_1.spice]
    lappend ::auto_path [file join $root tcl]
    package require trecs

    proc case {name} {
        variable cases
        set channel [open [file join $cases $name] r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc choose {name} {
        set table [case $name]
        return [trecs::sizing::select [dict get $table rows] [dict get $table reference]]
    }

    proc point {n_carry n_rest p_carry p_rest} {
        return [dict create name p000 n_carry $n_carry n_rest $n_rest p_carry $p_carry p_rest $p_rest]
    }

    proc chain_figures {index} {
        set names [trecs::sizing::measure_names $index]
        set values [trecs::spice::results [case chain.txt] $names]
        set figures [trecs::sizing::figures $values $index 1.8]
        dict map {key value} $figures {format %.4f $value}
    }

    # selection rule
    test sizing-select-1 {a point just past the delay limit at one corner is passed over} -body {
        choose past_limit.dict
    } -result on_limit

    test sizing-select-2 {the lower energy wins when listed first} -body {
        choose lower_first.dict
    } -result lower

    test sizing-select-3 {the lower energy wins when listed second} -body {
        choose lower_second.dict
    } -result lower

    test sizing-select-4 {equal energies go to the lower tt delay} -body {
        choose equal_energy.dict
    } -result faster

    test sizing-select-5 {no point within the limit is an error} -body {
        choose none_in_limit.dict
    } -returnCodes error -result {no point has a delay of at most 0.45 of the reference at every corner. The best reaches 0.460.}

    # energy check
    test sizing-check-1 {energy_check_pct of 1% fails the sweep} -body {
        trecs::sizing::check_energy [case check_limit.dict]
    } -returnCodes error -result {the two energy measures disagree
on_limit at ss: energy_check_pct 1.000 is not under 1.0}

    test sizing-check-2 {energy_check_pct just under 1% passes} -body {
        trecs::sizing::check_energy [dict remove [case check_limit.dict] on_limit]
    } -result {}

    # chain figures from measures
    test sizing-figures-1 {the falling carry is the worst} -body {
        chain_figures 1
    } -result {delay_ps 1279.4010 energy_fj 22.7261 energy_check_pct 0.0337}

    test sizing-figures-2 {the rising carry is the worst} -body {
        chain_figures 2
    } -result {delay_ps 525.1370 energy_fj 7.4874 energy_check_pct 0.0490}

    test sizing-figures-3 {a carry just past 2% of its rail has not settled} -body {
        chain_figures 3
    } -returnCodes error -result {chain 3 has not settled: last carry 0.042 V before the second edge and 1.800 V at the end}

    test sizing-figures-4 {a carry just within 2% of its rails has settled} -body {
        dict get [chain_figures 4] delay_ps
    } -result 525.1370

    test sizing-figures-5 {a high carry just past 2% has not settled} -body {
        chain_figures 5
    } -returnCodes error -result {chain 5 has not settled: last carry 0.000 V before the second edge and 1.764 V at the end}

    test sizing-figures-6 {a missing measure stops the figures} -body {
        trecs::spice::results [case chain.txt] [trecs::sizing::measure_names 6]
    } -returnCodes error -result {measure fall6 is missing
measure rise6 is missing
measure charge6 is missing
measure first6 is missing
measure last6 is missing
measure low6 is missing
measure high6 is missing}

    # width limits and bin edges
    test sizing-widths-1 {widths on every limit pass} -body {
        trecs::sizing::check_widths [point 0.42 0.65 0.42 1.0]
        trecs::sizing::check_widths [point 0.65 0.42 1.0 0.42]
    } -result {}

    test sizing-widths-2 {an nfet just under 0.42 um fails} -body {
        trecs::sizing::check_widths [point 0.415 0.42 0.42 0.42]
    } -returnCodes error -result {point p000: n_carry width 0.415 um lies outside 0.42 to 0.65 um}

    test sizing-widths-3 {an nfet just over 0.65 um fails} -body {
        trecs::sizing::check_widths [point 0.42 0.655 0.42 0.42]
    } -returnCodes error -result {point p000: n_rest width 0.655 um lies outside 0.42 to 0.65 um}

    test sizing-widths-4 {a pfet just over 1.0 um fails} -body {
        trecs::sizing::check_widths [point 0.42 0.42 1.005 0.42]
    } -returnCodes error -result {point p000: p_carry width 1.005 um lies outside 0.42 to 1.0 um}

    test sizing-widths-5 {a pfet just under 0.42 um fails} -body {
        trecs::sizing::check_widths [point 0.42 0.42 0.42 0.415]
    } -returnCodes error -result {point p000: p_rest width 0.415 um lies outside 0.42 to 1.0 um}

    test sizing-widths-6 {a width with a unit suffix fails} -body {
        trecs::sizing::check_widths [point 0.42u 0.42 0.42 0.42]
    } -returnCodes error -result {point p000: n_carry width '0.42u' is not a number of um}

    test sizing-edges-1 {widths on, near and off a bin edge} -body {
        trecs::sizing::edge_flags [point 0.55 0.53 0.525 1.0]
    } -result {{n_carry on 0.55} {n_rest near 0.55} {p_rest on 1.0}}

    test sizing-edges-2 {the grid stays inside the limits} -body {
        foreach point [trecs::sizing::grid] {
            trecs::sizing::check_widths $point
        }
        llength [trecs::sizing::grid]
    } -result 39

    # sized schematics
    test sizing-cell-1 {each device takes its group's width} -body {
        set text [trecs::sizing::sized_cell [trecs::spice::schematic $schematic] sized [point 0.48 0.42 0.84 0.52]]
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^\.(subckt|ends) (\S+)} $line -> kind name]} {
                lappend found $kind $name
            } elseif {[regexp {^X(\S+) .*\mw=(\S+)} $line -> device width]} {
                lappend found $device $width
            }
        }
        set found
    } -result {subckt sized MNA 0.48 MNB 0.48 MNC 0.48 MNG 0.42 MNH 0.42 MPA 0.84 MPB 0.84 MPC 0.84 MPG 0.52 MPH 0.52 ends sized}

    test sizing-cell-2 {a device outside every group is an error} -body {
        trecs::sizing::sized_cell [trecs::spice::schematic [file join $cases extra_device.spice]] sized [point 0.42 0.42 0.42 0.42]
    } -returnCodes error -result {trecs_maj3i_1 has a device MPX that no width group holds}

    test sizing-cell-3 {a missing device is an error} -body {
        trecs::sizing::sized_cell [trecs::spice::schematic [file join $cases missing_device.spice]] sized [point 0.42 0.42 0.42 0.42]
    } -returnCodes error -result {the schematic of trecs_maj3i_1 lacks MPH}

    test sizing-cell-4 {a device of the wrong type is an error} -body {
        trecs::sizing::sized_cell [trecs::spice::schematic [file join $cases wrong_model.spice]] sized [point 0.42 0.42 0.42 0.42]
    } -returnCodes error -result {trecs_maj3i_1 device MNA is a sky130_fd_pr__pfet_01v8_hvt, not a sky130_fd_pr__nfet_01v8}

    # report
    test sizing-report-1 {the report says it is generated and gives the chosen widths} -body {
        set table [case report.dict]
        set rows [dict get $table rows]
        set chosen [trecs::sizing::select [dict remove $rows reference] [dict get $rows reference]]
        set lines [split [trecs::sizing::report $rows [dict get $table points] $chosen] \n]
        set start [lsearch -exact $lines "## Choice"]
        join [list [lindex $lines 0] {*}[lrange $lines $start+2 end]] \n
    } -result {<!-- Generated by char/sizing.tcl (make sizing). Do not edit. -->
2 of the 3 points meet the delay limit at both corners, and point p002 is chosen.

| group | width um | edge |
|---|---|---|
| n_carry | 0.48 | none |
| n_rest | 0.42 | on 0.42 |
| p_carry | 0.84 | none |
| p_rest | 0.42 | on 0.42 |

| corner | delay_ps | energy_fj | delay ratio | energy ratio | EDP ratio |
|---|---|---|---|---|---|
| tt | 370.0 | 8.50 | 0.370 | 0.425 | 0.157 |
| ss | 600.0 | 6.80 | 0.300 | 0.425 | 0.128 |
}

    test sizing-report-2 {every point has a row} -body {
        set table [case report.dict]
        set text [trecs::sizing::report [dict get $table rows] [dict get $table points] p002]
        lsearch -all -inline -regexp [split $text \n] {^\| (\*\*)?p0}
    } -result {{| p001 | 0.42 | 0.42 | 0.42 | 0.42 | 460.0 | 880.0 | 7.00 | 5.60 | 0.460 | 0.440 | 0.350 | 0.350 | 0.161 | 0.154 | 0.020 | n_carry on 0.42, n_rest on 0.42, p_carry on 0.42, p_rest on 0.42 |} {| **p002** | 0.48 | 0.42 | 0.84 | 0.42 | 370.0 | 600.0 | 8.50 | 6.80 | 0.370 | 0.300 | 0.425 | 0.425 | 0.157 | 0.128 | 0.090 | n_rest on 0.42, p_rest on 0.42 |} {| p003 | 0.65 | 0.65 | 1.0 | 1.0 | 360.0 | 560.0 | 11.00 | 8.70 | 0.360 | 0.280 | 0.550 | 0.544 | 0.198 | 0.152 | 0.130 | p_carry on 1.0, p_rest on 1.0 |}}

    # chain netlist
    test sizing-chain-1 {side inputs follow the pattern, stage by stage} -body {
        set text [trecs::sizing::chain 7 cell {{1 0} {0 1} {1 0} {0 1}} 1.8]
        lsearch -all -inline -regexp [split $text \n] {^X}
    } -result {{Xd7 in 0 0 s7 s7 c0_7 trecs_inv_1} {X1_7 s7 0 c0_7 0 0 s7 s7 c1_7 cell} {X2_7 0 s7 c1_7 0 0 s7 s7 c2_7 cell} {X3_7 s7 0 c2_7 0 0 s7 s7 c3_7 cell} {X4_7 0 s7 c3_7 0 0 s7 s7 c4_7 cell}}

    test sizing-chain-2 {a pattern of the wrong length is an error} -body {
        trecs::sizing::chain 7 cell {{1 0} {0 1} {1 0}} 1.8
    } -returnCodes error -result {chain 7 has side inputs for 3 stages, not 4}

    # report file
    # Each failing sweep runs on a copy of the committed report in a folder of its own.
    proc report_copy {name} {
        variable root
        set folder [file join $root build tests sizing_report $name]
        file delete -force $folder
        file mkdir [file join $folder reports]
        set copy [file join $folder reports sizing.md]
        file copy [file join $root reports sizing.md] $copy
        return $copy
    }

    proc failed_sweep {folder output} {
        set saved $::trecs::root
        set ::trecs::root $folder
        try {
            set code [catch {trecs::sizing::sweep $output} message]
        } finally {
            set ::trecs::root $saved
        }
        return [list $code $message]
    }

    proc unchanged {copy} {
        variable root
        expr {[trecs::read_file $copy] eq [trecs::read_file [file join $root reports sizing.md]]}
    }

    test sizing-file-1 {a sweep without the extracted reference keeps the old report} -body {
        set copy [report_copy no_reference]
        set folder [file dirname [file dirname $copy]]
        lassign [failed_sweep $folder $copy] code message
        list $code [string equal $message "no extracted netlist at $folder/build/extracted/sky130_fd_sc_hd__maj3_1.spice, so run signoff extract signoff/trecs.toml sky130_fd_sc_hd__maj3_1"] [unchanged $copy]
    } -result {1 1 1}

    test sizing-file-2 {a sweep under a wrong PDK_ROOT keeps the old report} -setup {
        variable root
        set copy [report_copy nokit]
        set folder [file dirname [file dirname $copy]]
        file mkdir $folder/build/extracted
        trecs::write_file $folder/build/extracted/sky130_fd_sc_hd__maj3_1.spice "* placeholder, never simulated\n"
        foreach cell {trecs_maj3i_1 trecs_inv_1} {
            file mkdir $folder/cells/$cell
            file copy [file join $root cells $cell $cell.spice] $folder/cells/$cell
        }
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $folder nokit]
    } -body {
        lassign [failed_sweep $folder $copy] code message
        list $code $message [unchanged $copy] [file exists $folder/build/sizing]
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -match glob -result {1 {no model library at */nokit/sky130A/libs.tech/combined/sky130.lib.spice} 1 0}

    test sizing-file-3 {char/sizing.tcl under a wrong PDK_ROOT exits 1 and keeps the old report} -body {
        variable root
        set copy [report_copy script]
        set nokit [file join [file dirname [file dirname $copy]] nokit]
        set code [catch {exec env PDK_ROOT=$nokit tclsh [file join $root char sizing.tcl] $copy 2>@1} message]
        list $code [string match "sizing: *" $message] [unchanged $copy]
    } -result {1 1 1}

    file delete -force [file join $root build tests sizing_report]
    cleanupTests
}
namespace delete ::trecs::test::sizing
