package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

set scratch [file normalize build/tests/verilog.[pid]]
file delete -force $scratch
file mkdir $scratch

# helpers

proc run {args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        error "[lindex $args 0] is not on PATH"
    }
    if {[catch {exec {*}$args 2>@1} output options]} {
        error "[join $args] failed: $output"
    }
    return $output
}

# Evaluates a Liberty function with Tcl's expr, whose != binds tighter than
# && and && tighter than ||, the order of Liberty's ^, & and |. This keeps
# the expected values apart from the writer's own parser.
proc liberty_value {function inputs vector} {
    set count [llength $inputs]
    foreach input $inputs {
        incr count -1
        set value($input) [expr {($vector >> $count) & 1}]
    }
    set expression [string map {^ != & && | ||} $function]
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {$value(&)} expression
    return [expr $expression]
}

proc minterms {cell output} {
    set inputs [trecs::cell_get $cell inputs]
    set function [dict get [trecs::cell_get $cell function] $output]
    set ones {}
    for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
        if {[liberty_value $function $inputs $vector]} {
            lappend ones $vector
        }
    }
    return $ones
}

# Simulates every vector of every cell and returns, for each cell and
# output, the vectors at which the output is 1. Any other value than 0 or 1
# is returned as it is printed.
proc simulated {verilog cells powered} {
    global scratch
    set lines {"`timescale 1ns / 1ps" "module bench;" "    integer vector;"}
    if {$powered} {
        lappend lines "    wire high = 1'b1;" "    wire low = 1'b0;"
    }
    set body {}
    foreach cell $cells {
        set inputs [trecs::cell_get $cell inputs]
        set outputs [trecs::cell_get $cell outputs]
        set count [llength $inputs]
        lappend lines "    reg \[[expr {$count - 1}]:0\] ${cell}_in;"
        set connections {}
        foreach output $outputs {
            lappend lines "    wire ${cell}_$output;"
            lappend connections ".$output\(${cell}_$output\)"
        }
        set bit $count
        foreach input $inputs {
            incr bit -1
            lappend connections ".$input\(${cell}_in\[$bit\]\)"
        }
        if {$powered} {
            lappend connections .VPWR(high) .VGND(low) .VPB(high) .VNB(low)
        }
        lappend lines "    $cell ${cell}_dut ([join $connections {, }]);"
        set shown [lmap output $outputs {string cat ${cell}_$output}]
        set formats [lrepeat [llength $outputs] %b]
        lappend body \
            "        for (vector = 0; vector < [expr {1 << $count}]; vector = vector + 1) begin" \
            "            ${cell}_in = vector;" \
            "            #1;" \
            "            \$display(\"$cell %0d [join $formats { }]\", vector, [join $shown {, }]);" \
            "        end"
    }
    lappend lines "    initial begin" {*}$body "        \$finish;" "    end" "endmodule"
    set bench [file join $scratch bench.v]
    set channel [open $bench w]
    puts $channel [join $lines \n]
    close $channel

    set defines [expr {$powered ? "-DUSE_POWER_PINS" : ""}]
    set program [file join $scratch bench.vvp]
    run iverilog -g2012 {*}$defines -o $program $verilog $bench
    set ones [dict create]
    foreach cell $cells {
        foreach output [trecs::cell_get $cell outputs] {
            dict set ones $cell $output {}
        }
    }
    set printed 0
    foreach line [split [run vvp -n $program] \n] {
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words 0]
        if {$cell ni $cells} {
            continue
        }
        incr printed
        set vector [lindex $words 1]
        foreach output [trecs::cell_get $cell outputs] value [lrange $words 2 end] {
            if {$value eq "1"} {
                dict set ones $cell $output [list {*}[dict get $ones $cell $output] $vector]
            } elseif {$value ne "0"} {
                dict set ones $cell $output [list {*}[dict get $ones $cell $output] $value@$vector]
            }
        }
    }
    set expected 0
    foreach cell $cells {
        incr expected [expr {1 << [llength [trecs::cell_get $cell inputs]]}]
    }
    if {$printed != $expected} {
        error "the bench printed $printed vectors, not $expected"
    }
    return $ones
}

