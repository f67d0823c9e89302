trecs::cell trecs_unknown_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A&D}}
}

trecs::cell trecs_output_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A&Y}}
}

trecs::cell trecs_open_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {!(A&B}}
}

trecs::cell trecs_close_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {!(A&B))}}
}

trecs::cell trecs_trailing_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A&}}
}

trecs::cell trecs_leading_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {|A}}
}

trecs::cell trecs_double_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A^^B}}
}

trecs::cell trecs_not_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A&!}}
}

trecs::cell trecs_adjacent_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A B}}
}

trecs::cell trecs_empty_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {}}
}

trecs::cell trecs_parens_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A&()}}
}

trecs::cell trecs_plus_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A+B}}
}

trecs::cell trecs_quote_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A'&B}}
}

trecs::cell trecs_constant_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A|1}}
}

trecs::cell trecs_unwritten_1 {
    sites 3  inputs {A B}  outputs {Y Z}  widths {nfet 0.42}
    function {Y {A&B}}
}

trecs::cell trecs_input_function_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A&B} A {!B}}
}

trecs::cell trecs_twice_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y {A&B} Y {A|B}}
}

trecs::cell trecs_odd_1 {
    sites 3  inputs {A B}  outputs {Y}  widths {nfet 0.42}
    function {Y}
}

trecs::cell trecs_supply_1 {
    sites 3  inputs {A VPWR}  outputs {Y}  widths {nfet 0.42}
    function {Y {A&VPWR}}
}
