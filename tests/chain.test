package require tcltest 2.5

namespace eval ::trecs::test::chain {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases chain]
    lappend ::auto_path [file join $root tcl]
    package require trecs

    proc case {name} {
        variable cases
        return [trecs::read_file [file join $cases $name]]
    }

    proc figures {name} {
        dict map {key value} [trecs::chain::figures [case $name]] {format %.6g $value}
    }

    # cells and deck
    test chain-cells-1 {the mirror chain instantiates its driver and carry cell} -body {
        trecs::chain::cells [trecs::chain::bench_path chain_mirror]
    } -result {trecs_inv_1 trecs_maj3i_1}

    test chain-cells-2 {the reference chain instantiates the driver and the PDK's maj3_1} -body {
        trecs::chain::cells [trecs::chain::bench_path chain_maj3]
    } -result {trecs_inv_1 sky130_fd_sc_hd__maj3_1}

    test chain-cells-3 {a bench that instantiates no cell fails} -body {
        variable cases
        trecs::chain::cells [file join $cases no_cell.sp]
    } -returnCodes error -match glob -result {the bench */tests/cases/chain/no_cell.sp instantiates no cell}

    test chain-deck-1 {an unknown bench fails} -body {
        trecs::chain::deck chain_nokit tt
    } -returnCodes error -match glob -result {no chain bench chain_nokit at */benches/chain_nokit.sp}

    test chain-deck-2 {an unknown corner fails} -body {
        trecs::chain::deck chain_mirror ff
    } -returnCodes error -result {unknown corner 'ff', not one of tt, ss}

    test chain-deck-3 {the corner's supply follows the bench's default and the deck ends once} -body {
        set lines [split [string trim [trecs::chain::deck chain_mirror ss]] \n]
        set parameters [lsearch -all -inline -regexp $lines {^\.param vdd=}]
        list $parameters [lindex $lines end] [llength [lsearch -all -regexp $lines {^\.end\s*$}]] \
            [llength [lsearch -all -regexp $lines {^\.subckt }]] [lsearch -inline -regexp $lines {^\.temp }]
    } -result {{{.param vdd=1.8} {.param vdd=1.60}} .end 1 2 {.temp 100}}

    test chain-deck-4 {lines given go after the corner's supply and before the end} -body {
        lrange [split [string trim [trecs::chain::deck chain_mirror tt {.control op .endc}]] \n] end-4 end
    } -result {{.param vdd=1.80} .control op .endc .end}

    # figures
    test chain-figures-1 {the figures of a whole log} -body {
        figures good.txt
    } -result {fall 6.907e-10 rise 6.85207e-10 delay_ps 690.7 energy_fj 10.2449 energy_check_pct 0.00433109}

    test chain-figures-2 {a failed delay measure fails} -body {
        figures failed.txt
    } -returnCodes error -match glob -result {Error: measure  fall  targ(TARG) : out of interval*}

    test chain-figures-3 {a garbled figure fails} -body {
        figures garbled.txt
    } -returnCodes error -result {measure energy_fj is not a number: '1.02449e+0x'}

    test chain-figures-4 {a log cut before the measures fails} -body {
        figures cut.txt
    } -returnCodes error -match glob -result {the log ends with 'No. of Data Rows : 311' and not with ngspice's closing lines*}

    test chain-figures-5 {a log without sign-off's compatibility mode fails} -body {
        figures no_compatibility.txt
    } -returnCodes error -match glob -result {*the log lacks "Compatibility modes selected: hs a"*}

    cleanupTests
}
namespace delete ::trecs::test::chain