proc mismatches {verilog powered} {
    set cells [trecs::cell_names]
    set ones [simulated $verilog $cells $powered]
    set wrong {}
    foreach cell $cells {
        foreach output [trecs::cell_get $cell outputs] {
            set got [dict get $ones $cell $output]
            set want [minterms $cell $output]
            if {$got ne $want} {
                lappend wrong "$cell $output: simulated $got, function $want"
            }
        }
    }
    return $wrong
}

proc headers {verilog define} {
    set text [run iverilog -g2012 {*}$define -E -o - $verilog]
    set ports [dict create]
    foreach {all cell list} [regexp -all -inline {module\s+(\w+)\s*\(([^)]*)\);} $text] {
        dict set ports $cell [regexp -all -inline {\w+} $list]
    }
    return $ports
}

proc library {} {
    trecs::load_library
    return [trecs::verilog::write $::scratch/trecs.v cells/library.tcl]
}

# library

test verilog-1.1 {first line says what wrote the file and from what} -setup {
    set path [library]
} -body {
    set channel [open $path]
    set first [gets $channel]
    close $channel
    set first
} -result {// Generated by tcl/write_verilog.tcl from cells/library.tcl. Do not edit.}

test verilog-1.2 {iverilog -g2012 reads the library with and without power pins} -setup {
    set path [library]
} -body {
    run iverilog -g2012 -o $scratch/plain.vvp $path
    run iverilog -g2012 -DUSE_POWER_PINS -o $scratch/powered.vvp $path
    list [file exists $scratch/plain.vvp] [file exists $scratch/powered.vvp]
} -result {1 1}

test verilog-1.3 {ports are outputs, then inputs, then supplies under USE_POWER_PINS} -setup {
    set path [library]
} -body {
    set plain [headers $path {}]
    set powered [headers $path -DUSE_POWER_PINS]
    set wrong {}
    foreach cell [trecs::cell_names] {
        set signals [concat [trecs::cell_get $cell outputs] [trecs::cell_get $cell inputs]]
        if {[dict get $plain $cell] ne $signals} {
            lappend wrong "$cell: [dict get $plain $cell]"
        }
        if {[dict get $powered $cell] ne [concat $signals VPWR VGND VPB VNB]} {
            lappend wrong "$cell powered: [dict get $powered $cell]"
        }
    }
    list [expr {[lsort [dict keys $plain]] eq [lsort [trecs::cell_names]]}] $wrong
} -result {1 {}}

test verilog-1.4 {each cell has supply1 and supply0 supplies without power pins and no specify block} -setup {
    set path [library]
} -body {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cells [llength [trecs::cell_names]]
    list [expr {[regexp -all {supply1 VPWR;} $text] - $cells}] [expr {[regexp -all {supply0 VGND;} $text] - $cells}] \
        [expr {[regexp -all {supply1 VPB;} $text] - $cells}] [expr {[regexp -all {supply0 VNB;} $text] - $cells}] \
        [expr {[regexp -all {`celldefine} $text] - $cells}] [regexp {specify} $text] \
        [regexp -all {`timescale 1ns / 1ps} $text]
} -result {0 0 0 0 0 0 1}

test verilog-1.5 {every cell of the table simulates its function at every input vector} -setup {
    set path [library]
} -body {
    mismatches $path 0
} -result {}

test verilog-1.6 {the same with power pins connected} -setup {
    set path [library]
} -body {
    mismatches $path 1
} -result {}

test verilog-1.7 {write_verilog.tcl writes the same file as the writer} -setup {
    set path [library]
    file delete $scratch/script.v
} -body {
    run tclsh tcl/write_verilog.tcl $scratch/script.v
    set channel [open $scratch/script.v]
    set written [read $channel]
    close $channel
    expr {$written eq [trecs::verilog::text cells/library.tcl]}
} -result 1

test verilog-1.8 {write_verilog.tcl without an output path fails} -body {
    list [catch {exec tclsh tcl/write_verilog.tcl 2>@1} message] $message
} -match glob -result {1 {usage: *}}

# precedence

# Liberty's ^ binds tighter than &, Verilog's the other way round.
test verilog-2.1 {Liberty precedence survives into Verilog} -setup {
    trecs::load_library tests/cases/verilog/precedence.tcl
    set path [trecs::verilog::write $scratch/precedence.v tests/cases/verilog/precedence.tcl]
} -body {
    set ones [simulated $path [trecs::cell_names] 0]
    lmap {cell output} {
        trecs_andxor_1 X trecs_orand_1 X trecs_xoror_1 X trecs_notxor_1 X
        trecs_nested_1 X trecs_halfadder_1 COUT trecs_halfadder_1 SUM
    } {dict get $ones $cell $output}
} -result {{5 6} {3 4 5 6 7} {1 2 3 4 5 7} {0 3} 5 3 {1 2}}

test verilog-2.2 {the test's own evaluator agrees with the hand truth tables} -setup {
    trecs::load_library tests/cases/verilog/precedence.tcl
} -body {
    lmap {cell output} {
        trecs_andxor_1 X trecs_orand_1 X trecs_xoror_1 X trecs_notxor_1 X
        trecs_nested_1 X trecs_halfadder_1 COUT trecs_halfadder_1 SUM
    } {minterms $cell $output}
} -result {{5 6} {3 4 5 6 7} {1 2 3 4 5 7} {0 3} 5 3 {1 2}}

test verilog-2.3 {function outputs are assigned in the order of the outputs} -setup {
    trecs::load_library tests/cases/verilog/precedence.tcl
} -body {
    lsearch -all -inline [split [trecs::verilog::module trecs_halfadder_1] \n] *assign*
} -result {{    assign COUT = A & B;} {    assign SUM = A ^ B;}}

# cells not in the table

test verilog-3.1 {a cell that is not in the table fails} -setup {
    trecs::load_library
} -body {
    trecs::verilog::module trecs_absent_1
} -returnCodes error -result {cell trecs_absent_1 is not in the cell table}

test verilog-3.2 {a library asked with a cell that is not in the table fails and writes nothing} -setup {
    trecs::load_library
    file delete $scratch/absent.v
} -body {
    list [catch {trecs::verilog::write $scratch/absent.v cells/library.tcl {trecs_inv_1 trecs_absent_1}} message] \
        $message [file exists $scratch/absent.v]
} -result {1 {cell trecs_absent_1 is not in the cell table} 0}

test verilog-3.3 {an empty cell table fails} -setup {
    trecs::load_library tests/cases/verilog/empty.tcl
} -body {
    trecs::verilog::text tests/cases/verilog/empty.tcl
} -returnCodes error -result {the cell table tests/cases/verilog/empty.tcl holds no cells}

# garbled functions

foreach {number cell message} {
    1  trecs_unknown_1        {*'A&D': 'D' is not an input of the cell*}
    2  trecs_output_1         {*'A&Y': 'Y' is not an input of the cell*}
    3  trecs_open_1           {*'!(A&B': unbalanced parentheses, '(' has no ')'}
    4  trecs_close_1          {*'!(A&B))': unbalanced parentheses, ')' has no '('}
    5  trecs_trailing_1       {*'A&': operator '&' has no right operand}
    6  trecs_leading_1        {*'|A': operator '|' has no left operand}
    7  trecs_double_1         {*'A^^B': operator '^' has no right operand}
    8  trecs_not_1            {*'A&!': operator '!' has no right operand}
    9  trecs_adjacent_1       {*'A B': expected an operator before 'B'}
    10 trecs_empty_1          {*function of Y '' is empty}
    11 trecs_parens_1         {*'A&()': empty parentheses}
    12 trecs_plus_1           {*'A+B': '+' is not an input name*}
    13 trecs_quote_1          {*''' is not an input name*}
    14 trecs_constant_1       {*'1' is not an input name*}
    15 trecs_unwritten_1      {*output Z has no function}
    16 trecs_input_function_1 {*function given for A, which is not an output*}
    17 trecs_twice_1          {*function of Y is given twice}
    18 trecs_odd_1            {*function is not a list of outputs and expressions}
    19 trecs_supply_1         {*pin VPWR is a supply name}
} {
    test verilog-4.$number "garbled function: $cell fails with its name" -setup {
        trecs::load_library tests/cases/verilog/garbled.tcl
    } -body [list trecs::verilog::module $cell] \
        -returnCodes error -match glob -result "cell $cell: $message"
}

test verilog-4.20 {a garbled cell in the table writes no library} -setup {
    trecs::load_library tests/cases/verilog/garbled.tcl
    file delete $scratch/garbled.v
} -body {
    list [catch {trecs::verilog::write $scratch/garbled.v tests/cases/verilog/garbled.tcl} message] \
        $message [file exists $scratch/garbled.v]
} -match glob -result {1 {cell trecs_unknown_1: *} 0}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
