namespace eval trecs::chain {
    variable figures {fall rise delay_ps energy_fj energy_check_pct}

    variable corners {
        tt {process tt vdd 1.80 temp 25}
        ss {process ss vdd 1.60 temp 100}
    }

    # The carry in rises at edge and falls half later, and the energy
    # window opens at window, all in ns, over four stages.
    variable edge 0.2
    variable half 4.0
    variable window 0.1
    variable stages 4
}

proc trecs::chain::bench_path {bench} {
    set path [file join $::trecs::root benches $bench.sp]
    if {![file readable $path]} {
        error "no chain bench $bench at $path"
    }
    return $path
}

proc trecs::chain::statements {text} {
    return [trecs::netlist::statements [join [lrange [split $text \n] 1 end] \n]]
}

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
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner', not one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

# The corner's supply comes after the bench's own default, since ngspice keeps
# the last .param of a name.
proc trecs::chain::deck {bench corner {extra {}} {subckts {}}} {
    set settings [corner $corner]
    set path [bench_path $bench]
    set text [trecs::read_file $path]
    set cells [cells $path]
    foreach cell [dict keys $subckts] {
        if {$cell ni $cells} {
            error "the bench $bench has no cell $cell"
        }
    }
    set lines [list "* $bench at $corner"]
    lappend lines [trecs::spice::models [dict get $settings process]]
    lappend lines ".temp [dict get $settings temp]"
    foreach cell $cells {
        if {[dict exists $subckts $cell]} {
            lappend lines [string trimright [dict get $subckts $cell]]
        } else {
            lappend lines [trecs::netlist::subckt $cell]
        }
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

proc trecs::chain::run {bench corner folder {subckts {}}} {
    set deck [trecs::spice::write_deck $folder $bench.spice [deck $bench $corner {} $subckts]]
    return [figures [trecs::spice::run $deck]]
}
