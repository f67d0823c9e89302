# Supplies are connected before the instances are marked, because global_connect skips
# an instance that is marked dont_touch.
source [file join [file dirname [info script]] supplies.tcl]

set block [ord::get_db_block]

set instances 0
foreach instance [$block getInsts] {
    if {[string match trecs_* [[$instance getMaster] getName]]} {
        $instance setDoNotTouch 1
        incr instances
    }
}
if {$instances == 0} {
    error "[$block getName] has no TRECS instance to keep"
}

set nets 0
foreach net [$block getNets] {
    if {[$net getSigType] eq "SIGNAL"} {
        $net setDoNotTouch 1
        incr nets
    }
}

puts "dont_touch: $instances TRECS instances and $nets signal nets"
