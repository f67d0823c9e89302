trecs::cell trecs_probe_1 {
    sites    3
    inputs   {A}
    outputs  {Y}
    function {Y {!A}}
    widths   {nfet 0.42 pfet 0.42}
}
