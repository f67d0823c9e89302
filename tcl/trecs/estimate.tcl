namespace eval trecs::estimate {
    variable epsilon0 8.8541878128e-12

    # bands of the comparisons with the chain figures
    variable delay_tolerance 0.02
    variable energy_tolerance 0.25

    # card parameters that the capacitance needs
    variable required {
        epsrox toxe cgso cgdo cf dlc dwc xl xw tnom permod lmin lmax wmin wmax
        cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs
        tcj tcjsw tcjswg tpb tpbsw tpbswg
    }

    # BSIM4 takes the drain junction from the source one when a card omits it
    variable drain {
        cjd cjs cjswd cjsws cjswgd cjswgs mjd mjs mjswd mjsws mjswgd mjswgs
        pbd pbs pbswd pbsws pbswgd pbswgs
    }

    # BSIM3 names that BSIM4 also takes
    variable aliases {
        cj cjs cjsw cjsws cjswg cjswgs mj mjs mjsw mjsws mjswg mjswgs
        pb pbs pbsw pbsws pbswg pbswgs
    }

    # length and width terms of dlc and dwc, which the estimate leaves out
    variable unsupported {llc lwc lwlc wlc wwc wwlc}

    # geometry of a kit device instance, in um and um2
    variable geometry {w l ad as pd ps}

    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable libraries
    array set libraries {}
    variable evaluated
    array set evaluated {}
}

# spice text

# Comment lines drop out before continuation lines join, as in ngspice, so a
# comment between a statement and its '+' lines does not end the statement.
proc trecs::estimate::statements {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "a continuation line opens the text: $line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc trecs::estimate::number {text} {
    variable suffixes
    set value [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $value -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {name factor} $suffixes {
            if {[string match $name* $suffix]} {
                set scale $factor
                set found 1
                break
            }
        }
        if {!$found} {
            error "'$text' is not a number"
        }
    }
    return [expr {double($mantissa) * $scale}]
}

# Splits "a = 1 b = {x + y}" into names and values, leaving any '=' inside
# braces, quotes or parentheses alone.
proc trecs::estimate::assignments {text} {
    set starts {}
    set depth 0
    set quoted 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "'"} {
            set quoted [expr {!$quoted}]
        } elseif {$char in {\{ (}} {
            incr depth
        } elseif {$char in {\} )}} {
            incr depth -1
        } elseif {$depth == 0 && !$quoted
                && ($index == 0 || [string is space [string index $text $index-1]])
                && [regexp {^([A-Za-z_][A-Za-z0-9_.]*\s*)=(?!=)} [string range $text $index end] -> name]} {
            set equals [expr {$index + [string length $name]}]
            lappend starts [list $index $equals]
            set index $equals
        }
    }
    set result {}
    set count [llength $starts]
    for {set item 0} {$item < $count} {incr item} {
        lassign [lindex $starts $item] first equals
        set name [string tolower [string trim [string range $text $first $equals-1]]]
        if {$item + 1 < $count} {
            set last [expr {[lindex $starts $item+1 0] - 1}]
        } else {
            set last end
        }
        set value [string trim [string range $text $equals+1 $last]]
        if {$value eq ""} {
            error "$name has no value in '$text'"
        }
        lappend result $name $value
    }
    set head [string trim [string range $text 0 [expr {$count ? [lindex $starts 0 0] - 1 : "end"}]]]
    return [list $head $result]
}

# netlist

# Flattens the subcircuits of a deck or cell text into kit devices and
# capacitors. Nodes are lower case, and a node inside an instance takes the
# instance's path, as in x1.nx.
proc trecs::estimate::netlist {text {folder .}} {
    set definitions [dict create]
    set top {}
    set current {}
    set body {}
    foreach statement [read_statements $text $folder] {
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            if {$current ne {}} {
                error "subcircuit [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    error "subcircuit $current has parameters, which the estimate does not take"
                }
                lappend ports $word
            }
            if {[dict exists $definitions $current]} {
                error "subcircuit $current is defined twice"
            }
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$current eq {}} {
                error ".ends without .subckt"
            }
            dict set definitions $current [dict create ports $ports body $body]
            set current {}
        } elseif {$current ne {}} {
            lappend body $statement
        } else {
            lappend top $statement
        }
    }
    if {$current ne {}} {
        error "subcircuit $current has no .ends"
    }
    set result [dict create devices {} capacitors {}]
    expand $definitions $top {} {} 0 result
    if {[llength [dict get $result devices]] == 0} {
        error "the netlist holds no kit device"
    }
    return $result
}

