set width [frame 3]
set wn [trecs::width trecs_inv_1 nfet]
set wp [trecs::width trecs_inv_1 pfet]
set ntop [expr {0.235 + $wn}]
set pbottom [expr {2.485 - $wp}]

# Magic's DRC fails an nfet wider than 0.65 um on licon.14, and a pfet wider than 1.0 um
# on diff/tap.8, li.3 and licon.9, so wider devices are refused here.
if {$wn > 0.65 || $wp > 1.0} {
    error "trecs_inv_1 is drawn for an nfet of at most 0.65 um and a pfet of at most 1.0 um, not $wn um and $wp um"
}

# devices under one gate
rect ndiff 0.21 0.235 0.93 $ntop
rect pdiff 0.21 $pbottom 0.93 2.485
gates 0.57 $ntop $pbottom

# sources to the rails
diffusion_contacts ndc 0.27 0.275 [expr {$ntop - 0.04}]
rect li 0.27 0 0.44 0.5
diffusion_contacts pdc 0.27 [expr {$pbottom + 0.04}] 2.445
rect li 0.27 2.2 0.44 2.72

# drains joined as Y
# The nfet drain contacts start 0.1 um up the diffusion, so that their li1 keeps 0.17 um from the rail's.
diffusion_contacts ndc 0.70 0.335 [expr {$ntop - 0.04}]
diffusion_contacts pdc 0.70 [expr {$pbottom + 0.065}] 2.35
rect li 0.70 0.40 0.87 2.36
rect li 0.70 1.0 1.24 1.34
pin Y output 0.70 1.0 1.24 1.34

# gate contact
hint NPC 0 0.975 $width 1.345
poly_contact 0.255 1.075
rect poly 0.205 0.995 0.645 1.325
rect li 0.085 1.075 0.505 1.31
pin A input 0.085 1.075 0.505 1.31
