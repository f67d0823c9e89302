namespace eval trecs::blocks {
    variable supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
    variable set_aside {^sky130_fd_sc_hd__(?:tapvpwrvgnd_1|fill_[0-9]+)$}
}

proc trecs::blocks::models {{kit 0}} {
    set models [list [file join $::trecs::root verilog trecs.v]]
    if {$kit} {
        lappend models [file join [trecs::kit_folder "the kit's cell models"] libs.ref sky130_fd_sc_hd verilog sky130_fd_sc_hd__blackbox.v]
    }
    return $models
}

# modules of the flattened design, cells as blackboxes
proc trecs::blocks::design {folder top paths models checked} {
    set lines {}

    # The models come after the netlist, so that a module named as a cell is a
    # re-definition, which yosys refuses, and not a blackbox, which it replaces.
    foreach path [concat $paths $models] {
        if {![file isfile $path]} {
            error "Verilog file $path does not exist"
        }
        lappend lines "read_verilog [expr {$path in $models ? "-lib " : ""}][file normalize $path]"
    }
    lappend lines "hierarchy -check -top $top" flatten
    if {$checked} {
        lappend lines "check -assert"
    }
    lappend lines "write_json design.json"
    file delete -force $folder
    file mkdir $folder
    trecs::write_file $folder/design.ys [join $lines \n]\n

    if {[catch {trecs::run_tool $folder yosys {yosys -s design.ys}} log]} {
        if {![file isfile $folder/yosys.log]} {
            error $log
        }
        set findings [lsearch -all -inline -regexp [split [trecs::read_file $folder/yosys.log] \n] {ERROR: |^Warning: |^    port }]
        error "yosys refuses $top: [relative [join [expr {$findings eq {} ? [list $log] : $findings}] \n]]"
    }
    set warnings [lsearch -all -inline -regexp [split $log \n] {Warning: }]
    if {$warnings ne {}} {
        error "yosys warns about $top:\n[relative [join $warnings \n]]"
    }
    return [read_json $folder]
}

proc trecs::blocks::relative {text} {
    return [string map [list $::trecs::root/ {}] $text]
}

proc trecs::blocks::read_json {folder} {
    package require json
    return [dict get [json::json2dict [trecs::read_file $folder/design.json]] modules]
}

# bit names of a net or port in JSON bit order, least significant first
proc trecs::blocks::bit_names {name entry} {
    set width [llength [dict get $entry bits]]
    set offset [expr {[dict exists $entry offset] ? [dict get $entry offset] : 0}]
    set upto [expr {[dict exists $entry upto] && [dict get $entry upto]}]
    if {$width == 1 && $offset == 0} {
        return [list $name]
    }
    set names {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend names "$name\[[expr {$upto ? $offset + $width - 1 - $bit : $offset + $bit}]\]"
    }
    return $names
}

proc trecs::blocks::hierarchy {name entry} {
    if {[dict exists $entry attributes hdlname]} {
        return [split [dict get $entry attributes hdlname]]
    }
    return [list $name]
}

# line and column of a src attribute, fixed width so that keys sort as text
proc trecs::blocks::position {cell entry key} {
    if {![dict exists $entry attributes $key]
            || ![regexp {:(\d+)\.(\d+)-[^:|]*$} [dict get $entry attributes $key] -> line column]} {
        error "yosys gives instance $cell no source position"
    }
    return [format %09d%09d $line $column]
}

# Leaves keep the order of the netlist text. Flatten leaves a $scopeinfo
# cell with the place of each submodule instance.
proc trecs::blocks::leaves {module} {
    set scopes [dict create]
    dict for {cell entry} [dict get $module cells] {
        if {[dict get $entry type] eq {$scopeinfo}} {
            dict set scopes [hierarchy $cell $entry] [position $cell $entry cell_src]
        }
    }
    set keyed {}
    dict for {cell entry} [dict get $module cells] {
        if {[dict get $entry type] eq {$scopeinfo}} {
            continue
        }
        set path [hierarchy $cell $entry]
        set key {}
        for {set level 1} {$level < [llength $path]} {incr level} {
            set scope [lrange $path 0 $level-1]
            if {![dict exists $scopes $scope]} {
                error "yosys gives submodule instance [join $scope .] no source position"
            }
            append key [dict get $scopes $scope]
        }
        lappend keyed [list $key[position $cell $entry src] $cell $path]
    }
    return [lmap leaf [lsort -index 0 $keyed] {lrange $leaf 1 2}]
}

# A name is taken once, case-blind, since SPICE names are.
proc trecs::blocks::claim {takenName kind name origin} {
    upvar 1 $takenName taken
    set key [string tolower $name]
    if {[dict exists $taken $kind $key] && [dict get $taken $kind $key] ne $origin} {
        error "${kind}s [dict get $taken $kind $key] and $origin would both be $name in the schematic"
    }
    dict set taken $kind $key $origin
}

# bit to {name origin}, named at its highest level and joined with _
proc trecs::blocks::net_names {module top} {
    set names [dict create]
    set levels [dict create]
    dict for {net entry} [dict get $module netnames] {
        if {[dict get $entry hide_name]} {
            continue
        }
        set path [hierarchy $net $entry]
        foreach bit [dict get $entry bits] name [bit_names [join $path _] $entry] origin [bit_names $net $entry] {
            # Yosys numbers signal bits from 2, and 0, 1, x and z are constants.
            if {![string is integer -strict $bit] || $bit < 2} {
                continue
            }
            if {![dict exists $names $bit] || [llength $path] < [dict get $levels $bit]} {
                dict set names $bit [list $name $origin]
                dict set levels $bit [llength $path]
            } elseif {[llength $path] == [dict get $levels $bit]} {
                error "nets [lindex [dict get $names $bit] 1] and $origin of $top are one net"
            }
        }
    }
    return $names
}