proc trecs::estimate::read_statements {text folder} {
    set result {}
    foreach statement [statements $text] {
        if {[regexp -nocase {^\.include\s+(\S+)} $statement -> path]} {
            set path [file join $folder [string trim $path {"'}]]
            if {![file readable $path]} {
                error "no netlist to include at $path"
            }
            set channel [open $path r]
            set included [read $channel]
            close $channel
            lappend result {*}[read_statements $included [file dirname $path]]
        } else {
            lappend result $statement
        }
    }
    return $result
}

proc trecs::estimate::expand {definitions statements prefix map depth resultName} {
    upvar 1 $resultName result
    variable geometry
    if {$depth > 20} {
        error "subcircuits nest more than 20 deep at $prefix"
    }
    foreach statement $statements {
        set words [regexp -all -inline {\S+} [string tolower [regsub -all {\s*=\s*} $statement =]]]
        set name [lindex $words 0]
        set kind [string index $name 0]
        if {$kind eq "."} {
            continue
        }
        set path $prefix$name
        if {$kind in {v i r e f g h b}} {
            continue
        }
        if {[string match "*\{*" $statement] || [string match "*'*" $statement]} {
            error "element $path has an expression, which the estimate does not take"
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } elseif {[dict size $parameters] > 0} {
                error "element $path has '$word' after its parameters"
            } else {
                lappend nodes $word
            }
        }
        if {$kind eq "c"} {
            if {[llength $nodes] != 3 || [dict size $parameters] > 0} {
                error "capacitor $path is not written as two nodes and a value"
            }
            if {[catch {number [lindex $nodes 2]} value]} {
                error "capacitor $path: $value"
            }
            lassign [lmap node [lrange $nodes 0 1] {local $node $prefix $map}] a b
            dict lappend result capacitors [dict create name $path a $a b $b value $value level $depth]
            continue
        }
        if {$kind ni {x m}} {
            error "element $path is of a kind the estimate does not take"
        }
        set model [lindex $nodes end]
        set nodes [lmap node [lrange $nodes 0 end-1] {local $node $prefix $map}]
        if {$kind eq "x" && [dict exists $definitions $model]} {
            set ports [dict get $definitions $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "instance $path gives [llength $nodes] nodes to $model, which has [llength $ports]"
            }
            if {[dict size $parameters] > 0} {
                error "instance $path passes parameters to $model, which the estimate does not take"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            expand $definitions [dict get $definitions $model body] $path. $inner [expr {$depth + 1}] result
            continue
        }
        if {[llength $nodes] != 4} {
            error "device $path ($model) has [llength $nodes] nodes, not 4"
        }
        if {![string match sky130_fd_pr__* $model]} {
            error "device $path refers to $model, which is neither a subcircuit of the netlist nor a kit device"
        }
        set device [dict create name $path model $model]
        foreach terminal {d g s b} node $nodes {
            dict set device $terminal $node
        }
        dict for {key value} $parameters {
            if {$key in {m mult nf} && $value == 1} {
                continue
            }
            if {$key ni $geometry} {
                error "device $path has $key=$value, which the estimate does not take"
            }
            if {![string is double -strict $value] || $value < 0} {
                error "device $path has $key '$value', not a number in um"
            }
            dict set device $key [expr {double($value)}]
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "device $path has no $key"
            }
        }
        dict lappend result devices $device
    }
}

proc trecs::estimate::local {node prefix map} {
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $prefix$node
}

# model library

# Reads a .lib section and the files it includes: global parameters, each
# card under the subcircuit that holds it, and each subcircuit's defaults.
proc trecs::estimate::library {path corner} {
    variable libraries
    set path [file normalize $path]
    set key [list $path $corner]
    if {[info exists libraries($key)]} {
        return $libraries($key)
    }
    if {![file readable $path]} {
        error "no model library at $path"
    }
    set state [dict create params {} cards {} defaults {} seen {}]
    set found [scan_section $path $corner state]
    if {!$found} {
        error "$path has no section .lib $corner"
    }
    set libraries($key) [dict create path $path corner $corner \
        params [dict get $state params] cards [dict get $state cards] \
        defaults [dict get $state defaults]]
    return $libraries($key)
}

proc trecs::estimate::file_statements {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [statements $text]
}

proc trecs::estimate::scan_section {path section stateName} {
    upvar 1 $stateName state
    set inside 0
    set found 0
    set chosen {}
    foreach statement [file_statements $path] {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib" && [llength $words] == 2} {
            set inside [string equal -nocase [lindex $words 1] $section]
            if {$inside} {
                set found 1
            }
        } elseif {$keyword eq ".endl"} {
            set inside 0
        } elseif {$inside} {
            lappend chosen $statement
        }
    }
    if {$found} {
        scan_statements $chosen [file dirname $path] state
    }
    return $found
}

proc trecs::estimate::scan_file {path stateName} {
    upvar 1 $stateName state
    set path [file normalize $path]
    if {$path in [dict get $state seen]} {
        return
    }
    dict lappend state seen $path
    if {![file readable $path]} {
        error "the model library includes $path, which can't be read"
    }
    scan_statements [file_statements $path] [file dirname $path] state
}

proc trecs::estimate::scan_statements {statements folder stateName} {
    upvar 1 $stateName state
    set subcircuit {}
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set keyword [string tolower [lindex $words 0]]
        switch -- $keyword {
            .include - .inc {
                scan_file [file join $folder [string trim [lindex $words 1] {"'}]] state
            }
            .lib {
                if {[llength $words] == 3} {
                    set target [file join $folder [string trim [lindex $words 1] {"'}]]
                    if {![scan_section $target [lindex $words 2] state]} {
                        error "$target has no section .lib [lindex $words 2]"
                    }
                }
            }
            .subckt {
                set subcircuit [string tolower [lindex $words 1]]
                lassign [assignments [join [lrange $words 2 end]]] ports values
                dict set state defaults $subcircuit $values
            }
            .ends {
                set subcircuit {}
            }
            .param {
                lassign [assignments [join [lrange $words 1 end]]] head values
                if {$head ne ""} {
                    error "a .param statement holds '$head' outside any assignment"
                }
                if {$subcircuit eq {}} {
                    dict for {name value} $values {
                        dict set state params $name $value
                    }
                } else {
                    set defaults [dict get $state defaults $subcircuit]
                    dict set state defaults $subcircuit [dict merge $defaults $values]
                }
            }
            .model {
                set name [string tolower [lindex $words 1]]
                dict set state cards [list $subcircuit $name] $statement
            }
        }
    }
}

# One card's parameter expressions, with BSIM3 names taken to BSIM4 ones.
proc trecs::estimate::card {library subcircuit name} {
    variable aliases
    set key [list [string tolower $subcircuit] [string tolower $name]]
    if {![dict exists $library cards $key]} {
        error "the model library has no card $name in $subcircuit"
    }
    set statement [dict get $library cards $key]
    if {![regexp -nocase {^\.model\s+\S+\s+(\S+)\s*(.*)$} $statement -> type rest]} {
        error "card $name in $subcircuit has no type"
    }
    set rest [string trim $rest]
    if {[string index $rest 0] eq "("} {
        set rest [string trim [string range $rest 1 end]]
        if {[string index $rest end] ne ")"} {
            error "card $name in $subcircuit opens a parenthesis it does not close"
        }
        set rest [string range $rest 0 end-1]
    }
    lassign [assignments $rest] head raw
    if {$head ne ""} {
        error "card $name in $subcircuit holds '$head' outside any assignment"
    }
    set values [dict create]
    dict for {key expression} $raw {
        if {[dict exists $aliases $key]} {
            set key [dict get $aliases $key]
        }
        if {[dict exists $values $key]} {
            error "card $name in $subcircuit sets $key twice"
        }
        dict set values $key $expression
    }
    return [dict create type [string tolower $type] expressions $values]
}

# expressions

namespace eval trecs::estimate::tcl::mathfunc {
    proc agauss {nominal args} {return $nominal}
    proc gauss {nominal args} {return $nominal}
    proc aunif {nominal args} {return $nominal}
    proc unif {nominal args} {return $nominal}
    proc pwr {base exponent} {
        set sign [expr {$base < 0 ? -1.0 : 1.0}]
        return [expr {$sign * pow(abs($base), $exponent)}]
    }
    proc ln {value} {return [expr {log($value)}]}
}

# Evaluates a spice expression at the nominal of every statistical function,
# which is what the library gives while its Monte Carlo switches are 0.
proc trecs::estimate::evaluate {library expression {stack {}}} {
    set text [string tolower [string map {\{ " " \} " " ' " "} $expression]]
    set functions {sqrt exp log ln abs min max pow pwr agauss gauss aunif unif}
    set result {}
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set rest [string range $text $index end]
        if {[regexp {\A\s+} $rest match]} {
        } elseif {[regexp {\A(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[a-z]*} $rest match]} {
            set value [format %.17g [number $match]]
            if {![regexp {[.e]} $value]} {
                append value .0
            }
            append result $value
        } elseif {[regexp {\A[a-z_][a-z0-9_.]*} $rest match]} {
            if {[regexp {\A\s*\(} [string range $text $index+[string length $match] end]]} {
                if {$match ni $functions} {
                    error "function $match in '$expression' is not one the estimate evaluates"
                }
                append result $match
            } else {
                append result "([parameter $library $match $stack])"
            }
        } elseif {[regexp {\A(\*\*|\^|[-+*/(),?:<>=!&|])} $rest match]} {
            append result [expr {$match eq "^" ? "**" : $match}]
        } else {
            error "'$expression' holds '[string index $rest 0]', which the estimate does not read"
        }
        incr index [string length $match]
    }
    if {[string trim $result] eq ""} {
        error "empty expression"
    }
    if {[catch {namespace eval ::trecs::estimate [list expr $result]} value]} {
        error "'$expression' does not evaluate: $value"
    }
    return [expr {double($value)}]
}

proc trecs::estimate::parameter {library name stack} {
    variable evaluated
    if {$name in $stack} {
        error "parameter $name refers to itself through [join $stack { -> }]"
    }
    set key [list [dict get $library path] [dict get $library corner] $name]
    if {[info exists evaluated($key)]} {
        return $evaluated($key)
    }
    if {![dict exists $library params $name]} {
        error "parameter $name is not defined in the model library"
    }
    set value [evaluate $library [dict get $library params $name] [linsert $stack end $name]]
    set evaluated($key) $value
    return $value
}

# device parameters

# The card's values for the capacitance, in SI units as the card gives them,
# with the drain junction filled from the source where the card omits it.
proc trecs::estimate::card_values {library subcircuit name} {
    variable required
    variable drain
    variable unsupported
    set card [card $library $subcircuit $name]
    set expressions [dict get $card expressions]
    set missing {}
    foreach key $required {
        if {![dict exists $expressions $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        error "card $name in $subcircuit has no [join $missing {, }]"
    }
    set values [dict create type [dict get $card type]]
    foreach key $required {
        set expression [dict get $expressions $key]
        if {[catch {evaluate $library $expression} value]} {
            error "card $name in $subcircuit: $key: $value"
        }
        dict set values $key $value
    }
    foreach {key source} $drain {
        if {[dict exists $expressions $key]} {
            dict set values $key [evaluate $library [dict get $expressions $key]]
        } else {
            dict set values $key [dict get $values $source]
        }
    }
    foreach key $unsupported {
        if {[dict exists $expressions $key] && [evaluate $library [dict get $expressions $key]] != 0} {
            error "card $name in $subcircuit sets $key, which the estimate does not take"
        }
    }
    return $values
}

# operating point dump

# One instance for each kit device geometry of the netlist, so that ngspice
# picks and prints each bin. Every terminal sits on one node, so no junction
# conducts whichever type a device is. Short instance names keep the dump's
# 21-character columns apart.
proc trecs::estimate::probe_deck {corner geometries} {
    set lines [list "* one instance per device geometry"]
    lappend lines [trecs::spice::models [dict get $corner process]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "Vprobe n 0 [dict get $corner vdd]"
    set index 0
    foreach geometry $geometries {
        lassign $geometry model w l
        lappend lines "X[incr index] n n n n $model w=$w l=$l"
    }
    lappend lines .op .end
    return "[join $lines \n]\n"
}

proc trecs::estimate::geometries {netlist} {
    set result {}
    foreach device [dict get $netlist devices] {
        set geometry [list [dict get $device model] [format %.6g [dict get $device w]] [format %.6g [dict get $device l]]]
        if {$geometry ni $result} {
            lappend result $geometry
        }
    }
    return $result
}

# Model columns of the BSIM4 dump, as instance -> card name and parameters.
proc trecs::estimate::read_dump {text} {
    trecs::spice::check_log $text
    set result [dict create]
    set columns {}
    set rows 0
    set previous {}

    # A blank line follows each model row, and another ends its table.
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq ""} {
            if {$rows > 0} {
                set columns {}
            }
            set previous {}
            continue
        }
        set tokens [regexp -all -inline {<<[^>]*>>|\S+} $trimmed]
        set key [string tolower [lindex $tokens 0]]
        if {$key eq "model" && $previous ne "device"} {
            set columns {}
            foreach token [lrange $tokens 1 end] {
                if {![regexp {^([^:]+):(\S+)$} $token -> instance card]} {
                    error "the dump's model row holds '$token', not instance:card"
                }
                set instance [string tolower $instance]
                if {[dict exists $result $instance]} {
                    error "the dump lists instance $instance in two model columns"
                }
                dict set result $instance [dict create card [string tolower $card] values {}]
                lappend columns $instance
            }
            set rows 0
        } elseif {[llength $columns] > 0} {
            incr rows
            set values [lrange $tokens 1 end]
            if {[llength $values] != [llength $columns]} {
                error "the dump's row '$trimmed' has [llength $values] values for [llength $columns] models"
            }
            foreach instance $columns value $values {
                dict set result $instance values $key $value
            }
        }
        set previous $key
    }
    if {[dict size $result] == 0} {
        error "the dump holds no model table"
    }
    return $result
}

proc trecs::estimate::dump_value {dump instance key} {
    if {![dict exists $dump $instance values $key]} {
        error "the dump gives no $key for $instance"
    }
    set value [dict get $dump $instance values $key]
    if {![string is double -strict $value]} {
        error "the dump gives $key of $instance as '$value', not a number"
    }
    return [expr {double($value)}]
}

# Card values for each geometry, from the bin that ngspice chose. Every value
# read from the card must match the one that ngspice printed for that bin.
proc trecs::estimate::device_parameters {library geometries dump} {
    variable required
    set result [dict create]
    set index 0
    foreach geometry $geometries {
        lassign $geometry model w l
        set instance x[incr index]
        if {![dict exists $dump $instance]} {
            error "the dump has no model column for $instance ($model w=$w l=$l)"
        }
        set name [dict get $dump $instance card]
        set values [card_values $library $model $name]
        foreach key $required {
            set printed [dump_value $dump $instance $key]
            set read [dict get $values $key]
            if {$key eq "tnom"} {
                set read [expr {$read + 273.15}]
            }
            if {abs($read - $printed) > 1e-4 * max(abs($read), abs($printed)) + 1e-30} {
                error "$key of card $name in $model is $read in the library, but ngspice used $printed"
            }
        }
        set width [expr {$w * 1e-6}]
        set length [expr {$l * 1e-6}]
        if {$width < [dict get $values wmin] - 1e-12 || $width > [dict get $values wmax] + 1e-12
                || $length < [dict get $values lmin] - 1e-12 || $length > [dict get $values lmax] + 1e-12} {
            error "$model w=$w l=$l lies outside bin $name"
        }
        set defaults [dict create]
        if {[dict exists $library defaults $model]} {
            set defaults [dict get $library defaults $model]
        }
        dict set values defaults [dict create]
        foreach key {ad as pd ps} {
            if {[dict exists $defaults $key]} {
                dict set values defaults $key [evaluate $library [dict get $defaults $key]]
            }
        }
        dict set values card $name
        dict set result $geometry $values
    }
    return $result
}

# capacitance

# Charge over a swing of 0 to v of a junction whose capacitance at zero bias
# is 1, divided by v.
proc trecs::estimate::junction_share {potential grading v} {
    if {$potential <= 0} {
        error "junction potential $potential V is not positive"
    }
    if {abs(1 - $grading) < 1e-9} {
        return [expr {$potential / $v * log(1 + $v / $potential)}]
    }
    return [expr {$potential / ($v * (1 - $grading)) * (pow(1 + $v / $potential, 1 - $grading) - 1)}]
}

proc trecs::estimate::junction {values side area perimeter width temp vdd} {
    set delta [expr {$temp - [dict get $values tnom]}]
    set c [expr {$side eq "d" ? "d" : "s"}]
    set parts {}
    foreach {cap grade potential tcap tpot size} [list \
            cj$c mj$c pb$c tcj tpb $area \
            cjsw$c mjsw$c pbsw$c tcjsw tpbsw $perimeter \
            cjswg$c mjswg$c pbswg$c tcjswg tpbswg $width] {
        set capacitance [expr {[dict get $values $cap] * (1 + [dict get $values $tcap] * $delta)}]
        set pot [expr {[dict get $values $potential] - [dict get $values $tpot] * $delta}]
        lappend parts [expr {$capacitance * $size * [junction_share $pot [dict get $values $grade] $vdd]}]
    }
    return [tcl::mathop::+ {*}$parts]
}

# Switched capacitance of a netlist, by kind and by node. Every capacitance
# counts once for each of its ends that switches, so a gate-drain overlap
# between two switched nodes counts twice, as does a wire between two
# carries. A switched node swings from rail to rail, and the nodes on either
# side of a device switch against each other.
proc trecs::estimate::capacitance {netlist switched parameters corner} {
    variable epsilon0
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set switched [lsort -unique [string tolower $switched]]
    set kinds {load wiring {gate channel} {gate overlap} {still gate overlap} junction}
    set total [dict create]
    foreach kind $kinds {
        dict set total $kind 0.0
    }
    set nodes [dict create]
    foreach node $switched {
        dict set nodes $node $total
    }
    set touched {}

    foreach capacitor [dict get $netlist capacitors] {
        set kind [expr {[dict get $capacitor level] == 0 ? "load" : "wiring"}]
        foreach end {a b} {
            set node [dict get $capacitor $end]
            if {$node in $switched} {
                dict set nodes $node $kind [expr {[dict get $nodes $node $kind] + [dict get $capacitor value]}]
                lappend touched $node
            }
        }
    }

    foreach device [dict get $netlist devices] {
        set geometry [list [dict get $device model] [format %.6g [dict get $device w]] [format %.6g [dict get $device l]]]
        if {![dict exists $parameters $geometry]} {
            error "no card values for [dict get $device name] ($geometry)"
        }
        set values [dict get $parameters $geometry]
        set path [dict get $device name]
        if {[dict get $device b] in $switched} {
            error "device $path has its body on switched node [dict get $device b]"
        }
        set width [expr {([dict get $device w] * 1e-6 + [dict get $values xw]) - 2 * [dict get $values dwc]}]
        set length [expr {([dict get $device l] * 1e-6 + [dict get $values xl]) - 2 * [dict get $values dlc]}]
        if {$width <= 0 || $length <= 0} {
            error "device $path has no channel left after dwc and dlc"
        }
        set cox [expr {[dict get $values epsrox] * $epsilon0 / [dict get $values toxe]}]
        set gate [dict get $device g]
        set overlap [dict create \
            s [expr {([dict get $values cgso] + [dict get $values cf]) * $width}] \
            d [expr {([dict get $values cgdo] + [dict get $values cf]) * $width}]]

        if {$gate in $switched} {
            lappend touched $gate
            dict set nodes $gate {gate channel} [expr {[dict get $nodes $gate {gate channel}] + $cox * $width * $length}]
            foreach side {s d} {
                set share [dict get $overlap $side]
                if {[dict get $device $side] in $switched} {
                    set share [expr {2 * $share}]
                }
                dict set nodes $gate {gate overlap} [expr {[dict get $nodes $gate {gate overlap}] + $share}]
            }
        }

        foreach side {s d} {
            set node [dict get $device $side]
            if {$node ni $switched} {
                continue
            }
            lappend touched $node
            if {$gate ni $switched} {
                dict set nodes $node {still gate overlap} [expr {[dict get $nodes $node {still gate overlap}] + [dict get $overlap $side]}]
            }
            set area [expr {$side eq "d" ? "ad" : "as"}]
            set perimeter [expr {$side eq "d" ? "pd" : "ps"}]
            foreach key [list $area $perimeter] {
                if {[dict exists $device $key]} {
                    set $key [dict get $device $key]
                } elseif {[dict exists $values defaults $key]} {
                    set $key [dict get $values defaults $key]
                } else {
                    error "device $path gives no $key and its subcircuit no default"
                }
            }
            set area [expr {[set $area] * 1e-12}]
            set perimeter [expr {[set $perimeter] * 1e-6}]
            if {[dict get $values permod] == 1} {
                set perimeter [expr {max($perimeter - $width, 0.0)}]
            }
            set share [junction $values $side $area $perimeter $width $temp $vdd]
            dict set nodes $node junction [expr {[dict get $nodes $node junction] + $share}]
        }
    }

    set idle {}
    foreach node $switched {
        if {$node ni $touched} {
            lappend idle $node
        }
    }
    if {[llength $idle] > 0} {
        error "switched nodes [join $idle {, }] touch no device or capacitor of the netlist"
    }
    dict for {node parts} $nodes {
        dict for {kind value} $parts {
            dict set total $kind [expr {[dict get $total $kind] + $value}]
        }
    }
    return [dict create kinds $total nodes $nodes sum [tcl::mathop::+ {*}[dict values $total]]]
}

# Energy per edge and stage, in fJ: every switched node is charged once from
# the supply over a rising and a falling edge, taking C times VDD squared.
proc trecs::estimate::energy {capacitance vdd stages} {
    if {!($capacitance > 0)} {
        error "switched capacitance $capacitance F is not positive"
    }
    return [expr {$capacitance * $vdd * $vdd / (2.0 * $stages) * 1e15}]
}

# The whole estimate: one .op run in folder for the bins, then the cards.
proc trecs::estimate::switched_energy {folder netlist switched corner stages {library {}}} {
    if {$library eq {}} {
        set library [trecs::spice::model_library]
    }
    set geometries [geometries $netlist]
    set deck [trecs::spice::write_deck $folder probe.spice [probe_deck $corner $geometries]]
    set dump [read_dump [trecs::spice::run $deck]]
    set parameters [device_parameters [library $library [dict get $corner process]] $geometries $dump]
    set capacitance [capacitance $netlist $switched $parameters $corner]
    dict set capacitance energy_fj [energy [dict get $capacitance sum] [dict get $corner vdd] $stages]
    dict set capacitance parameters $parameters
    return $capacitance
}

# comparisons

proc trecs::estimate::compare_energy {figure estimate tolerance} {
    foreach {name value} [list energy_fj $figure estimate $estimate] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name '$value' is not a positive number"
        }
    }
    set miss [expr {($figure - $estimate) / $estimate}]
    if {abs($miss) > $tolerance} {
        error [format "energy_fj %.3f misses the estimate %.3f by %+.1f%%, more than %g%%" $figure $estimate [expr {$miss * 100}] [expr {$tolerance * 100}]]
    }
    return $miss
}

# stage delays

# Edge sense of each node along a path, from the first one's.
proc trecs::estimate::senses {first count {inverting 1}} {
    if {$first ni {rise fall}} {
        error "edge sense '$first' is neither rise nor fall"
    }
    set result [list $first]
    set sense $first
    for {set index 1} {$index < $count} {incr index} {
        if {$inverting} {
            set sense [expr {$sense eq "rise" ? "fall" : "rise"}]
        }
        lappend result $sense
    }
    return $result
}

# One measure from each node to the next, 50% to 50%, counting crossings
# after delay.
proc trecs::estimate::stage_measures {name nodes senses mid delay} {
    if {[llength $senses] != [llength $nodes]} {
        error "[llength $nodes] nodes with [llength $senses] edge senses"
    }
    set lines {}
    set names {}
    for {set index 1} {$index < [llength $nodes]} {incr index} {
        set from [lindex $nodes $index-1]
        set to [lindex $nodes $index]
        lappend names $name$index
        lappend lines ".meas tran $name$index trig v($from) val=$mid [lindex $senses $index-1]=1 td=$delay targ v($to) val=$mid [lindex $senses $index]=1 td=$delay"
    }
    return [list $lines $names]
}

proc trecs::estimate::stage_delays {values names} {
    set delays {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure $name is missing"
        }
        set delay [dict get $values $name]
        if {!($delay > 0)} {
            error "stage delay $name is [format %.1f [expr {$delay * 1e12}]] ps, not positive"
        }
        lappend delays $delay
    }
    return $delays
}

# Compares the stage sums of each edge with the chain's figure for that edge,
# and the chain's reported delay with the worse of its own two figures and of
# the two sums.
proc trecs::estimate::compare_delays {stages chain reported tolerance} {
    set sums [dict create]
    set problems {}
    foreach edge {fall rise} {
        if {![dict exists $stages $edge] || [llength [dict get $stages $edge]] == 0} {
            error "no stage delays for the $edge edge"
        }
        if {![dict exists $chain $edge]} {
            error "no chain delay for the $edge edge"
        }
        set figure [dict get $chain $edge]

        # Stage measures that take their crossings from the wrong half period
        # still chain from one to the next, so their sum alone can match.
        set stage 0
        foreach delay [dict get $stages $edge] {
            incr stage
            if {!($delay > 0)} {
                lappend problems [format "stage %d of the %s edge takes %.1f ps, not a positive time" $stage $edge [expr {$delay * 1e12}]]
            } elseif {$delay > $figure} {
                lappend problems [format "stage %d of the %s edge takes %.1f ps, more than the whole chain" $stage $edge [expr {$delay * 1e12}]]
            }
        }
        set sum [tcl::mathop::+ {*}[dict get $stages $edge]]
        dict set sums $edge $sum
        if {abs($sum - $figure) > $tolerance * $figure} {
            lappend problems [format "the %s stages sum to %.1f ps, but the chain takes %.1f ps" $edge [expr {$sum * 1e12}] [expr {$figure * 1e12}]]
        }
    }
    foreach edge {fall rise} {
        set figure [dict get $chain $edge]
        if {$reported < $figure * (1 - 1e-9)} {
            lappend problems [format "delay_ps %.1f is less than the chain's %s at %.1f ps" [expr {$reported * 1e12}] $edge [expr {$figure * 1e12}]]
        }
    }
    set worse [expr {[dict get $sums fall] >= [dict get $sums rise] ? "fall" : "rise"}]
    set expected [dict get $sums $worse]
    if {abs($reported - $expected) > $tolerance * $expected} {
        lappend problems [format "delay_ps %.1f is not the worse edge, %s at %.1f ps" [expr {$reported * 1e12}] $worse [expr {$expected * 1e12}]]
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return [dict create sums $sums worse $worse]
}
