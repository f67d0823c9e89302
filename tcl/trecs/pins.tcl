namespace eval trecs::pins {
    # metal1 tracks of the sky130hd platform, and the mcon that lands on li1
    variable offset 0.17
    variable pitch 0.34
    variable cut 0.17
}

# {pin {layer {x1 y1 x2 y2} ...}} of each signal pin of a macro, from its LEF text
proc trecs::pins::shapes {macro text} {
    set pins [dict create]
    set pin {}
    set use {}
    set layer {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set pin [lindex $words 1]
                set use {}
                dict set pins $pin {}
            }
            USE {
                if {$pin ne {}} {
                    set use [lindex $words 1]
                }
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$pin eq {}} {
                    continue
                }
                set numbers [lrange $words 1 4]
                if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
                    error "MACRO $macro PIN $pin: garbled RECT: [string trim $line]"
                }
                foreach number $numbers {
                    if {![string is double -strict $number]} {
                        error "MACRO $macro PIN $pin: garbled RECT: [string trim $line]"
                    }
                }
                dict lappend pins $pin $layer $numbers
            }
            END {
                if {[lindex $words 1] eq $pin && $pin ne {}} {
                    if {$use ne "SIGNAL"} {
                        dict unset pins $pin
                    }
                    set pin {}
                }
            }
        }
    }
    return $pins
}

# The first track crossing at which an mcon lies wholly on one li1 shape of
# the pin, or at which a metal1 shape of the pin holds the crossing; else {}.
proc trecs::pins::access {shapes} {
    variable offset
    variable pitch
    variable cut
    set half [expr {$cut / 2.0}]
    foreach {layer rect} $shapes {
        if {$layer ni {li1 met1}} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set margin [expr {$layer eq "li1" ? $half : 0.07}]
        set first [expr {int(ceil(($x1 + $margin - $offset) / $pitch - 1e-6))}]
        set last [expr {int(floor(($x2 - $margin - $offset) / $pitch + 1e-6))}]
        set bottom [expr {int(ceil(($y1 + $margin - $offset) / $pitch - 1e-6))}]
        set top [expr {int(floor(($y2 - $margin - $offset) / $pitch + 1e-6))}]
        if {$first <= $last && $bottom <= $top} {
            return [list $layer [format %.2f [expr {$offset + $first * $pitch}]] \
                [format %.2f [expr {$offset + $bottom * $pitch}]]]
        }
    }
    return {}
}

# Every signal pin of every macro offers a point on the tracks; returns {macro pin layer x y} rows.
proc trecs::pins::check {path} {
    set library [trecs::lef::read $path]
    set rows {}
    set missed {}
    foreach macro [dict get $library macros] {
        set name [dict get $macro name]
        dict for {pin shapes} [shapes $name [dict get $macro text]] {
            set point [access $shapes]
            if {$point eq {}} {
                lappend missed "$name/$pin"
            } else {
                lappend rows [list $name $pin {*}$point]
            }
        }
    }
    if {[llength $missed]} {
        error "pins with no metal1 track crossing on them: [join $missed {, }]"
    }
    return $rows
}
