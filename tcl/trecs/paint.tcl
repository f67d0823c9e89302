namespace eval trecs::paint {
    variable units_per_um 200
    variable site_um 0.46
    variable height_um 2.72
    variable port_order {}
}

# names the deepest layout.tcl line that led to the error
proc trecs::paint::fail {message} {
    for {set level [info frame]} {$level > 0} {incr level -1} {
        set frame [info frame $level]
        if {[dict exists $frame file] && [file tail [dict get $frame file]] eq "layout.tcl"} {
            set path [file split [dict get $frame file]]
            set message "[file join {*}[lrange $path end-2 end]]:[dict get $frame line]: $message"
            break
        }
    }
    error $message
}

proc trecs::paint::units {um} {
    variable units_per_um
    if {![string is double -strict $um]} {
        fail "'$um' is not a length in um"
    }
    set value [expr {$um * $units_per_um}]
    set whole [expr {round($value)}]
    if {abs($value - $whole) > 1e-6} {
        fail "$um um is off the 0.005 um grid"
    }
    return $whole
}

proc trecs::paint::box {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty box $x1 $y1 $x2 $y2"
    }
    magic::box values [units $x1] [units $y1] [units $x2] [units $y2]
}

# Magic only logs a layer name it does not know and paints nothing, so the name is checked first.
proc trecs::paint::known_layer {layer} {
    if {[magic::tech layers $layer] eq ""} {
        fail "unknown layer $layer"
    }
}

proc trecs::paint::rect {layer x1 y1 x2 y2} {
    known_layer $layer
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc trecs::paint::gates {xs ntop pbottom} {
    foreach name {ntop pbottom} {
        set edges [set $name]
        if {[llength $edges] == 1} {
            set $name [lrepeat [llength $xs] $edges]
        } elseif {[llength $edges] != [llength $xs]} {
            fail "$name holds [llength $edges] figures for [llength $xs] gates"
        }
    }
    foreach x $xs top $ntop bottom $pbottom {
        set left [expr {$x - 0.075}]
        set right [expr {$x + 0.075}]
        rect poly $left 0.105 $right 2.615
        rect nfet $left 0.235 $right $top
        rect pfethvt $left $bottom $right 2.485
    }
}

# contacts and vias

proc trecs::paint::cut {layer x y} {
    rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc trecs::paint::mcon {x y} {
    cut mcon $x $y
    rect li $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect metal1 [expr {$x - 0.06}] [expr {$y - 0.03}] [expr {$x + 0.23}] [expr {$y + 0.2}]
}

proc trecs::paint::diffusion_contacts {type x y1 y2 {align center}} {
    set count [expr {int(floor(($y2 - $y1 - 0.17) / 0.34 + 1e-6)) + 1}]
    if {$count < 1} {
        fail "no room for a contact between $y1 and $y2"
    }
    set span [expr {($count - 1) * 0.34 + 0.17}]
    set start [dict get [dict create \
        center [expr {round(($y1 + ($y2 - $y1 - $span) / 2.0) * 200) / 200.0}] \
        low $y1 \
        high [expr {$y2 - $span}]] $align]
    for {set i 0} {$i < $count} {incr i} {
        cut $type $x [expr {$start + $i * 0.34}]
    }
    rect li $x [expr {$start - 0.08}] [expr {$x + 0.17}] [expr {$start + $span + 0.08}]
    return [list $start [expr {$start + $span}]]
}

# The li1 pad reaches 0.08 um past the cut along the axis given, which li.5 asks for in one direction.
proc trecs::paint::poly_contact {x y {axis x}} {
    cut pc $x $y
    rect poly [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    if {$axis eq "x"} {
        rect li [expr {$x - 0.08}] $y [expr {$x + 0.25}] [expr {$y + 0.17}]
    } else {
        rect li $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    }
}

# row frame

proc trecs::paint::frame {sites} {
    variable site_um
    variable height_um
    set width [expr {$sites * $site_um}]

    rect nwell -0.19 1.305 [expr {$width + 0.19}] 2.91
    rect metal1 0 -0.24 $width 0.24
    rect metal1 0 [expr {$height_um - 0.24}] $width [expr {$height_um + 0.24}]
    rect li 0 -0.085 $width 0.085
    rect li 0 [expr {$height_um - 0.085}] $width [expr {$height_um + 0.085}]

    # rail vias, one per site
    for {set i 0} {$i < $sites} {incr i} {
        set x [expr {$i * $site_um + 0.145}]
        cut mcon $x -0.085
        cut mcon $x [expr {$height_um - 0.085}]
    }

    label_port VGND metal1 0 -0.24 $width 0.24 inout ground 1
    label_port VPWR metal1 0 [expr {$height_um - 0.24}] $width [expr {$height_um + 0.24}] inout power 1
    label_port VPB nwell 0.145 [expr {$height_um - 0.085}] 0.315 [expr {$height_um + 0.085}] inout power 0
    label_port VNB pwell 0.145 -0.085 0.315 0.085 inout ground 0

    # Implants, threshold adjust and the cell marker span the whole width as in the kit's rows,
    # so that abutting cells merge them instead of leaving slivers under the spacing rules.
    hint NSDM 0 -0.19 $width 1.015
    hint PSDM 0 1.355 $width 2.91
    hint HVTP 0 1.25 $width 2.72
    hint STDCELL 0 0 $width $height_um

    box 0 0 $width $height_um
    magic::property FIXED_BBOX "0 0 [units $width] [units $height_um]"
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"
    return $width
}

proc trecs::paint::hint {layer x1 y1 x2 y2} {
    set name MASKHINTS_$layer
    set rects [magic::property $name]
    lappend rects [units $x1] [units $y1] [units $x2] [units $y2]
    magic::property $name [join $rects]
}

# labels

proc trecs::paint::label_port {name layer x1 y1 x2 y2 direction {use signal} {abutment 0}} {
    known_layer $layer
    box $x1 $y1 $x2 $y2
    if {$layer eq "pwell"} {
        magic::paint pwell
    }
    magic::label $name FreeSans 0 0 0 0 c $layer
    variable port_order
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        fail "port $name is not on the schematic's .subckt line ($port_order)"
    }
    magic::select area label
    magic::port make [expr {$index + 1}]
    magic::port class [dict get {input input output output inout bidirectional} $direction]
    magic::port use $use
    if {$abutment} {
        magic::port shape abutment
    }
    magic::select clear
}

proc trecs::paint::pin {name direction x1 y1 x2 y2} {
    label_port $name li $x1 $y1 $x2 $y2 $direction
}
