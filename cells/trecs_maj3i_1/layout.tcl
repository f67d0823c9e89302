set width [frame 7]
set w(n_carry) [trecs::width trecs_maj3i_1 n_carry]
set w(n_rest) [trecs::width trecs_maj3i_1 n_rest]
set w(p_carry) [trecs::width trecs_maj3i_1 p_carry]
set w(p_rest) [trecs::width trecs_maj3i_1 p_rest]

# One diffusion strip per type, gates in the order C B A A B:
#   nfet  [nx] C [Y] B [ng] A [VGND] A [nx] B [VGND]
#   pfet  [px] C [Y] B [pg] A [VPWR] A [px] B [VPWR]
# The two A gates share a poly bar, and the B gates are joined on metal1.
# The carry devices (C and the outer A and B) and the rest (the inner B and A)
# are sized apart, so each strip steps between the two widths at the Y column
# and at the supply column between the A gates.
set gates {0.51 1.19 1.61 2.09 2.52}
set contacts {0.21 0.765 1.74 2.22 2.65}
lassign $gates gc gb1 ga1 ga2 gb2
lassign $contacts nx1 y vgnd nx2 vgnd2
set groups {carry rest rest carry carry}

set ntop(carry) [expr {0.235 + $w(n_carry)}]
set ntop(rest) [expr {0.235 + $w(n_rest)}]
set pbottom(carry) [expr {2.485 - $w(p_carry)}]
set pbottom(rest) [expr {2.485 - $w(p_rest)}]
set ntop(high) [expr {max($ntop(carry), $ntop(rest))}]
set ntop(low) [expr {min($ntop(carry), $ntop(rest))}]
set pbottom(low) [expr {min($pbottom(carry), $pbottom(rest))}]
set pbottom(high) [expr {max($pbottom(carry), $pbottom(rest))}]

# Each step lies 0.25 um past the wider device's gate (poly.7), and so at
# least 0.075 um from the narrower one's (poly.4). The two A gates stand
# 0.33 um apart to leave room for both, and their step moves to the side of
# the narrower device.
set ystep 0.85
set end [expr {$vgnd2 + 0.23}]
foreach type {n p} {
    if {$w(${type}_rest) > $w(${type}_carry)} {
        set astep($type) [expr {$ga1 + 0.325}]
    } else {
        set astep($type) [expr {$ga2 - 0.325}]
    }
}
rect ndiff 0.15 0.235 $ystep $ntop(carry)
rect ndiff $ystep 0.235 $astep(n) $ntop(rest)
rect ndiff $astep(n) 0.235 $end $ntop(carry)
rect pdiff 0.15 $pbottom(carry) $ystep 2.485
rect pdiff $ystep $pbottom(rest) $astep(p) 2.485
rect pdiff $astep(p) $pbottom(carry) $end 2.485
set ntops {}
set pbottoms {}
foreach group $groups {
    lappend ntops $ntop($group)
    lappend pbottoms $pbottom($group)
}
gates $gates $ntops $pbottoms

# Gate contact row between the strips, centred on the 1.19 um track where it
# can be. A poly contact keeps 0.19 um from n diffusion (licon.14) and
# 0.235 um from p diffusion (licon.9 with psdm.5a), so wide pfets push the
# row down by up to 0.025 um.
set row [expr {min(1.105, round(($pbottom(low) - 0.405) * 200) / 200.0)}]
if {$row < $ntop(high) + 0.19} {
    fail "no room for the gate contact row between n diffusion at $ntop(high) um and p diffusion at $pbottom(low) um"
}
set low [expr {$row - 0.08}]
set high [expr {$row + 0.25}]

# Contact columns keep 0.17 um of li from the pins and pads of the gate row
# at every width, so their cuts stop short of the row on wide devices. A
# column beside a step takes the narrower strip.
set ncut [expr {$low - 0.25}]
set pcut [expr {$high + 0.25}]
foreach x $contacts group {carry low low carry carry} {
    set nlimit($x) [expr {min($ntop($group) - 0.04, $ncut)}]
}
foreach x $contacts group {carry high high carry carry} {
    set plimit($x) [expr {max($pbottom($group) + 0.04, $pcut)}]
}

# nfet contacts, the supply columns reaching the rail
foreach x [list $vgnd $vgnd2] {
    set cuts [diffusion_contacts ndc $x 0.275 $nlimit($x)]
    rect li $x 0 [expr {$x + 0.17}] [lindex $cuts 0]
}
foreach x [list $nx1 $y $nx2] {
    diffusion_contacts ndc $x 0.335 $nlimit($x) low
}

# pfet contacts
foreach x [list $vgnd $vgnd2] {
    set cuts [diffusion_contacts pdc $x $plimit($x) 2.445]
    rect li $x [lindex $cuts 1] [expr {$x + 0.17}] 2.72
}
foreach x [list $nx1 $y $nx2] {
    diffusion_contacts pdc $x $plimit($x) 2.385 high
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
# The cut band stops 0.3 um short of each side, since kit neighbours hold theirs at other heights.
hint NPC 0.3 [expr {$row - 0.1}] [expr {$width - 0.3}] [expr {$row + 0.27}]
foreach x [list $gc $gb1 $gb2] {
    poly_contact [expr {$x - 0.085}] $row y
}
poly_contact $vgnd $row y
rect poly [expr {$ga1 - 0.075}] $low [expr {$ga2 + 0.075}] $high

# B gates joined on the metal1 track above the one that crosses the gate contacts
# The strap is 0.14 um high between its contacts, so that A's via on the track below
# keeps 0.14 um from it. The first B gate rises to it on li, which has no contact
# column beside it. The second has contact columns on both sides, so its via
# sits on the gate contact and metal1 rises instead.
set track 1.53
set bus 1.445
set left [expr {$gb1 - 0.085}]
rect li $left $low [expr {$left + 0.17}] [expr {$bus + 0.17}]
mcon $left $bus
set left [expr {$gb2 - 0.085}]
mcon $left $row
rect metal1 [expr {$left - 0.06}] [expr {$row - 0.03}] [expr {$left + 0.23}] $track
rect metal1 [expr {$gb1 - 0.145}] [expr {$track - 0.07}] [expr {$gb2 + 0.145}] [expr {$track + 0.07}]

# output column, with a via on the 0.85 um track, below the row that A and C are reached on
# The via's metal1 grows downwards to the minimum area, towards the nx strap, so that a
# wire on the 1.19 um track still passes above it.
rect li $y 0.3 [expr {$y + 0.17}] 2.4
mcon $y 0.765
rect metal1 [expr {$y - 0.06}] 0.675 [expr {$y + 0.23}] 0.965

# pins
rect li 0.22 $low 0.595 $high
pin C input 0.22 $low 0.595 $high
pin B input [expr {$gb1 - 0.085}] $low [expr {$gb1 + 0.085}] $high
rect li $vgnd $low 1.955 $high
pin A input $vgnd $low 1.955 $high
pin Y output $y 1.2 [expr {$y + 0.17}] 1.5