proc trecs::blocks::schematic {top paths folder {cells {}}} {
    variable supplies
    if {$cells eq {}} {
        set cells [file join $::trecs::root cells]
    }
    set modules [design $folder $top $paths [models] 1]
    set module [dict get $modules $top]
    set names [net_names $module $top]

    # bus by bus in header order, bit 0 first
    set ports {}
    dict for {port entry} [dict get $module ports] {
        if {[dict exists $supplies $port]} {
            error "port $port of $top is a supply name, and the schematic adds VGND and VPWR itself"
        }
        if {[dict get $entry direction] ni {input output}} {
            error "port $port of $top is [dict get $entry direction], and a block has inputs and outputs only"
        }
        set bits [dict get $entry bits]
        foreach bit $bits name [bit_names $port [dict get $module netnames $port]] {
            if {![dict exists $names $bit]} {
                error "port $name of $top is tied to the constant $bit"
            }
        }
        set bits [expr {[dict exists $entry upto] && [dict get $entry upto] ? [lreverse $bits] : $bits}]
        lappend ports {*}[lmap bit $bits {lindex [dict get $names $bit] 0}]
    }

    set taken [dict create]
    foreach supply {VGND VPWR} {
        claim taken net $supply "supply $supply"
    }
    dict for {bit name} $names {
        claim taken net {*}$name
    }

    set orders [dict create]
    set lines {}
    foreach leaf [leaves $module] {
        lassign $leaf cell path
        set entry [dict get $module cells $cell]
        set type [dict get $entry type]
        if {$type ni [trecs::cell_names]} {
            error "instance [relative $cell] is of $type, which is neither a TRECS cell nor a module of the files read"
        }
        set model [dict get $modules $type ports]
        if {![dict exists $orders $type]} {
            set order [trecs::netlist::ports [file join $cells $type $type.spice] $type]
            set signals [lmap port $order {if {[dict exists $supplies $port]} continue; set port}]
            if {[lsort $signals] ne [lsort [dict keys $model]]} {
                error "the .subckt line of $type has the signals [join $signals],\
                    and its model in verilog/trecs.v the pins [join [dict keys $model]]"
            }
            dict set orders $type $order
        }
        set instance [join $path _]
        claim taken instance X$instance $cell
        set nodes {}
        foreach port [dict get $orders $type] {
            if {[dict exists $supplies $port]} {
                lappend nodes [dict get $supplies $port]
                continue
            }
            set direction [dict get $model $port direction]
            set bits {}
            if {[dict exists $entry connections $port]} {
                set bits [dict get $entry connections $port]
            } elseif {$direction eq "input"} {
                error "input $port of $cell is not connected"
            }
            if {$bits eq {} && $direction eq "input"} {
                error "input $port of $cell is left empty"
            }
            if {$bits eq {}} {
                set net ${instance}_$port
                claim taken net $net "open $port of $cell"
            } elseif {![dict exists $names $bits]} {
                error "$direction $port of $cell is tied to the constant $bits"
            } else {
                set net [lindex [dict get $names $bits] 0]
            }
            lappend nodes $net
        }
        lappend lines "X$instance [join $nodes] $type"
    }

    set text [join [list \
        "* Generated by tcl/write_block_schematic.tcl from [join $paths {, }]. Do not edit." \
        ".subckt $top [join $ports] VGND VPWR" \
        {*}$lines \
        ".ends $top" {}] \n]
    return [dict create ports [concat $ports VGND VPWR] text $text]
}

# instances by path, taps and fill counted aside
proc trecs::blocks::instances {modules top} {
    variable set_aside
    set cells [dict create]
    set aside 0
    dict for {cell entry} [dict get $modules $top cells] {
        set type [dict get $entry type]
        if {$type eq {$scopeinfo}} {
            continue
        }
        if {[regexp $set_aside $type]} {
            incr aside
            continue
        }
        dict set cells [join [hierarchy $cell $entry] /] $type
    }
    return [list $cells $aside]
}

# The final netlist is read unchecked, since a missing instance is a difference.
proc trecs::blocks::compare {top final structural folder} {
    lassign [instances [design $folder/final $top [list $final] [models 1] 0] $top] built aside
    lassign [instances [design $folder/structural $top $structural [models 1] 1] $top] drawn
    set differences {}
    set matched 0
    foreach path [lsort -dictionary [dict keys [dict merge $built $drawn]]] {
        if {![dict exists $drawn $path]} {
            lappend differences "extra instance $path ([dict get $built $path]) in $final"
        } elseif {![dict exists $built $path]} {
            lappend differences "missing instance $path ([dict get $drawn $path]) in $final"
        } elseif {[dict get $built $path] ne [dict get $drawn $path]} {
            lappend differences "instance $path is [dict get $built $path] in $final\
                and [dict get $drawn $path] in the structural Verilog"
        } else {
            incr matched
        }
    }
    return [dict create differences $differences matched $matched set_aside $aside]
}
