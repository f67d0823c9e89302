proc pin_order_key {name scalar_rank} {
    if {[regexp {^(.*)\[([0-9]+)\]$} $name -> base bit]} {
        return [list 1 $bit $base]
    }
    return [list $scalar_rank 0 $name]
}

set inputs {}
set outputs {}
foreach term [[ord::get_db_block] getBTerms] {
    set name [$term getName]
    switch [$term getIoType] {
        INPUT  { lappend inputs [list [pin_order_key $name 0] $name] }
        OUTPUT { lappend outputs [list [pin_order_key $name 2] $name] }
        default { error "port $name is [$term getIoType], and the pin rule places only inputs and outputs" }
    }
}
if {[llength $inputs] == 0 || [llength $outputs] == 0} {
    error "the pin rule needs inputs and outputs, and found [llength $inputs] and [llength $outputs]"
}

# Inputs go on the left edge and outputs on the right, bottom to top by bit, with a scalar
# input (the carry in) below bit 0 and a scalar output (the carry out) above the top bit.
set_io_pin_constraint -group -order -region left:* \
    -pin_names [lmap pair [lsort -dictionary -index 0 $inputs] {lindex $pair 1}]
set_io_pin_constraint -group -order -region right:* \
    -pin_names [lmap pair [lsort -dictionary -index 0 $outputs] {lindex $pair 1}]
