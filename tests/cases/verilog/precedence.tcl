trecs::cell trecs_andxor_1 {
    sites    3
    inputs   {A B C}
    outputs  {X}
    function {X {A&B^C}}
    widths   {nfet 0.42 pfet 0.42}
}

trecs::cell trecs_orand_1 {
    sites    3
    inputs   {A B C}
    outputs  {X}
    function {X {A|B&C}}
    widths   {nfet 0.42 pfet 0.42}
}

trecs::cell trecs_xoror_1 {
    sites    3
    inputs   {A B C}
    outputs  {X}
    function {X {A^B|C}}
    widths   {nfet 0.42 pfet 0.42}
}

trecs::cell trecs_notxor_1 {
    sites    3
    inputs   {A B}
    outputs  {X}
    function {X {!A^B}}
    widths   {nfet 0.42 pfet 0.42}
}

trecs::cell trecs_nested_1 {
    sites    3
    inputs   {A B C}
    outputs  {X}
    function {X { !( !(A) | (B) )	& C }}
    widths   {nfet 0.42 pfet 0.42}
}

trecs::cell trecs_halfadder_1 {
    sites    3
    inputs   {A B}
    outputs  {COUT SUM}
    function {SUM {A^B} COUT {A&B}}
    widths   {nfet 0.42 pfet 0.42}
}
