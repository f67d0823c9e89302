namespace eval trecs::lef {
    variable supplies {VPWR VGND VPB VNB}
    variable runs 0

    # metal1 tracks of the sky130hd platform, and the mcon that lands on li1
    variable offset 0.17
    variable pitch 0.34
    variable cut 0.17

    variable script {
        read_lef {TECHNOLOGY}
        read_lef -library {LEF}
        foreach library [[ord::get_db] getLibs] {
            set units [expr {double([$library getDbUnitsPerMicron])}]
            foreach master [$library getMasters] {
                set site [$master getSite]
                puts [list master [$master getName] [expr {[$master getWidth] / $units}] [expr {[$master getHeight] / $units}] \
                    [expr {$site eq "NULL" ? "none" : [$site getName]}] [$master getType]]
                foreach mterm [$master getMTerms] {
                    set boxes {}
                    foreach box [concat {*}[lmap mpin [$mterm getMPins] {$mpin getGeometry}]] {
                        lappend boxes [[$box getTechLayer] getName] \
                            {*}[lmap dbu [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] {expr {$dbu / $units}}]
                    }
                    puts [list pin [$mterm getName] [$mterm getSigType] [$mterm getIoType] $boxes]
                }
            }
        }
    }
}

# reading through OpenROAD

proc trecs::lef::run_folder {name} {
    variable runs
    set folder [file join $trecs::root build lef runs $name.[pid].[incr runs]]
    file mkdir $folder
    return $folder
}

