namespace eval trecs::ladder {
    variable library sky130.lib.spice
    variable section tt
    variable kit_folders {binned ngspice continuous combined}

    # The netlists give sizes in um, which the models' .option scale turns
    # into the metres of the card edges.
    variable scale 1e-6

    # Card edges in metres become um in floating point (3.6e-07 * 1e6 is not
    # exactly 0.36), so an edge holds a size within this many um of it.
    variable tolerance 1e-6

    variable depth_limit 8

    # Magic names an nfet narrower than 0.42 um special_nfet_01v8, whose
    # cards start at 0.36 um in both sets, so the library's own devices are
    # checked by name as well as by ladder.
    variable drawn {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
}

proc trecs::ladder::folders {} {
    variable kit_folders
    set kit [trecs::kit_folder "the sky130 models"]
    set result [dict create]
    foreach {name folder} $kit_folders {
        dict set result $name [file join $kit libs.tech $folder]
    }
    return $result
}

# model files

# dot statements and M and X lines
proc trecs::ladder::statements {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no model file at $path"
    }
    return [lsearch -all -inline -regexp [trecs::netlist::statements [trecs::read_file $path] $path] {^[.mMxX]}]
}

# one .lib section, or with no name all outside them
proc trecs::ladder::section {path statements name} {
    set result {}
    set inside {}
    set found 0
    foreach statement $statements {
        set words {}
        if {[string match -nocase {.lib*} $statement] || [string match -nocase {.endl*} $statement]} {
            set words [regexp -all -inline {\S+} $statement]
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib" && [llength $words] == 2} {
            if {$inside ne {}} {
                error "$path: section [lindex $words 1] opens inside section $inside"
            }
            set inside [lindex $words 1]
            if {[string equal -nocase $inside $name]} {
                set found 1
            }
        } elseif {$keyword eq ".endl"} {
            if {$inside eq {}} {
                error "$path: .endl closes no section"
            }
            set inside {}
        } elseif {($name eq {} && $inside eq {}) || ($name ne {} && [string equal -nocase $inside $name])} {
            lappend result $statement
        }
    }
    if {$inside ne {}} {
        error "$path: section $inside has no .endl"
    }
    if {$name ne {} && !$found} {
        error "$path has no section .lib $name"
    }
    return $result
}

