package require tcltest 2.5

namespace eval ::trecs::test::sizing {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases sizing]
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
    } -result 47

    # points measured and dropped
    # Each folder holds the result that a worker would have written.
    proc results {name outcomes} {
        variable root
        set base [file join $root build tests sizing gather $name]
        file delete -force $base
        set points {}
        set folders {}
        set statuses {}
        set index 0
        foreach {result status} $outcomes {
            set point [point 0.42 0.42 0.42 0.42]
            dict set point name [format p%03d [incr index]]
            set folder [file join $base [dict get $point name]]
            file mkdir $folder
            if {$result ne {}} {
                trecs::write_file [file join $folder result.dict] "$result\n"
            }
            lappend points $point
            lappend folders $folder
            lappend statuses [list $status "sizing: point [dict get $point name]: stopped\n"]
        }
        return [trecs::sizing::gather $points $folders $statuses]
    }

    proc figures {delay energy} {
        set corner [dict create delay_ps $delay energy_fj $energy energy_check_pct 0.1]
        return [dict create tt $corner ss [dict replace $corner delay_ps [expr {2 * $delay}]]]
    }

    test sizing-gather-1 {points dropped at DRC and extraction are listed and never chosen} -body {
        lassign [results dropped [list \
            [dict create status dropped step drc reason {li.3}] 0 \
            [dict create status measured schematic [figures 380 6.0] extracted [figures 440 7.0]] 0 \
            [dict create status dropped step extraction reason {netlists do not match}] 0]] measured dropped
        set chosen [trecs::sizing::select [trecs::sizing::extracted_rows $measured] [figures 1000 20.0]]
        list [dict keys $measured] [dict map {name drop} $dropped {dict get $drop step}] $chosen
    } -result {p002 {p001 drc p003 extraction} p002}

    test sizing-gather-2 {a worker that wrote no result stops the sweep} -body {
        results silent [list {} 1]
    } -returnCodes error -result {point p001 (n_carry 0.42 n_rest 0.42 p_carry 0.42 p_rest 0.42) failed: sizing: point p001: stopped}

    test sizing-gather-3 {a worker that failed after writing a result stops the sweep} -body {
        results late [list [dict create status measured schematic [figures 380 6.0] extracted [figures 440 7.0]] 1]
    } -returnCodes error -result {point p001 (n_carry 0.42 n_rest 0.42 p_carry 0.42 p_rest 0.42) failed: sizing: point p001: stopped}

    test sizing-gather-4 {a result of unknown status stops the sweep} -body {
        results unknown [list [dict create status skipped] 0]
    } -returnCodes error -result {point p001 has a result of unknown status}

    # worker processes
    test sizing-workers-1 {statuses and output come back in order at one process at a time} -body {
        trecs::sizing::workers [list {sh -c {echo first; exit 3}} {sh -c {echo second}}] 1
    } -result {{3 {first
}} {0 {second
}}}

    test sizing-workers-2 {a process limit of 0 fails} -body {
        trecs::sizing::workers [list {sh -c {echo first}}] 0
    } -returnCodes error -result {the process limit must be a positive whole number, not '0'}

    # point builds
    # Each planted fault is a patch applied to a scratch copy of the cells,
    # the drivers and the specification's limits.
    proc point_copy {name {patch {}}} {
        variable root
        variable cases
        set copy [file join $root build tests sizing copies $name]
        file delete -force $copy
        file mkdir [file join $copy signoff]
        foreach part {cells tcl} {
            file copy [file join $root $part] $copy
        }
        file copy [file join $root signoff trecs.limits.toml] [file join $copy signoff]
        if {$patch ne {}} {
            exec patch -s -d $copy -p1 -i [file join $cases $patch]
        }
        return $copy
    }

    proc build_in {copy point} {
        set saved $::trecs::root
        set ::trecs::root $copy
        try {
            trecs::load_library
            set folder [file join $copy build sizing [dict get $point name]]
            trecs::sizing::prepare $folder $point
            return [trecs::sizing::build $folder $point]
        } finally {
            set ::trecs::root $saved
            trecs::load_library
        }
    }

    test sizing-build-1 {a point too wide for the row is dropped at its layout} -body {
        set point [dict replace [point 0.65 0.42 1.05 0.42] name p900]
        lassign [build_in [point_copy row] $point] step reason
        list $step [string match "*no room for the gate contact row*" $reason]
    } -result {layout 1}

    test sizing-build-2 {a point with a DRC error is dropped at its DRC, naming the rule} -body {
        set point [dict replace [point 0.42 0.42 0.42 0.42] name p901]
        lassign [build_in [point_copy drc li_spacing.patch] $point] step reason
        list $step [string match "*li.3*" $reason]
    } -result {drc 1}

    test sizing-build-3 {a point whose extraction fails is dropped at its extraction} -body {
        set point [dict replace [point 0.42 0.42 0.42 0.42] name p902]
        set copy [point_copy extraction wrong_gate.patch]
        lassign [build_in $copy $point] step reason
        list $step [expr {$reason ne {}}] [file exists [file join $copy build sizing p902 build extracted trecs_maj3i_1_p902.spice]]
    } -result {extraction 1 0}

    test sizing-build-4 {a dropped point is written as dropped and never simulated} -body {
        set point [dict replace [point 0.42 0.42 0.42 0.42] name p903]
        set copy [point_copy measure li_spacing.patch]
        set folder [file join $copy build sizing p903]
        set saved $::trecs::root
        set ::trecs::root $copy
        try {
            trecs::load_library
            set result [trecs::sizing::measure $folder $point]
        } finally {
            set ::trecs::root $saved
            trecs::load_library
        }
        list [dict get $result status] [dict get $result step] \
            [string equal [string trim [trecs::read_file [file join $folder result.dict]]] $result] \
            [glob -nocomplain -tails -directory $folder schematic extracted]
    } -result {dropped drc 1 {}}

    test sizing-build-6 {a point outside the width limits is refused before it is built} -body {
        variable root
        set point [dict replace [point 0.65 0.42 1.05 0.42] name p905]
        set folder [file join $root build tests sizing outside]
        file delete -force $folder
        list [catch {trecs::sizing::measure $folder $point} message] $message [file exists $folder]
    } -result {1 {point p905: p_carry width 1.05 um lies outside 0.42 to 1.0 um} 0}

    test sizing-build-5 {the point's schematic takes its widths under its own name} -body {
        variable root
        set point [dict replace [point 0.48 0.42 0.84 0.52] name p904]
        set folder [file join $root build tests sizing prepared]
        trecs::sizing::prepare $folder $point
        set found {}
        foreach line [split [trecs::read_file [file join $folder trecs_maj3i_1_p904.spice]] \n] {
            if {[regexp {^\.(subckt|ends) (\S+)} $line -> kind name]} {
                lappend found $kind $name
            } elseif {[regexp {^(M\S+) .*\mw=(\S+)} $line -> device width]} {
                lappend found $device $width
            }
        }
        list $found [trecs::read_file [file join $folder signoff point.toml]]
    } -result {{subckt trecs_maj3i_1_p904 MNA 0.48 MNB 0.48 MNC 0.48 MNG 0.42 MNH 0.42 MPA 0.84 MPB 0.84 MPC 0.84 MPG 0.52 MPH 0.52 ends trecs_maj3i_1_p904} {include = "signoff/trecs.limits.toml"
name = "sizing_trecs_maj3i_1_p904"
[library]
cells = ["trecs_maj3i_1_p904"]
layout = "{cell}.gds"
schematic = "{cell}.spice"
lef = ["{cell}.lef"]
}}

    test sizing-build-7 {Magic failing for a reason other than the layout stops the sweep} -setup {
        variable root
        set nokit [file join $root build tests sizing nokit]
        file mkdir [file join $nokit sky130A libs.tech magic]
        trecs::write_file [file join $nokit sky130A libs.tech magic sky130A.magicrc] "# no technology\n"
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $nokit
    } -body {
        set point [dict replace [point 0.42 0.42 0.42 0.42] name p906]
        build_in [point_copy nokit] $point
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -returnCodes error -match glob -result {Magic did not build trecs_maj3i_1_p906: magic_cell: trecs_maj3i_1_p906: Magic loaded the technology minimum, not sky130A: check PDK_ROOT, see *magic.log}

    # report
    proc report_lines {} {
        set table [case report.dict]
        set measured [dict get $table measured]
        set reference [dict get $table reference]
        set chosen [trecs::sizing::select [trecs::sizing::extracted_rows $measured] $reference]
        set run [dict create summary {`make sizing` at commit 0000000 on 2026-01-01, 4 points over 2 worker processes in 9 s.}]
        return [split [trecs::sizing::report $reference $measured [dict get $table dropped] [dict get $table points] $chosen $run] \n]
    }

    proc section {lines title} {
        set start [lsearch -exact $lines "## $title"]
        set end [lsearch -start [expr {$start + 1}] -glob $lines "## *"]
        if {$end < 0} {
            set end [llength $lines]
        }
        return [join [lrange $lines $start+2 $end-2] \n]
    }

    test sizing-report-1 {the report says it is generated and names its run} -body {
        set lines [report_lines]
        list [lindex $lines 0] [lsearch -inline -glob $lines "This run: *"]
    } -result {{<!-- Generated by char/sizing.tcl (make sizing). Do not edit. -->} {This run: `make sizing` at commit 0000000 on 2026-01-01, 4 points over 2 worker processes in 9 s.}}

    test sizing-report-2 {each measured point shows its schematic and extracted figures side by side} -body {
        lsearch -all -inline -regexp [split [section [report_lines] Points] \n] {^\| (\*\*)?p0}
    } -result {{| p001 | 0.42 | 0.42 | 0.42 | 0.42 | 400.0 / 460.0 | 760.0 / 880.0 | 6.00 / 7.00 | 4.80 / 5.60 | 0.020 |} {| **p002** | 0.48 | 0.42 | 0.84 | 0.42 | 320.0 / 370.0 | 520.0 / 600.0 | 7.20 / 8.50 | 5.80 / 6.80 | 0.090 |} {| p003 | 0.65 | 0.65 | 1.0 | 1.0 | 300.0 / 360.0 | 480.0 / 560.0 | 9.00 / 11.00 | 7.10 / 8.70 | 0.130 |}}

    test sizing-report-3 {ratios are of the extracted figures} -body {
        lsearch -all -inline -regexp [split [section [report_lines] Ratios] \n] {^\| (\*\*)?p0}
    } -result {{| p001 | 0.460 | 0.440 | 0.350 | 0.350 | 0.161 | 0.154 | no | n_carry on 0.42, n_rest on 0.42, p_carry on 0.42, p_rest on 0.42 |} {| **p002** | 0.370 | 0.300 | 0.425 | 0.425 | 0.157 | 0.128 | yes | n_rest on 0.42, p_rest on 0.42 |} {| p003 | 0.360 | 0.280 | 0.550 | 0.544 | 0.198 | 0.152 | yes | p_carry on 1.0, p_rest on 1.0 |}}

    test sizing-report-4 {a dropped point is listed with its step and reason} -body {
        section [report_lines] {Dropped points}
    } -result {| point | n_carry | n_rest | p_carry | p_rest | step | reason |
|---|---|---|---|---|---|---|
| p004 | 0.58 | 0.42 | 0.64 | 0.42 | drc | trecs_maj3i_1_p004/li.3: Magic: 2 of 'Local interconnect spacing < 0.17um (li.3)' at (1.12, 1.88) |}

    test sizing-report-5 {the choice gives the counts and the chosen widths} -body {
        section [report_lines] Choice
    } -result {3 of the 4 points were measured and 1 dropped. 2 meet the delay limit at both corners, and point p002 is chosen.

| group | width um | edge |
|---|---|---|
| n_carry | 0.48 | none |
| n_rest | 0.42 | on 0.42 |
| p_carry | 0.84 | none |
| p_rest | 0.42 | on 0.42 |

| corner | delay_ps | energy_fj | delay ratio | energy ratio | EDP ratio |
|---|---|---|---|---|---|
| tt | 370.0 | 8.50 | 0.370 | 0.425 | 0.157 |
| ss | 600.0 | 6.80 | 0.300 | 0.425 | 0.128 |}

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
            set code [catch {trecs::sizing::sweep $output 2} message]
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
        foreach name {sky130_fd_sc_hd__maj3_1 trecs_inv_1} {
            trecs::write_file $folder/build/extracted/$name.spice "* placeholder, never simulated\n"
        }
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
    } -match glob -result {1 {no Magic startup file at */nokit/sky130A/libs.tech/magic/sky130A.magicrc} 1 0}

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