# The masters of a LEF as OpenROAD reads it after the platform's technology
# LEF: a dict of name to width, height, site, class and pins, each pin a
# list of signal type, IO type and {layer x1 y1 x2 y2 ...} boxes in um.
# Any line that OpenROAD prints other than its INFO lines and the rows fails
# the read, so that every warning about the LEF refuses it.
proc trecs::lef::masters {folder path} {
    variable script
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    trecs::write_file $folder/read.tcl [string map [list TECHNOLOGY $flow/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef \
        LEF [file normalize $path]] $script]
    set log [trecs::run_tool $folder read {openroad -no_init -no_splash -exit read.tcl}]

    set masters [dict create]
    set unexpected {}
    foreach line [split $log \n] {
        switch -regexp -- $line {
            {^master } {
                lassign $line - name width height site class
                dict set masters $name [dict create width $width height $height site $site class $class pins {}]
            }
            {^pin } {
                lassign $line - pin signal io boxes
                dict set masters $name pins $pin [list $signal $io $boxes]
            }
            {^\[INFO } - {^$} {}
            default {
                lappend unexpected $line
            }
        }
    }
    if {[llength $unexpected]} {
        error "openroad, reading $path (log $folder/read.log):\n[join $unexpected \n]"
    }
    return $masters
}

# merge

# Magic's cell LEF cut as text into its header and one block per MACRO, for
# concatenation only. Returns the header and {name place text} blocks.
proc trecs::lef::split_file {path} {
    set text [string trimright [trecs::read_file $path]]
    regsub {\nEND LIBRARY$} $text {} text
    set starts [lmap range [regexp -all -indices -line -inline {^MACRO\M} $text] {lindex $range 0}]
    set blocks {}
    foreach start $starts end [lrange $starts 1 end] {
        set block [string trimright [string range $text $start [expr {$end eq {} ? "end" : $end - 1}]]]
        regexp {^MACRO\s+(\S*)} $block -> name
        lappend blocks [list $name $path:[expr {[regexp -all \n [string range $text 0 $start]] + 1}] $block]
    }

    # OpenROAD warns that NOWIREEXTENSIONATPIN is obsolete since LEF 5.6 and
    # ignores it, so the library header leaves out what Magic writes of it.
    set header [string range $text 0 [expr {[llength $starts] ? [lindex $starts 0] - 1 : "end"}]]
    regsub -all -line {^\s*NOWIREEXTENSIONATPIN\M.*(\n|$)} $header {} header
    return [list [string trimright $header] $blocks]
}

proc trecs::lef::merge {out inputs} {
    if {[llength $inputs] == 0} {
        error "no cell LEF given"
    }
    set table [trecs::cell_names]
    set places [dict create]
    set blocks {}
    set folders [dict create]
    foreach path $inputs {
        dict set folders [file dirname $path] {}
        lassign [split_file $path] header found
        if {![info exists first]} {
            set first [list $path $header]
        } elseif {$header ne [lindex $first 1]} {
            error "$path: header differs from that of [lindex $first 0]"
        }
        foreach block $found {
            lassign $block name place text
            if {[dict exists $places $name]} {
                error "MACRO $name is given twice: $place and [dict get $places $name]"
            }
            dict set places $name $place
            lappend blocks [list [lsearch -exact $table $name] $text]
        }
    }

    set text "# Generated by tcl/write_lef.tcl from Magic's cell LEF in [join [dict keys $folders] {, }]. Do not edit.\n"
    append text [lindex $first 1]\n
    foreach block [lsort -integer -index 0 $blocks] {
        append text [lindex $block 1]\n
    }
    append text "END LIBRARY\n"

    set folder [run_folder merge]
    set masters [masters $folder [trecs::write_file $folder/candidate.lef $text]]
    set problems [check $masters]
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return [trecs::write_file $out $text]
}

# Pins, size, site and class of each macro against the cell table, strays
# first and then in table order.
proc trecs::lef::check {masters} {
    variable supplies
    set table [trecs::cell_names]
    set problems [lmap name [dict keys $masters] {
        if {$name in $table} continue
        string cat "MACRO $name is not a cell of the cell table"
    }]
    foreach name $table {
        if {![dict exists $masters $name]} {
            lappend problems "cell $name has no MACRO in the LEF given"
            continue
        }
        set master [dict get $masters $name]
        set pins [dict keys [dict get $master pins]]
        set expected [concat [trecs::cell_get $name inputs] [trecs::cell_get $name outputs] $supplies]
        set missing [lmap pin $expected {if {$pin in $pins} continue; set pin}]
        set extra [lmap pin $pins {if {$pin in $expected} continue; set pin}]
        if {[llength $missing]} {
            lappend problems "MACRO $name has no [pin_list $missing], which the cell table gives it"
        }
        if {[llength $extra]} {
            lappend problems "MACRO $name has [pin_list $extra], which the cell table does not give it"
        }

        set sites [trecs::cell_get $name sites]
        set width [format %.3f [expr {$sites * $trecs::paint::site_um}]]
        set height [format %.3f $trecs::paint::height_um]
        lassign [lmap key {width height} {format %.3f [dict get $master $key]}] read_width read_height
        if {$read_width ne $width} {
            lappend problems "MACRO $name is $read_width um wide, not the $width um of the $sites sites that the cell table gives it"
        }
        if {$read_height ne $height} {
            lappend problems "MACRO $name is $read_height um high, not the row's $height um"
        }
        foreach {key value} {site unithd class CORE} {
            if {[dict get $master $key] ne $value} {
                lappend problems "MACRO $name has $key [dict get $master $key], not $value"
            }
        }
    }
    return $problems
}

proc trecs::lef::pin_list {pins} {
    return "[expr {[llength $pins] == 1 ? "pin" : "pins"}] [join $pins {, }]"
}

# pin access

# Every signal pin of every macro offers a point on the tracks; returns
# {macro pin layer x y} rows.
proc trecs::lef::pin_access {path} {
    set rows {}
    set missed {}
    dict for {name master} [masters [run_folder pins] $path] {
        dict for {pin data} [dict get $master pins] {
            if {[lindex $data 0] ne "SIGNAL"} {
                continue
            }
            set point [access [lindex $data 2]]
            if {$point eq {}} {
                lappend missed $name/$pin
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

# The first track crossing at which an mcon lies wholly on one li1 box of
# the pin, or at which a metal1 box of the pin holds the crossing; else {}.
proc trecs::lef::access {boxes} {
    variable offset
    variable pitch
    variable cut
    foreach {layer x1 y1 x2 y2} $boxes {
        if {$layer ni {li1 met1}} {
            continue
        }
        set margin [expr {$layer eq "li1" ? $cut / 2.0 : 0.07}]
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