proc trecs::ladder::target {folder word} {
    return [file normalize [file join $folder [string trim $word {"'}]]]
}

proc trecs::ladder::scan_file {path name stateName} {
    upvar 1 $stateName state
    set key [list $path $name]
    if {$key in [dict get $state files]} {
        return
    }
    dict lappend state files $key
    set statements [section $path [statements $path] $name]
    scan $path $statements state
}

proc trecs::ladder::define {stateName key path} {
    upvar 1 $stateName state
    dict update state definitions definitions {
        dict lappend definitions $key $path
    }
}

proc trecs::ladder::scan {path statements stateName} {
    upvar 1 $stateName state
    set folder [file dirname $path]
    set subcircuit {}
    foreach statement $statements {
        # A card runs to thousands of words, so only its head is split.
        if {[string match -nocase {.model*} $statement] && [regexp {^\S+\s+\S+\s+[^\s(]+} $statement head]} {
            set words [regexp -all -inline {\S+} $head]
        } else {
            set words [regexp -all -inline {\S+} $statement]
        }
        set keyword [string tolower [lindex $words 0]]
        switch -- $keyword {
            .include - .inc {
                if {[llength $words] != 2} {
                    error "$path: '$statement' names no one file"
                }
                scan_file [target $folder [lindex $words 1]] {} state
            }
            .lib {
                if {[llength $words] != 3} {
                    error "$path: '$statement' is not .lib FILE SECTION"
                }
                scan_file [target $folder [lindex $words 1]] [lindex $words 2] state
            }
            .subckt {
                if {$subcircuit ne {}} {
                    error "$path: .subckt [lindex $words 1] opens inside $subcircuit"
                }
                if {[llength $words] < 2} {
                    error "$path: a .subckt has no name"
                }
                set subcircuit [string tolower [lindex $words 1]]
                define state $subcircuit $path
                dict set state subcircuits $subcircuit [dict create devices {} cards {}]
            }
            .ends {
                if {$subcircuit eq {}} {
                    error "$path: .ends closes no subcircuit"
                }
                set subcircuit {}
            }
            .model {
                if {[llength $words] < 3} {
                    error "$path: '$statement' is a .model with no name or type"
                }
                set card [string tolower [lindex $words 1]]
                if {$subcircuit eq {}} {
                    define state .model.$card $path
                    dict set state cards $card $statement
                } else {
                    define state $subcircuit.model.$card $path
                    dict set state subcircuits $subcircuit cards $card $statement
                }
            }
            .option - .options {
                foreach {match value} [regexp -all -inline -nocase {(?:^|\s)scale\s*=\s*(\S+)} $statement] {
                    dict lappend state scales [list $path $value]
                }
            }
            default {
                if {$subcircuit ne {} && [string index $keyword 0] in {m x}} {
                    dict set state subcircuits $subcircuit devices \
                        [linsert [dict get $state subcircuits $subcircuit devices] end $words]
                }
            }
        }
    }
    if {$subcircuit ne {}} {
        error "$path: .subckt $subcircuit has no .ends"
    }
}

# model set of one sky130.lib.spice
proc trecs::ladder::read_set {name folder} {
    variable library
    variable section
    variable scale
    set path [file normalize [file join $folder $library]]
    if {![file isfile $path]} {
        error "no $name model library at $path"
    }
    set state [dict create name $name path $path files {} subcircuits {} cards {} definitions {} scales {}]
    scan_file $path $section state

    set scales [dict get $state scales]
    if {[llength $scales] == 0} {
        error "the $name models at $path set no .option scale, so the netlists' sizes in um can't be set against their cards"
    }
    foreach item $scales {
        lassign $item file text
        if {[catch {trecs::spice::scaled $text} value]} {
            error "$file: .option scale=$text is not a number"
        }
        if {abs($value - $scale) > 1e-9 * $scale} {
            error "$file: .option scale=$text, not 1e-6, so the $name models would not read the netlists' sizes as um"
        }
    }
    return $state
}

# ladder

proc trecs::ladder::defined_once {models key what} {
    set paths [dict get $models definitions $key]
    if {[llength $paths] > 1} {
        error "the [dict get $models name] models define $what [llength $paths] times ([join [lsort -unique $paths] {, }])"
    }
}

# subcircuit or card of an instance line
proc trecs::ladder::instance_target {words} {
    set head {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {[string index $word 0] eq "="} {
                set head [lrange $head 0 end-1]
            }
            break
        }
        lappend head $word
    }
    return [string tolower [lindex $head end]]
}

# Every bin of a model as {card lmin lmax wmin wmax}, with the edges in um.
proc trecs::ladder::bins {models model {depth 0}} {
    variable depth_limit
    set name [dict get $models name]
    set model [string tolower $model]
    if {$depth > $depth_limit} {
        error "the $name models nest $model more than $depth_limit subcircuits deep"
    }

    if {![dict exists $models subcircuits $model]} {
        set cards [family [dict get $models cards] $model]
        if {[dict size $cards] == 0} {
            error "no card of the $name models defines $model"
        }
        foreach card [dict keys $cards] {
            defined_once $models .model.$card "card $card"
        }
        return [edges $models $cards]
    }
    defined_once $models $model "subcircuit $model"

    set devices [dict get $models subcircuits $model devices]
    if {[llength $devices] != 1} {
        error "$model in the $name models holds [llength $devices] devices, not one, so it has no one ladder"
    }
    set device [lindex $devices 0]
    set target [instance_target $device]
    if {$target eq {}} {
        error "$model in the $name models: '[join $device]' names no model"
    }
    if {[string index [string tolower [lindex $device 0]] 0] eq "x"} {
        return [bins $models $target [expr {$depth + 1}]]
    }

    set cards [family [dict get $models subcircuits $model cards] $target]
    if {[dict size $cards] > 0} {
        foreach card [dict keys $cards] {
            defined_once $models $model.model.$card "card $card in $model"
        }
    } else {
        set cards [family [dict get $models cards] $target]
        foreach card [dict keys $cards] {
            defined_once $models .model.$card "card $card"
        }
    }
    if {[dict size $cards] == 0} {
        error "$model in the $name models uses model $target, which no card defines"
    }
    return [edges $models $cards]
}

# the card of that name, or its bins NAME.0, NAME.1 and so on
proc trecs::ladder::family {cards base} {
    set result [dict create]
    dict for {card statement} $cards {
        if {$card eq $base || [regexp {^(.*)\.[0-9]+$} $card -> stem] && $stem eq $base} {
            dict set result $card $statement
        }
    }
    return $result
}

proc trecs::ladder::edges {models cards} {
    variable scale
    set name [dict get $models name]
    set result {}
    dict for {card statement} $cards {
        set bin {}
        foreach key {lmin lmax wmin wmax} {
            set pattern [string map [list KEY $key] {(?:^|[\s(])KEY\s*=\s*([^\s)]+)}]
            set found [regexp -all -inline -nocase $pattern $statement]
            if {[llength $found] == 0} {
                error "card $card of the $name models gives no $key"
            }
            if {[llength $found] > 2} {
                error "card $card of the $name models gives $key [expr {[llength $found] / 2}] times"
            }
            set text [lindex $found 1]
            if {[catch {trecs::spice::scaled $text} metres]} {
                error "card $card of the $name models gives $key as '$text', not a number"
            }
            lappend bin [expr {$metres / $scale}]
        }
        lassign $bin lmin lmax wmin wmax
        if {$lmin >= $lmax || $wmin >= $wmax} {
            error "card $card of the $name models holds an empty bin: L from [um $lmin] to [um $lmax] um, W from [um $wmin] to [um $wmax] um"
        }
        lappend result [list $card {*}$bin]
    }
    return $result
}

proc trecs::ladder::um {value} {
    return [format %.9g $value]
}

# Empty when some bin holds both W and L, edges included, or else why not.
proc trecs::ladder::place {name bins w l} {
    variable tolerance
    if {[llength $bins] == 0} {
        error "the $name ladder holds no bin"
    }
    foreach bin $bins {
        lassign $bin card lmin lmax wmin wmax
        if {$w >= $wmin - $tolerance && $w <= $wmax + $tolerance
                && $l >= $lmin - $tolerance && $l <= $lmax + $tolerance} {
            return {}
        }
    }

    set sizes {}
    set limits {}
    foreach {size value low high} [list W $w 3 4 L $l 1 2] {
        set least [tcl::mathfunc::min {*}[lmap bin $bins {lindex $bin $low}]]
        set greatest [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin $high}]]
        if {$value < $least - $tolerance} {
            lappend sizes "$size = [um $value] um"
            lappend limits "least $size is [um $least] um"
        } elseif {$value > $greatest + $tolerance} {
            lappend sizes "$size = [um $value] um"
            lappend limits "greatest $size is [um $greatest] um"
        }
    }
    if {[llength $sizes] == 0} {
        return "no bin of the $name ladder holds W = [um $w] um with L = [um $l] um"
    }
    if {[llength $sizes] == 1} {
        return "[lindex $sizes 0] is off the $name ladder, whose [lindex $limits 0]"
    }
    return "[join $sizes { and }] are off the $name ladder, whose [lindex $limits 0] and [lindex $limits 1]"
}

# cells

proc trecs::ladder::device_label {cell device} {
    lassign [dict get $device nodes] drain gate source
    return "$cell [dict get $device name] ($drain $gate $source) [dict get $device model]"
}

# devices off the ladder, one line each
proc trecs::ladder::check {sets cells folder} {
    variable drawn
    if {[llength $cells] == 0} {
        error "no cell to check"
    }
    set failures {}
    set devices 0
    set off [dict create]
    set ladders [dict create]
    foreach cell $cells {
        set netlist [trecs::netlist::read [file join $folder $cell.spice] $cell]
        foreach device [dict get $netlist devices] {
            incr devices
            set model [dict get $device model]
            set w [trecs::netlist::size $device w]
            set l [trecs::netlist::size $device l]

            # ngspice bins a device of several fingers by the width of one
            if {[dict exists $device parameters nf] && [dict get $device parameters nf] != 1} {
                error "$cell [dict get $device name] has nf=[dict get $device parameters nf], which the ladder does not read"
            }
            if {$model ni $drawn} {
                lappend failures "[device_label $cell $device]: W = [um $w] um, L = [um $l] um is no device of the library, which draws only [join $drawn { and }]"
                dict set off $cell [dict get $device name] 1
            }
            dict for {name models} $sets {
                if {![dict exists $ladders $name $model]} {
                    dict set ladders $name $model [bins $models $model]
                }
                set problem [place $name [dict get $ladders $name $model] $w $l]
                if {$problem ne {}} {
                    lappend failures "[device_label $cell $device]: $problem"
                    dict set off $cell [dict get $device name] 1
                }
            }
        }
    }
    set count 0
    dict for {cell names} $off {
        incr count [dict size $names]
    }
    return [dict create devices $devices off $count failures $failures]
}
