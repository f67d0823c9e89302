# Y names B, and no value of B changes it.

trecs::cell trecs_redundant_1 {
    sites    3
    inputs   {A B}
    outputs  {Y}
    function {Y {(A&B)|(A&!B)}}
    widths   {nfet 0.42 pfet 0.42}
}
