namespace eval trecs::lef {
    variable header_keywords {VERSION NOWIREEXTENSIONATPIN NAMESCASESENSITIVE BUSBITCHARS DIVIDERCHAR}
    variable required_header {VERSION BUSBITCHARS DIVIDERCHAR}
}

# reader

# Any statement at the top level other than the header, a MACRO or
# END LIBRARY is refused rather than dropped.
proc trecs::lef::read {path} {
    variable header_keywords
    variable required_header
    if {![file isfile $path]} {
        error "LEF $path does not exist"
    }
    set lines [split [trecs::read_file $path] \n]

    set header {}
    set header_lines {}
    set macros {}
    set state top
    set number 0
    foreach line $lines {
        incr number
        set words [words $line]
        set where "$path:$number"
        if {[llength $words] == 0} {
            if {$state eq "macro"} {
                lappend body $line
            }
            continue
        }
        set first [lindex $words 0]
        switch -- $state {
            top {
                if {$first in $header_keywords} {
                    if {[lindex $words end] ne ";"} {
                        error "$where: header statement has no ';': $line"
                    }
                    lappend header [join $words]
                    lappend header_lines [string trimright $line]
                } elseif {$words eq "UNITS"} {
                    set state units
                    lappend header UNITS
                    lappend header_lines [string trimright $line]
                } elseif {$first eq "MACRO" && [llength $words] == 2} {
                    set name [lindex $words 1]
                    set body [list $line]
                    set blocks {}
                    set statements [dict create]
                    set start $number
                    set state macro
                } elseif {$words eq "END LIBRARY"} {
                    set state end
                } else {
                    error "$where: unexpected statement outside a MACRO: $line"
                }
            }
            units {
                lappend header [join $words]
                lappend header_lines [string trimright $line]
                if {$words eq "END UNITS"} {
                    set state top
                }
            }
            macro {
                lappend body $line
                if {$first eq "MACRO"} {
                    error "$where: MACRO $name (line $start) has no END before the next MACRO"
                } elseif {$words eq "END LIBRARY"} {
                    error "$where: MACRO $name (line $start) has no END before END LIBRARY"
                } elseif {$first eq "PIN"} {
                    if {[llength $words] != 2} {
                        error "$where: PIN statement is not 'PIN name': $line"
                    }
                    lappend blocks [lindex $words 1]
                } elseif {$words in {PORT OBS}} {
                    lappend blocks $words
                } elseif {$first eq "END"} {
                    set closed [lindex $words 1]
                    if {[llength $blocks] == 0} {
                        if {$closed ne $name} {
                            error "$where: END $closed inside MACRO $name (line $start)"
                        }
                        lappend macros [dict create name $name text [join $body \n] \
                            path $path line $start statements $statements]
                        set state top
                    } else {
                        set open [lindex $blocks end]
                        if {($open in {PORT OBS} && [llength $words] != 1)
                                || ($open ni {PORT OBS} && $closed ne $open)} {
                            error "$where: '$line' does not close $open in MACRO $name"
                        }
                        set blocks [lrange $blocks 0 end-1]
                    }
                } elseif {[llength $blocks] == 0} {
                    if {[lindex $words end] ne ";"} {
                        error "$where: statement in MACRO $name has no ';': $line"
                    }
                    if {$first in {CLASS SITE SIZE} && [dict exists $statements $first]} {
                        error "$where: MACRO $name has a second $first statement"
                    }
                    dict set statements $first [lrange $words 1 end-1]
                }
            }
            end {
                error "$where: statement after END LIBRARY: $line"
            }
        }
    }

    switch -- $state {
        macro {error "$path: MACRO $name (line $start) has no END"}
        units {error "$path: UNITS has no END UNITS"}
    }
    if {[llength $macros] == 0} {
        error "$path: no MACRO"
    }
    if {$state ne "end"} {
        error "$path: no END LIBRARY"
    }
    foreach keyword $required_header {
        if {[lsearch -glob $header "$keyword *"] < 0} {
            error "$path: header has no $keyword"
        }
    }
    return [dict create path $path header $header header_lines $header_lines macros $macros]
}

proc trecs::lef::words {line} {
    set hash [string first # $line]
    if {$hash >= 0} {
        set line [string range $line 0 $hash-1]
    }
    return [regexp -all -inline {\S+} $line]
}

# merge

proc trecs::lef::merge {out inputs} {
    if {[llength $inputs] == 0} {
        error "no cell LEF given"
    }
    set table [trecs::cell_names]
    set files {}
    foreach path $inputs {
        lappend files [read $path]
    }

    set header [dict get [lindex $files 0] header]
    set found [dict create]
    foreach file $files {
        set path [dict get $file path]
        if {[dict get $file header] ne $header} {
            error "$path: header differs from that of [dict get [lindex $files 0] path]:\
                [join [dict get $file header] {; }] against [join $header {; }]"
        }
        foreach macro [dict get $file macros] {
            set name [dict get $macro name]
            set where "$path:[dict get $macro line]"
            if {[dict exists $found $name]} {
                set first [dict get $found $name]
                error "MACRO $name is given twice: $where and [dict get $first path]:[dict get $first line]"
            }
            if {$name ni $table} {
                error "MACRO $name ($where) is not a cell of the cell table"
            }
            dict set found $name $macro
        }
    }
    foreach name $table {
        if {![dict exists $found $name]} {
            error "cell $name has no MACRO in the LEF given"
        }
    }

    set folders {}
    foreach path $inputs {
        set folder [file dirname $path]
        if {$folder ni $folders} {
            lappend folders $folder
        }
    }
    set lines [list "# Generated by tcl/write_lef.tcl from Magic's cell LEF in [join $folders {, }]. Do not edit."]

    # OpenROAD warns that NOWIREEXTENSIONATPIN is obsolete since LEF 5.6 and
    # ignores it, so the library header leaves out what Magic writes of it.
    foreach line [dict get [lindex $files 0] header_lines] {
        if {![regexp {^\s*NOWIREEXTENSIONATPIN\M} $line]} {
            lappend lines $line
        }
    }
    foreach name $table {
        lappend lines [dict get $found $name text]
    }
    lappend lines "END LIBRARY"

    return [trecs::write_file $out "[join $lines \n]\n"]
}
