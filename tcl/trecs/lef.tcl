namespace eval trecs::lef {
    variable header_keywords {VERSION NOWIREEXTENSIONATPIN NAMESCASESENSITIVE BUSBITCHARS DIVIDERCHAR}
    variable required_header {VERSION BUSBITCHARS DIVIDERCHAR}
    variable supplies {VPWR VGND VPB VNB}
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
                    set pins {}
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
                    set pin [lindex $words 1]
                    if {$pin in $pins} {
                        error "$where: MACRO $name (line $start) has a second PIN $pin"
                    }
                    lappend pins $pin
                    lappend blocks $pin
                } elseif {$words in {PORT OBS}} {
                    lappend blocks $words
                } elseif {$first eq "END"} {
                    set closed [lindex $words 1]
                    if {[llength $blocks] == 0} {
                        if {$closed ne $name} {
                            error "$where: END $closed inside MACRO $name (line $start)"
                        }
                        lappend macros [dict create name $name text [join $body \n] \
                            path $path line $start statements $statements pins $pins]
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

# checks against the cell table

proc trecs::lef::check_macro {macro} {
    variable supplies
    set name [dict get $macro name]
    set where "MACRO $name ([dict get $macro path]:[dict get $macro line])"
    set problems {}

    set expected [concat [trecs::cell_get $name inputs] [trecs::cell_get $name outputs] $supplies]
    set pins [dict get $macro pins]
    set missing {}
    foreach pin $expected {
        if {$pin ni $pins} {
            lappend missing $pin
        }
    }
    set extra {}
    foreach pin $pins {
        if {$pin ni $expected} {
            lappend extra $pin
        }
    }
    if {[llength $missing] > 0} {
        lappend problems "$where has no [pin_list $missing], which the cell table gives it"
    }
    if {[llength $extra] > 0} {
        lappend problems "$where has [pin_list $extra], which the cell table does not give it"
    }

    set statements [dict get $macro statements]
    if {![dict exists $statements SIZE]} {
        lappend problems "$where has no SIZE"
        return $problems
    }
    set size [dict get $statements SIZE]
    lassign $size width by height
    if {[llength $size] != 3 || $by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]} {
        lappend problems "$where has a garbled SIZE: [join $size]"
        return $problems
    }
    set sites [trecs::cell_get $name sites]
    set table_width [expr {$sites * $trecs::paint::site_um}]
    if {![same_length $width $table_width]} {
        lappend problems "$where is $width um wide, not the [format %.3f $table_width] um of the $sites sites that the cell table gives it"
    }
    if {![same_length $height $trecs::paint::height_um]} {
        lappend problems "$where is $height um high, not the row's [format %.3f $trecs::paint::height_um] um"
    }
    return $problems
}

proc trecs::lef::pin_list {pins} {
    return "[expr {[llength $pins] == 1 ? "pin" : "pins"}] [join $pins {, }]"
}

# Magic writes lengths to 0.001 um.
proc trecs::lef::same_length {a b} {
    return [expr {abs($a - $b) < 0.0005}]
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
    set problems {}
    foreach name $table {
        lappend problems {*}[check_macro [dict get $found $name]]
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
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
