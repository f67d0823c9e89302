set width [frame [trecs::cell_get trecs_ha_1 sites]]
set wn [trecs::width trecs_ha_1 nfet]
set wp [trecs::width trecs_ha_1 pfet]
set ntop [expr {0.235 + $wn}]
set pbottom [expr {2.485 - $wp}]
if {$width < 5.52} {
    error "trecs_ha_1 is drawn over 12 sites, but the cell table gives it [expr {round($width / 0.46)}]"
}

# Gates C B A A B G S, each over one nfet and one pfet:
#   nfet  [COUT] C [VGND] | [gn] B [ng] A [VGND] | [np] A [VGND] B [np] G [pn] | [VGND] S [SUM]
#   pfet  [COUT] C [VPWR] B [gn] A [VPWR] A [pp] B [pn] G [VPWR] S [SUM]
# The two middle A gates share a poly bar across the break in the nfet strips.
set gates {0.475 1.425 1.855 3.105 3.535 3.965 4.915}
lassign $gates gc gb1 ga1 ga2 gb2 gg gs

# Inner nets run on li1 in four lanes: one over the nfets, the gate contact row and two
# under the pfets. Each diffusion has a single contact at the end of the strip that faces
# its rail, so that the lanes pass over every contact at any width from 0.42 um.
# The gate contacts sit 0.025 um under the 1.19 um track to keep 0.235 um from a 1.0 um
# pfet (licon.9). The VGND contacts sit 0.04 um lower than the others, because other
# nets' lanes cross them.
# An nfet wider than 0.655 um comes within 0.19 um of the gate contacts (licon.14), and
# one wider than 0.73 um within 0.34 um of the well (diff/tap.9). Such nfets need folding.
set nlane {0.74 0.91}
set row 1.08
set row_top [expr {$row + 0.17}]
set plane {1.445 1.615}
set plane2 {1.785 1.955}

# diffusion and gates
foreach {left right} {0.135 0.815 1.085 2.195 2.765 4.305 4.575 5.255} {
    rect ndiff $left 0.235 $right $ntop
}
rect pdiff 0.135 $pbottom 5.255 2.485
gates $gates $ntop $pbottom

# supply contacts
foreach x {0.605 1.985 3.235 4.615} {
    diffusion_contacts ndc $x 0.295 0.465
    rect li $x 0 [expr {$x + 0.17}] 0.295
}
foreach x {0.605 1.125 1.985 2.805 4.095 4.615} {
    diffusion_contacts pdc $x 2.205 2.375
    rect li $x 2.375 [expr {$x + 0.17}] 2.72
}

# signal contacts
foreach x {0.175 1.125 2.805 3.665 4.095 5.045} {
    diffusion_contacts ndc $x 0.335 0.505
}
foreach x {0.175 1.555 3.665 5.045} {
    diffusion_contacts pdc $x 2.205 2.375
}

# gate contacts
hint NPC 0.3 [expr {$row - 0.1}] [expr {$width - 0.3}] [expr {$row + 0.27}]
set bar_bottom [expr {$row - 0.08}]
set bar_top [expr {$row + 0.25}]
poly_contact 0.605 $row
rect poly [expr {$gc - 0.075}] $bar_bottom 0.605 $bar_top
poly_contact [expr {$gb1 - 0.085}] $row
rect poly [expr {$ga1 - 0.075}] $bar_bottom [expr {$ga2 + 0.075}] $bar_top
poly_contact 2.045 $row
poly_contact [expr {$gb2 - 0.085}] $row
poly_contact 3.95 $row
poly_contact 4.615 $row
rect poly 4.835 $bar_bottom [expr {$gs + 0.075}] $bar_top

# outputs
rect li 0.085 0.255 0.345 2.455
rect li 5.045 0.255 5.355 2.455

# gn to gates C and G
rect li 1.125 0.585 1.295 [lindex $nlane 1]
rect li 0.605 [lindex $nlane 0] 1.295 [lindex $nlane 1]
rect li 0.605 [lindex $nlane 0] 0.775 [lindex $plane2 1]
rect li 1.555 [lindex $plane2 0] 1.725 2.125
rect li 0.605 [lindex $plane2 0] 3.495 [lindex $plane2 1]
rect li 3.325 [lindex $plane 0] 3.495 [lindex $plane2 1]
rect li 3.325 [lindex $plane 0] 4.12 [lindex $plane 1]
rect li 3.95 $row_top 4.12 [lindex $plane 0]

# pn to gate S
rect li 3.665 [lindex $plane2 0] 3.835 2.125
rect li 3.665 [lindex $plane2 0] 4.785 [lindex $plane2 1]
rect li 4.095 0.585 4.265 [lindex $nlane 1]
rect li 4.095 [lindex $nlane 0] 4.785 [lindex $nlane 1]
rect li 4.615 [lindex $nlane 0] 4.785 [lindex $plane2 1]

# np under gate B
rect li 2.805 0.585 2.975 [lindex $nlane 1]
rect li 3.665 0.585 3.835 [lindex $nlane 1]
rect li 2.805 [lindex $nlane 0] 3.835 [lindex $nlane 1]

# B goes round the A contact through the lane over the nfets, then along the row to its
# pin on the 1.19 um track.
rect li 1.26 $row 1.635 $row_top
rect li 1.465 [lindex $nlane 0] 1.635 $row_top
rect li 1.465 [lindex $nlane 0] 2.635 [lindex $nlane 1]
rect li 2.465 [lindex $nlane 0] 2.635 $row_top
rect li 2.465 $row 3.7 1.275

# A to the first pfet lane
rect li 2.045 $row_top 2.215 [lindex $plane 0]
rect li 0.945 [lindex $plane 0] 3.155 [lindex $plane 1]

# pins
pin A input 0.945 [lindex $plane 0] 3.155 [lindex $plane 1]
pin B input 2.465 $row 3.7 1.275
pin COUT output 0.085 0.255 0.345 2.455
pin SUM output 5.045 0.255 5.355 2.455
