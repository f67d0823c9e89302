namespace eval trecs::chain {
    variable figures {fall rise delay_ps energy_fj energy_check_pct}
}

proc trecs::chain::bench_path {bench} {
    set path [file join $::trecs::root benches $bench.sp]
    if {![file readable $path]} {
        error "no chain bench $bench at $path"
    }
    return $path
}

# A bench's statements after its title line.
proc trecs::chain::statements {text} {
    return [trecs::netlist::statements [join [lrange [split $text \n] 1 end] \n]]
}

# Cells that a bench deck instantiates, in order of first use.
proc trecs::chain::cells {path} {
    set cells {}
    foreach statement [statements [trecs::read_file $path]] {
        set words [regexp -all -inline {\S+} $statement]
        if {[string match -nocase x* [lindex $words 0]]} {
            set cell [lindex $words end]
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    if {[llength $cells] == 0} {
        error "the bench $path instantiates no cell"
    }
    return $cells
}

proc trecs::chain::corner {corner} {
    set corners $::trecs::sizing::corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', not one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

# The bench as sign-off runs it, on the extracted netlist of every cell,
# with any lines given added before its .end. The corner's supply comes
# after the bench's own default, since ngspice keeps the last .param of a
# name.
proc trecs::chain::deck {bench corner {extra {}}} {
    set settings [corner $corner]
    set path [bench_path $bench]
    set text [trecs::read_file $path]
    set lines [list "* $bench at $corner"]
    lappend lines [trecs::spice::models [dict get $settings process]]
    lappend lines ".temp [dict get $settings temp]"
    foreach cell [cells $path] {
        lappend lines [trecs::netlist::subckt $cell]
    }
    foreach line [lrange [split $text \n] 1 end] {
        if {![string equal -nocase [string trim $line] .end]} {
            lappend lines $line
        }
    }
    lappend lines ".param vdd=[dict get $settings vdd]" {*}$extra .end
    return "[join $lines \n]\n"
}

proc trecs::chain::figures {log} {
    variable figures
    return [trecs::spice::results $log $figures]
}

proc trecs::chain::run {bench corner folder} {
    set deck [trecs::spice::write_deck $folder $bench.spice [deck $bench $corner]]
    return [figures [trecs::spice::run $deck]]
}
