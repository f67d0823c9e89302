# Widths are in um and must lie on the ladder of both model sets.

trecs::cell trecs_inv_1 {
    sites    3
    inputs   {A}
    outputs  {Y}
    function {Y {!A}}
    widths   {nfet 0.65 pfet 1.0}
}

trecs::cell trecs_xor2_1 {
    sites    7
    inputs   {A B}
    outputs  {X}
    function {X {A^B}}
    widths   {nfet 0.42 pfet 0.64}
}

trecs::cell trecs_ha_1 {
    sites    12
    inputs   {A B}
    outputs  {COUT SUM}
    function {COUT {A&B} SUM {A^B}}
    widths   {nfet 0.42 pfet 0.64}
}

# One width per group of the carry sizing sweep, chosen in reports/sizing.md.
trecs::cell trecs_maj3i_1 {
    sites    7
    inputs   {A B C}
    outputs  {Y}
    function {Y {!((A&B)|(A&C)|(B&C))}}
    widths   {n_carry 0.42 n_rest 0.42 p_carry 0.64 p_rest 0.42}
}
