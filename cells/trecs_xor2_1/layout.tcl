set width [frame [trecs::cell_get trecs_xor2_1 sites]]
set wn [trecs::width trecs_xor2_1 nfet]
set wp [trecs::width trecs_xor2_1 pfet]
set ntop [expr {0.235 + $wn}]
set pbottom [expr {2.485 - $wp}]

# A NOR of A and B (gates 1 and 2) feeds an AOI21 (gates 3 to 5), gates in the order B A A B N:
#   nfet  [VGND] B [nor] A [VGND] A [ns] B [X ............] N [VGND]
#   pfet  [nor] B [pn] A [VPWR] A [px] B [VPWR] | [px] N [X]
# The pfet strip breaks after the fourth gate. The gap leaves room for the nor node's
# gate contact on a poly stub left of the fifth gate.
set gates {0.49 0.93 1.36 1.79 2.74}
set contacts {0.19 0.625 1.06 1.49 1.92 2.44 2.87}
lassign $gates g1 g2 g3 g4 g5
lassign $contacts x0 x1 x2 x3 x4 x5 x6
set break_left 2.13
set break_right 2.40

# Horizontal li1 rows, from the bottom: the nor node over the top of the nfet strip, the gate
# contacts, B and X on the y = 1.53 track, and the pfet inner node px on the y = 1.87 track.
# The contacts of the nfet strip sit in one row below the nor row.
set contact_row 0.295
lassign {0.655 0.825} nor_low nor_high
set gate_cut 1.075
lassign {1.445 1.615} track_low track_high
lassign {1.785 1.955} px_low px_high

# diffusion and gates
rect ndiff 0.15 0.235 3.08 $ntop
rect pdiff 0.15 $pbottom $break_left 2.485
rect pdiff $break_right $pbottom 3.08 2.485
gates $gates $ntop $pbottom

# nfet contacts, one per node, below the nor row
foreach x [list $x0 $x2] {
    cut ndc $x $contact_row
    rect li [expr {$x - 0.08}] 0 [expr {$x + 0.25}] [expr {$contact_row + 0.17}]
}
cut ndc $x6 $contact_row
rect li $x6 0 [expr {$x6 + 0.17}] [expr {$contact_row + 0.25}]
cut ndc $x1 0.335
rect li $x1 0.255 [expr {$x1 + 0.17}] $nor_high
foreach x [list $x4 $x5] {
    cut ndc $x $contact_row
}
rect li [expr {$x4 - 0.08}] $contact_row 2.695 [expr {$contact_row + 0.17}]

# pfet contacts above the B row, and the supply contact between the px columns above the px row
set low [expr {max($pbottom + 0.06, $px_low + 0.08)}]
set high [expr {max($pbottom + 0.06, $px_high + 0.25)}]
lassign [diffusion_contacts pdc $x0 $low 2.385] nor_contact
diffusion_contacts pdc $x2 $low 2.425
rect li $x2 2.4 [expr {$x2 + 0.17}] 2.72
diffusion_contacts pdc $x4 $high 2.425
rect li $x4 2.4 [expr {$x4 + 0.17}] 2.72
foreach x [list $x3 $x5] {
    lassign [diffusion_contacts pdc $x $low 2.385] start
    rect li $x $px_low [expr {$x + 0.17}] $start
}
rect li $x3 $px_low [expr {$x5 + 0.17}] $px_high
lassign [diffusion_contacts pdc $x6 [expr {$pbottom + 0.06}] 2.385] start end
rect li [expr {$x6 - 0.065}] $track_low [expr {$x6 + 0.17}] [expr {$end + 0.08}]

# nor node: pfet contacts down the left side, nfet contact, and the row to the stub
rect li 0.085 $nor_low 0.255 [expr {$nor_contact + 0.17}]
rect li 0.085 $nor_low 2.355 $nor_high

# gate contacts in one row between the strips
# The cut band stops 0.3 um short of each side, since kit neighbours hold theirs at other heights.
hint NPC 0.3 [expr {$gate_cut - 0.1}] [expr {$width - 0.3}] [expr {$gate_cut + 0.27}]
set stub 2.185
set b_left [expr {$g1 - 0.065}]
set b_right [expr {$g4 - 0.085}]
poly_contact $b_left $gate_cut y
poly_contact $b_right $gate_cut y
poly_contact 1.065 $gate_cut
poly_contact $stub $gate_cut y
rect poly [expr {$g2 - 0.075}] [expr {$gate_cut - 0.08}] [expr {$g3 + 0.075}] [expr {$gate_cut + 0.25}]
rect poly [expr {$stub - 0.05}] [expr {$gate_cut - 0.08}] [expr {$g5 + 0.075}] [expr {$gate_cut + 0.25}]
rect li $stub $nor_high [expr {$stub + 0.17}] [expr {$gate_cut + 0.25}]

# B gates joined on the track row
foreach x [list $b_left $b_right] {
    rect li $x $gate_cut [expr {$x + 0.17}] $track_high
}
rect li $b_left $track_low [expr {$b_right + 0.17}] $track_high

# X from the nfet strip up beside the stub, then along the track row to the pfet column
rect li 2.525 $contact_row 2.695 $track_high
rect li 2.525 $track_low [expr {$x6 + 0.17}] $track_high

# pins
rect li 0.765 $gate_cut 1.535 1.275
pin A input 0.765 $gate_cut 1.535 1.275
pin B input $b_left $track_low [expr {$b_right + 0.17}] $track_high
pin X output [expr {$x6 - 0.065}] $track_low [expr {$x6 + 0.17}] $track_high
