package require tcltest 2.5

namespace eval ::trecs::test::delay_estimate {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases delay_estimate]
    variable runs [file join $root build tests delay_estimate]
    lappend ::auto_path [file join $root tcl]
    package require trecs

    variable corner tt
    variable benches [dict create]
    variable estimates [dict create]
    file delete -force $runs

    proc case {name} {
        variable cases
        return [trecs::read_file [file join $cases $name]]
    }

    proc chain {bench} {
        return [trecs::timing::chain [trecs::chain::bench_path $bench]]
    }

    # each bench and each OpenSTA run once, in a folder of its own
    proc bench {name} {
        variable benches
        variable runs
        variable corner
        if {![dict exists $benches $name]} {
            dict set benches $name [trecs::chain::run $name $corner [file join $runs bench $name]]
        }
        return [dict get $benches $name]
    }

    proc estimate {name} {
        variable estimates
        variable runs
        variable corner
        if {![dict exists $estimates $name]} {
            dict set estimates $name [trecs::timing::run $name $corner [file join $runs sta $name]]
        }
        return [dict get $estimates $name]
    }

    proc swapped {figures} {
        return [dict replace $figures fall [dict get $figures rise] rise [dict get $figures fall]]
    }

    # fall and rise in ps, delay_ps the worse
    proc figures {fall rise} {
        return [dict create fall [expr {$fall * 1e-12}] rise [expr {$rise * 1e-12}] delay_ps [expr {max($fall, $rise)}]]
    }

    proc sta {fall rise} {
        return [dict create fall [expr {$fall * 1e-12}] rise [expr {$rise * 1e-12}]]
    }

    proc misses {misses} {
        return [dict map {name miss} $misses {format %+.3f [expr {round($miss * 1000) / 1000.0}]}]
    }

    proc picoseconds {delays} {
        return [dict map {edge delay} $delays {format %.3f [expr {$delay * 1e12}]}]
    }

    proc read_case {log bench {map {}}} {
        return [trecs::timing::read_log [string map $map [case $log]] [chain $bench]]
    }

    # chain from the bench
    test delay_estimate-chain-1 {the mirror chain has the bench's driver, cells and side inputs} -body {
        string equal [trecs::timing::verilog [chain chain_mirror]] [case chain_mirror.v]
    } -result 1

    test delay_estimate-chain-2 {the maj3_1 chain has the bench's driver, cells and side inputs} -body {
        string equal [trecs::timing::verilog [chain chain_maj3]] [case chain_maj3.v]
    } -result 1

    test delay_estimate-chain-3 {each carry node after the first carries the bench's 2 fF} -body {
        dict get [chain chain_mirror] loads
    } -result {c0 0.0 c1 0.002 c2 0.002 c3 0.002 c4 0.002}

    test delay_estimate-chain-4 {a carry node that feeds two cells is refused} -body {
        trecs::timing::chain [file join $cases branch.sp]
    } -returnCodes error -result "[file join $cases branch.sp]: node c0 feeds 2 cells (X1, X2), not one"

    test delay_estimate-chain-5 {a cell off the carry path is refused} -body {
        trecs::timing::chain [file join $cases stray.sp]
    } -returnCodes error -result "[file join $cases stray.sp]: the carry path from in does not pass Xside"

    test delay_estimate-chain-6 {a supply pin on the wrong rail is refused} -body {
        trecs::timing::chain [file join $cases rail.sp]
    } -returnCodes error -result "[file join $cases rail.sp]: X1 has supply pin VPWR on node 0"

    test delay_estimate-chain-7 {the kit's Liberty is read only for a chain of kit cells} -body {
        list [llength [trecs::timing::liberties $corner [trecs::timing::cells [chain chain_mirror]]]] \
            [lmap path [trecs::timing::liberties $corner [trecs::timing::cells [chain chain_maj3]]] {file tail $path}]
    } -result {1 {trecs__tt_025C_1v80.lib sky130_fd_sc_hd__tt_025C_1v80.lib}}

    # comparison on given numbers
    test delay_estimate-compare-1 {delay_ps just within 15% above and below OpenSTA's worse edge passes} -body {
        list [misses [trecs::timing::compare [figures 1149 800] [sta 1000 800]]] \
            [misses [trecs::timing::compare [figures 851 800] [sta 1000 800]]]
    } -result {{delay_ps +0.149 fall +0.149 rise +0.000} {delay_ps -0.149 fall -0.149 rise +0.000}}

    test delay_estimate-compare-2 {delay_ps just past 15% above OpenSTA's worse edge fails} -body {
        trecs::timing::compare [figures 1151 800] [sta 1000 800]
    } -returnCodes error -result {delay_ps 1151.0 ps misses OpenSTA's fall 1000.0 ps by +15.1%, more than 15%
fall 1151.0 ps misses OpenSTA's fall 1000.0 ps by +15.1%, more than 15%}

    test delay_estimate-compare-3 {delay_ps just past 15% below OpenSTA's worse edge fails} -body {
        trecs::timing::compare [figures 849 800] [sta 1000 800]
    } -returnCodes error -result {delay_ps 849.0 ps misses OpenSTA's fall 1000.0 ps by -15.1%, more than 15%
fall 849.0 ps misses OpenSTA's fall 1000.0 ps by -15.1%, more than 15%}

    test delay_estimate-compare-4 {the better edge alone just past 15% fails} -body {
        list [catch {trecs::timing::compare [figures 1000 921] [sta 1000 800]} above] $above \
            [catch {trecs::timing::compare [figures 1000 679] [sta 1000 800]} below] $below
    } -result {1 {rise 921.0 ps misses OpenSTA's rise 800.0 ps by +15.1%, more than 15%} 1 {rise 679.0 ps misses OpenSTA's rise 800.0 ps by -15.1%, more than 15%}}

    test delay_estimate-compare-5 {the better edge just within 15% passes} -body {
        list [misses [trecs::timing::compare [figures 1000 919] [sta 1000 800]]] \
            [misses [trecs::timing::compare [figures 1000 681] [sta 1000 800]]]
    } -result {{delay_ps +0.000 fall +0.000 rise +0.149} {delay_ps +0.000 fall +0.000 rise -0.149}}

    test delay_estimate-compare-6 {delay_ps twice the figure fails} -body {
        trecs::timing::compare [figures 2000 1600] [sta 1000 800]
    } -returnCodes error -result {delay_ps 2000.0 ps misses OpenSTA's fall 1000.0 ps by +100.0%, more than 15%
fall 2000.0 ps misses OpenSTA's fall 1000.0 ps by +100.0%, more than 15%
rise 1600.0 ps misses OpenSTA's rise 800.0 ps by +100.0%, more than 15%}

    test delay_estimate-compare-7 {OpenSTA's worse edge is taken when it is the fall} -body {
        list [misses [trecs::timing::compare [figures 1000 800] [sta 1000 800]]] \
            [catch {trecs::timing::compare [dict replace [figures 1000 800] delay_ps 800] [sta 1000 800]} message] $message
    } -result {{delay_ps +0.000 fall +0.000 rise +0.000} 1 {delay_ps 800.0 ps misses OpenSTA's fall 1000.0 ps by -20.0%, more than 15%}}

    test delay_estimate-compare-8 {OpenSTA's worse edge is taken when it is the rise} -body {
        list [misses [trecs::timing::compare [figures 800 1000] [sta 800 1000]]] \
            [catch {trecs::timing::compare [dict replace [figures 800 1000] delay_ps 800] [sta 800 1000]} message] $message
    } -result {{delay_ps +0.000 fall +0.000 rise +0.000} 1 {delay_ps 800.0 ps misses OpenSTA's rise 1000.0 ps by -20.0%, more than 15%}}

    test delay_estimate-compare-9 {the two edges swapped fail though delay_ps agrees} -body {
        trecs::timing::compare [figures 500 1000] [sta 1000 500]
    } -returnCodes error -result {fall 500.0 ps misses OpenSTA's fall 1000.0 ps by -50.0%, more than 15%
rise 1000.0 ps misses OpenSTA's rise 500.0 ps by +100.0%, more than 15%}

    test delay_estimate-compare-10 {a missing figure or estimate is not read as zero} -body {
        list [catch {trecs::timing::compare [dict remove [figures 1000 800] delay_ps] [sta 1000 800]} first] $first \
            [catch {trecs::timing::compare [figures 1000 800] [dict remove [sta 1000 800] rise]} second] $second
    } -result {1 {delay_ps is missing} 1 {sta_rise is missing}}

    test delay_estimate-compare-11 {an empty, zero, negative, infinite or not-a-number figure fails} -body {
        lmap value {{} 0 -1000 inf Inf nan NaN 1000ps} {
            catch {trecs::timing::compare [dict replace [figures 1000 800] delay_ps $value] [sta 1000 800]} message
            set message
        }
    } -result {{delay_ps '' is not a positive number} {delay_ps '0' is not a positive number} {delay_ps '-1000' is not a positive number} {delay_ps 'inf' is not a positive number} {delay_ps 'Inf' is not a positive number} {delay_ps 'nan' is not a positive number} {delay_ps 'NaN' is not a positive number} {delay_ps '1000ps' is not a positive number}}

    # OpenSTA's report
    test delay_estimate-report-1 {the maj3_1 report gives each edge from c0 to c4} -body {
        picoseconds [read_case chain_maj3.txt chain_maj3]
    } -result {fall 1444.988 rise 680.381}

    test delay_estimate-report-2 {the mirror report gives each edge from c0 to c4} -body {
        picoseconds [read_case chain_mirror.txt chain_mirror]
    } -result {fall 751.581 rise 667.317}

    test delay_estimate-report-3 {a maj3_1 stage with the wrong sense fails} -body {
        read_case chain_maj3.txt chain_maj3 {{v X2/X} {^ X2/X}}
    } -returnCodes error -result {OpenSTA line 88: the fall path takes a rise at X2/X (sky130_fd_sc_hd__maj3_1), and the chain a fall}

    test delay_estimate-report-4 {a mirror stage with the wrong sense fails} -body {
        read_case chain_mirror.txt chain_mirror {{^ X1/Y} {v X1/Y}}
    } -returnCodes error -result {OpenSTA line 87: the fall path takes a fall at X1/Y (trecs_maj3i_1), and the chain a rise}

    test delay_estimate-report-5 {a missing path fails} -body {
        regsub {trecs path rise\n.*\ntrecs end} [case chain_maj3.txt] "trecs path rise\nNo paths found.\ntrecs end" text
        trecs::timing::read_log $text [chain chain_maj3]
    } -returnCodes error -result {OpenSTA line 98: OpenSTA found no path for the rise of c4}

    test delay_estimate-report-6 {an infinite or not-a-number time fails} -body {
        list [catch {read_case chain_maj3.txt chain_maj3 {1.137456 inf}} infinite] $infinite \
            [catch {read_case chain_maj3.txt chain_maj3 {0.370453 nan}} other] $other
    } -result {1 {OpenSTA line 89: 'inf' is not a number} 1 {OpenSTA line 89: 'nan' is not a number}}

    test delay_estimate-report-7 {a warning from OpenSTA fails} -body {
        trecs::timing::read_log "Warning: chain.lib line 12, library has no default_operating_conditions.\n[case chain_maj3.txt]" [chain chain_maj3]
    } -returnCodes error -result {OpenSTA line 1: Warning: chain.lib line 12, library has no default_operating_conditions.}

    test delay_estimate-report-8 {a report cut short fails} -body {
        set text [case chain_maj3.txt]
        trecs::timing::read_log [string range $text 0 [string first 1.137456 $text]] [chain chain_maj3]
    } -returnCodes error -result {the OpenSTA log ends before the script does, so the run or its log was cut short}

    test delay_estimate-report-9 {an empty report fails} -body {
        trecs::timing::read_log {} [chain chain_maj3]
    } -returnCodes error -result {the OpenSTA log ends before the script does, so the run or its log was cut short}

    test delay_estimate-report-10 {a line that can't be read fails} -body {
        read_case chain_maj3.txt chain_maj3 [list "   0.345855    1.483311 v X4/X" "   0.345855    1.483311 X4/X"]
    } -returnCodes error -result {OpenSTA line 90 can't be read:    0.345855    1.483311 X4/X (sky130_fd_sc_hd__maj3_1)}

    test delay_estimate-report-11 {a path through another cell fails} -body {
        read_case chain_maj3.txt chain_maj3 {X3/X X3/Y}
    } -returnCodes error -result {OpenSTA line 89: the fall path reaches X3/Y (sky130_fd_sc_hd__maj3_1) where the chain has X3/X (sky130_fd_sc_hd__maj3_1)}

    test delay_estimate-report-12 {times that do not add up fail} -body {
        read_case chain_maj3.txt chain_maj3 {0.370491 0.370591}
    } -returnCodes error -result {OpenSTA line 88: 0.396511 + 0.370591 is not 0.767002}

    test delay_estimate-report-13 {a carry node without its load fails} -body {
        read_case chain_maj3.txt chain_maj3 {{Wire capacitance: 0.002000} {Wire capacitance: 0.000000}}
    } -returnCodes error -result {OpenSTA puts 0.000000 pF of wire on c1, and the bench 0.002 pF}

    test delay_estimate-report-14 {a wire load on the first carry node fails} -body {
        regsub {(Net c0\n Pin capacitance: \S+\n Wire capacitance: )0.000000} [case chain_maj3.txt] {\10.000170} text
        trecs::timing::read_log $text [chain chain_maj3]
    } -returnCodes error -result {OpenSTA puts 0.000170 pF of wire on c0, and the bench 0.0 pF}

    # OpenSTA runs
    test delay_estimate-sta-1 {a Liberty whose trecs_maj3i_1 passes its carry uninverted gives a path that is refused} -body {
        set text [trecs::read_file [file join $root lib trecs__tt_025C_1v80.lib]]
        set start [string first {cell ("trecs_maj3i_1")} $text]
        set cell [string map {{"!((A&B)|(A&C)|(B&C))"} {"(A&B)|(A&C)|(B&C)"} {"negative_unate"} {"positive_unate"}} [string range $text $start end]]
        set liberty [trecs::write_file [file join $runs sense trecs__tt_025C_1v80.lib] [string range $text 0 $start-1]$cell]
        trecs::timing::run chain_mirror $corner [file join $runs sense] [list $liberty]
    } -returnCodes error -match glob -result {OpenSTA line *: the fall path takes a fall at X1/Y (trecs_maj3i_1), and the chain a rise}

    test delay_estimate-sta-2 {a missing Liberty fails before OpenSTA runs} -body {
        trecs::timing::run chain_mirror $corner [file join $runs missing] [list [file join $runs missing none.lib]]
    } -returnCodes error -result "no Liberty at [file join $runs missing none.lib]"

    test delay_estimate-sta-3 {a garbled Liberty stops OpenSTA and fails} -body {
        trecs::timing::run chain_mirror $corner [file join $runs garbled] [list [file join $cases garbled.lib]]
    } -returnCodes error -match glob -result "sta stopped with status 1 (log *):\n*Error: * [file join $cases garbled.lib] line *, syntax error"

    test delay_estimate-sta-4 {the maj3_1 chain without the kit's Liberty fails} -body {
        trecs::timing::run chain_maj3 $corner [file join $runs without_kit] [list [file join $root lib trecs__tt_025C_1v80.lib]]
    } -returnCodes error -match glob -result {OpenSTA line 1: Warning *module sky130_fd_sc_hd__maj3_1 not found*}

    test delay_estimate-sta-5 {a kit that is not on this machine fails} -setup {
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $runs nokit]
    } -body {
        trecs::timing::run chain_maj3 $corner [file join $runs nokit_run]
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -returnCodes error -result "no Liberty at [file join $runs nokit sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]"

    # bench against OpenSTA
    test delay_estimate-mirror-1 {chain_mirror delay_ps at tt lies within 15% of OpenSTA's worse edge, and each edge within 15% of its own} -body {
        dict keys [trecs::timing::compare [bench chain_mirror] [estimate chain_mirror]]
    } -result {delay_ps fall rise}

    test delay_estimate-mirror-2 {chain_mirror delay_ps twice or half the bench's fails} -body {
        set figures [bench chain_mirror]
        lmap factor {2.0 0.5} {
            catch {trecs::timing::compare [dict replace $figures delay_ps [expr {[dict get $figures delay_ps] * $factor}]] [estimate chain_mirror]} message
            string match {delay_ps * ps misses OpenSTA's * by *%, more than 15%} $message
        }
    } -result {1 1}

    test delay_estimate-maj3-1 {chain_maj3 delay_ps at tt lies within 15% of OpenSTA's worse edge, and each edge within 15% of its own} -body {
        dict keys [trecs::timing::compare [bench chain_maj3] [estimate chain_maj3]]
    } -result {delay_ps fall rise}

    test delay_estimate-maj3-2 {chain_maj3 with the bench's fall and rise swapped fails} -body {
        trecs::timing::compare [swapped [bench chain_maj3]] [estimate chain_maj3]
    } -returnCodes error -match glob -result {fall * ps misses OpenSTA's fall * ps by -*%, more than 15%
rise * ps misses OpenSTA's rise * ps by +*%, more than 15%}

    test delay_estimate-maj3-3 {chain_maj3 with OpenSTA's fall and rise swapped fails} -body {
        trecs::timing::compare [bench chain_maj3] [swapped [estimate chain_maj3]]
    } -returnCodes error -match glob -result {fall * ps misses OpenSTA's fall * ps by +*%, more than 15%
rise * ps misses OpenSTA's rise * ps by -*%, more than 15%}

    test delay_estimate-maj3-4 {chain_maj3 delay_ps twice the bench's fails} -body {
        set figures [bench chain_maj3]
        trecs::timing::compare [dict replace $figures delay_ps [expr {[dict get $figures delay_ps] * 2}]] [estimate chain_maj3]
    } -returnCodes error -match glob -result {delay_ps * ps misses OpenSTA's fall * ps by +*%, more than 15%}

    cleanupTests
}
namespace delete ::trecs::test::delay_estimate
