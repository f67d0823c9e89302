set width [frame 3]
# widths as trecs::width trecs_inv_1 nfet and trecs::width trecs_inv_1 pfet give them

# nfet and pfet under one gate
rect ndiff 0.21 0.235 0.93 0.885
rect pdiff 0.21 1.485 0.93 2.485
rect poly 0.495 0.105 0.645 2.615
rect nfet 0.495 0.235 0.645 0.885
rect pfethvt 0.495 1.485 0.645 2.485

# sources to the rails
diffusion_contacts ndc 0.27 0.235 0.885
rect li 0.27 0 0.44 0.5
diffusion_contacts pdc 0.27 1.485 2.485
rect li 0.27 2.2 0.44 2.72

# drains joined as Y
diffusion_contacts ndc 0.70 0.335 0.845
diffusion_contacts pdc 0.70 1.55 2.35
rect li 0.70 0.40 0.87 2.36
rect li 0.70 1.0 1.24 1.34
pin Y output 0.70 1.0 1.24 1.34

# gate contact
hint NPC 0 0.975 $width 1.345
poly_contact 0.255 1.075
rect poly 0.205 0.995 0.645 1.325
rect li 0.085 1.075 0.505 1.31
pin A input 0.085 1.075 0.505 1.31
