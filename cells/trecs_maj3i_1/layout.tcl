set width [frame 7]
set wn [trecs::width trecs_maj3i_1 nfet]
set wp [trecs::width trecs_maj3i_1 pfet]
set ntop [expr {0.235 + $wn}]
set pbottom [expr {2.485 - $wp}]

# One diffusion strip per type, gates in the order C B A A B:
#   nfet  [nx] C [Y] B [ng] A [VGND] A [nx] B [VGND]
#   pfet  [px] C [Y] B [pg] A [VPWR] A [px] B [VPWR]
# The two A gates share a poly bar, and the B gates are joined on metal1.
set gates {0.51 1.19 1.61 2.04 2.47}
set contacts {0.21 0.765 1.74 2.17 2.60}

# diffusion and gates
rect ndiff 0.15 0.235 2.83 $ntop
rect pdiff 0.15 $pbottom 2.83 2.485
gates $gates $ntop $pbottom

# nfet contacts, the supply columns reaching the rail
lassign $contacts nx1 y vgnd nx2 vgnd2
foreach x [list $vgnd $vgnd2] {
    diffusion_contacts ndc $x 0.275 [expr {$ntop - 0.04}]
    rect li $x 0 [expr {$x + 0.17}] 0.3
}
foreach x [list $nx1 $y $nx2] {
    diffusion_contacts ndc $x 0.335 [expr {$ntop - 0.04}] low
}

# pfet contacts
foreach x [list $vgnd $vgnd2] {
    diffusion_contacts pdc $x [expr {$pbottom + 0.04}] 2.445
    rect li $x 2.4 [expr {$x + 0.17}] 2.72
}
foreach x [list $nx1 $y $nx2] {
    diffusion_contacts pdc $x [expr {$pbottom + 0.04}] 2.385 high
}

# inner nodes strapped on metal1 over each strip
# The nx strap is 0.14 um high between its contacts and keeps only the spacing from the rail,
# so that the output's via on the 0.85 um track clears it.
mcon $nx1 0.41
mcon $nx2 0.41
rect metal1 $nx1 0.38 [expr {$nx2 + 0.17}] 0.52
mcon $nx1 2.14
mcon $nx2 2.14
rect metal1 [expr {$nx1 - 0.03}] 2.11 [expr {$nx2 + 0.2}] 2.34

# gate contacts in one row between the strips, the A bar's over the VGND column
set row [expr {max($ntop + 0.205, 1.105)}]
# The cut band stops 0.3 um short of each side, since kit neighbours hold theirs at other heights.
hint NPC 0.3 [expr {$row - 0.1}] [expr {$width - 0.3}] [expr {$row + 0.27}]
lassign $gates gc gb1 ga1 ga2 gb2
foreach x [list $gc $gb1 $gb2] {
    poly_contact [expr {$x - 0.085}] $row y
}
poly_contact $vgnd $row y
rect poly [expr {$ga1 - 0.075}] [expr {$row - 0.08}] [expr {$ga2 + 0.075}] [expr {$row + 0.25}]

# B gates joined on the metal1 track above the one that crosses the gate contacts
# The strap is 0.14 um high between its contacts, so that A's via on the track below
# keeps 0.14 um from it.
set track [expr {0.17 + 0.34 * (floor(($row + 0.085 - 0.17) / 0.34 + 1e-6) + 1)}]
set bus [expr {round(($track - 0.085) * 200) / 200.0}]
foreach x [list $gb1 $gb2] {
    set left [expr {$x - 0.085}]
    rect li $left [expr {$row - 0.08}] [expr {$left + 0.17}] [expr {$bus + 0.17}]
    mcon $left $bus
}
rect metal1 [expr {$gb1 - 0.145}] [expr {$track - 0.07}] [expr {$gb2 + 0.145}] [expr {$track + 0.07}]

# output column, with a via on the 0.85 um track, below the row that A and C are reached on
# The via's metal1 grows downwards to the minimum area, towards the nx strap, so that a
# wire on the 1.19 um track still passes above it.
rect li $y 0.3 [expr {$y + 0.17}] 2.4
mcon $y 0.765
rect metal1 [expr {$y - 0.06}] 0.675 [expr {$y + 0.23}] 0.965

# pins
set low [expr {$row - 0.08}]
set high [expr {$row + 0.25}]
rect li 0.22 $low 0.595 $high
pin C input 0.22 $low 0.595 $high
pin B input [expr {$gb1 - 0.085}] $low [expr {$gb1 + 0.085}] $high
rect li $vgnd $low 1.955 $high
pin A input $vgnd $low 1.955 $high
pin Y output $y 1.2 [expr {$y + 0.17}] 1.5
