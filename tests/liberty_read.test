package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

set cases tests/cases/liberty
set kit_slews {0.01 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5}
set kit_loads {0.0005 0.0013017 0.0033887 0.0088218 0.0229662 0.0597886 0.1556496}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc good {} {
    return [trecs::liberty::read_file $::cases/good.lib]
}

proc arcs {library cell pin} {
    lmap timing [dict get $library cells $cell pins $pin timing] {
        list [dict get $timing related_pin] [dict get $timing timing_sense] [dict get $timing timing_type] \
            [lsort [dict keys [dict get $timing tables]]]
    }
}

proc table {library cell pin related kind} {
    foreach timing [dict get $library cells $cell pins $pin timing] {
        if {$related in [dict get $timing related_pin]} {
            return [dict get $timing tables $kind]
        }
    }
    error "no $kind from $related to $cell/$pin"
}

# a library in the project's layout

test liberty_read-1.1 {the library's name, units and cells} -body {
    set library [good]
    list [dict get $library name] [dict get $library time_unit] [dict get $library capacitive_load_unit] \
        [dict keys [dict get $library cells]]
} -result {trecs__tt_025C_1v80 1ns {1.0 pf} {trecs_inv_1 trecs_maj3i_1}}

test liberty_read-1.2 {pins with direction and function, supplies left out} -body {
    set library [good]
    dict for {pin values} [dict get $library cells trecs_maj3i_1 pins] {
        lappend found $pin [dict get $values direction] [dict get $values function]
    }
    set found
} -result {A input {} B input {} C input {} Y output {!((A&B) | (A&C) | (B&C))}}

test liberty_read-1.3 {each timing group with its related pin, sense, type and four tables} -body {
    arcs [good] trecs_maj3i_1 Y
} -result [list \
    {A negative_unate combinational {cell_fall cell_rise fall_transition rise_transition}} \
    {B negative_unate combinational {cell_fall cell_rise fall_transition rise_transition}} \
    {C negative_unate combinational {cell_fall cell_rise fall_transition rise_transition}}]

test liberty_read-1.4 {indices are read as numbers, slew then load} -body {
    set found [table [good] trecs_inv_1 Y A cell_rise]
    list [expr {[dict get $found index_1] eq $kit_slews}] [expr {[dict get $found index_2] eq $kit_loads}]
} -result {1 1}

# Entries read arc, table, row and column, so a transposed table would
# give 0.1234 where 0.1243 is expected.
test liberty_read-1.5 {values are rows along index_1, each along index_2} -body {
    set found [dict get [table [good] trecs_inv_1 Y A cell_fall] values]
    list [llength $found] [lsort -unique [lmap row $found {llength $row}]] \
        [lindex $found 3 2] [lindex $found 2 3] [lindex $found 0 0] [lindex $found 6 6]
} -result {7 7 0.1243 0.1234 0.1211 0.1277}

test liberty_read-1.6 {the tables of each arc are its own} -body {
    set library [good]
    lmap {related kind} {A cell_rise B cell_fall C rise_transition C fall_transition} {
        lindex [dict get [table $library trecs_maj3i_1 Y $related $kind] values] 0 0
    }
} -result {0.2111 0.3211 0.4311 0.4411}

test liberty_read-1.7 {area and pin capacitance are numbers} -body {
    set library [good]
    list [dict get $library cells trecs_inv_1 area] [dict get $library cells trecs_inv_1 pins A capacitance] \
        [dict get $library cells trecs_inv_1 pins Y max_capacitance]
} -result {3.7536 0.0012 0.1556496}

test liberty_read-1.8 {a timing group with no timing_type is combinational} -body {
    set text [string map {{timing_type : "combinational";} {}} [contents $cases/inv.lib]]
    set library [trecs::liberty::read_text $text inline.lib]
    dict get [lindex [dict get $library cells trecs_inv_1 pins Y timing] 0] timing_type
} -result combinational

# the kit's layout

test liberty_read-2.1 {the kit's maj3_1 with the kit's header reads} -body {
    set library [trecs::liberty::read_file tests/fixtures/liberty/sky130_fd_sc_hd__maj3_1.lib]
    list [dict get $library name] [dict keys [dict get $library cells]] \
        [arcs $library sky130_fd_sc_hd__maj3_1 X]
} -result {sky130_fd_sc_hd__tt_025C_1v80 sky130_fd_sc_hd__maj3_1 {{A positive_unate combinational {cell_fall cell_rise fall_transition rise_transition}} {B positive_unate combinational {cell_fall cell_rise fall_transition rise_transition}} {C positive_unate combinational {cell_fall cell_rise fall_transition rise_transition}}}}

test liberty_read-2.2 {the kit's entries, and its grid of 0.1224740 found at 0.1224745} -body {
    set library [trecs::liberty::read_file tests/fixtures/liberty/sky130_fd_sc_hd__maj3_1.lib]
    set rise [table $library sky130_fd_sc_hd__maj3_1 X A cell_rise]
    set fall [table $library sky130_fd_sc_hd__maj3_1 X A cell_fall]
    list [lindex [dict get $fall values] 0 0] [lindex [dict get $rise values] 6 6] \
        [trecs::liberty::table_at $rise {0.1224745 0.0088218} rise]
} -result {0.3016484 1.3738887 0.2132049}

# refused files

foreach {number file message} {
    1  unbalanced_open.lib      {1: group library (trecs_cases) has no closing brace}
    2  unbalanced_close.lib     "39: '\}' closes no group"
    3  short_values.lib         {32: cell_rise of trecs_inv_1/Y from A holds 3 values, not 2 x 2 = 4}
    4  long_values.lib          {32: cell_rise of trecs_inv_1/Y from A holds 5 values, not 2 x 2 = 4}
    5  uneven_rows.lib          {32: cell_rise of trecs_inv_1/Y from A has a row of 3 values, not 2}
    6  missing_index.lib        {29: cell_rise of trecs_inv_1/Y from A has no index_2}
    7  extra_index.lib          {32: cell_rise of trecs_inv_1/Y from A has index_3, and its template del_1_2_2 has 2 variables}
    8  falling_index.lib        {30: index_1 of cell_rise of trecs_inv_1/Y from A does not rise (0.1224745 then 0.0531329)}
    9  garbled_number.lib       {32: '0.11z2' in the values of cell_rise of trecs_inv_1/Y from A is not a number}
    10 unknown_template.lib     {29: cell_rise of trecs_inv_1/Y from A uses template del_1_3_3, which the library does not define}
    11 duplicate_cell.lib       {38: cell trecs_inv_1 is given twice (first at line 10)}
    12 duplicate_pin.lib        {16: pin A of cell trecs_inv_1 is given twice (first at line 12)}
    13 duplicate_table.lib      {29: cell_fall of trecs_inv_1/Y from A is given twice}
    14 duplicate_timing.lib     {36: cell trecs_inv_1 has two timing groups from A to Y with the same type, sense and when (first at line 19)}
    15 duplicate_attribute.lib  {22: timing_sense is given twice in timing () (first at line 21)}
    16 no_related_pin.lib       {19: a timing group of trecs_inv_1/Y has no related_pin}
} {
    test liberty_read-3.$number "$file is refused with its line" -body [list trecs::liberty::read_file $cases/$file] \
        -returnCodes error -result "$cases/$file:$message"
}

test liberty_read-3.17 {a missing file is refused} -body {
    trecs::liberty::read_file $cases/absent.lib
} -returnCodes error -result {Liberty file tests/cases/liberty/absent.lib does not exist}

test liberty_read-3.18 {a folder is refused as a missing file} -body {
    trecs::liberty::read_file $cases
} -returnCodes error -result {Liberty file tests/cases/liberty does not exist}

# refused text

foreach {number text message} {
    1  {}                                          {inline.lib holds 0 library groups, not one}
    2  {library (a) { } library (b) { }}           {inline.lib holds 2 library groups, not one}
    3  {time_unit : "1ns"; library (a) { }}        {inline.lib:1: time_unit stands outside the library group}
    4  "library (a) {\n time_unit : \"1ns }"       {inline.lib:2: a string with no closing quote}
    5  "library (a) {\n /* note }"                 {inline.lib:2: a comment with no closing */}
    6  "library (a) {\n \\ time_unit : \"1ns\"; }" {inline.lib:2: a backslash that does not end the line}
    7  {library (a) { time_unit : "1ns" }}         "inline.lib:1: expected ';' after the value of time_unit, found '\}'"
    8  {library (a) { time_unit : ; }}             {inline.lib:1: expected a value in time_unit, found ';'}
    9  {library (a) { time_unit "1ns"; }}          {inline.lib:1: expected ':' or '(' after time_unit, found '1ns'}
    10 {library (a) { cell (c) { } ; }}            {inline.lib:1: expected an attribute or group name, found ';'}
    11 {library (a) { cell () { } }}               {inline.lib:1: cell () does not name one cell}
    12 {library (a) { cell (c) { pin (A, B) { } } }} {inline.lib:1: pin (A, B) does not name one pin}
    13 {library (a) { cell (c) { area : 1.5x; } }} {inline.lib:1: '1.5x' in area of c is not a number}
    14 {library (a) { capacitive_load_unit (one, "pf"); }} {inline.lib:1: 'one' in capacitive_load_unit is not a number}
    15 {library (a) { cell (c) { bus (D) { } } }}  {inline.lib:1: cell c has a bus group, whose pins this reader does not read}
    16 "library (a) \{ \} \}"                       "inline.lib:1: '\}' closes no group"
    17 "library (a) \{ time_unit : \"1ns\"; \}\n\}" "inline.lib:2: '\}' closes no group"
} {
    test liberty_read-4.$number "refused text: $message" -body [list trecs::liberty::read_text $text inline.lib] \
        -returnCodes error -result $message
}

# The library body of each case goes into a library that defines the
# template t of one variable.
proc library_text {body} {
    return "library (x) \{ time_unit : \"1ns\"; lu_table_template (t) \{ variable_1 : \"input_net_transition\"; \} $body \}"
}

foreach {number body message} {
    1 {cell (c) { pin (Y) { timing () { related_pin : "A"; cell_rise (t) { index_1 ("1, 2"); values ("1, 2"); values ("1, 2"); } } } }}
      {inline.lib:1: cell_rise of c/Y from A has values twice}
    2 {cell (c) { pin (Y) { timing () { related_pin : "A"; cell_rise (t) { index_1 ("1, 2"); index_1 ("1, 2"); values ("1, 2"); } } } }}
      {inline.lib:1: cell_rise of c/Y from A has index_1 twice}
    3 {cell (c) { pin (Y) { timing () { related_pin : "A"; cell_rise (t) { index_1 ("1,, 2"); values ("1, 2"); } } } }}
      {inline.lib:1: '' in index_1 of cell_rise of c/Y from A is not a number}
    4 {cell (c) { pin (Y) { timing () { related_pin : "A"; cell_rise (t) { index_1 ("1", "2"); values ("1, 2"); } } } }}
      {inline.lib:1: index_1 of cell_rise of c/Y from A is not one quoted list}
    5 {cell (c) { pin (Y) { timing () { related_pin : ""; } } }}
      {inline.lib:1: a timing group of c/Y has an empty related_pin}
    6 {lu_table_template (t) { }}
      {inline.lib:1: template t is defined twice}
    7 {normalized_driver_waveform (t) { index_1 ("1, 2"); values ("0, 0.5, 1"); }}
      {inline.lib:1: normalized_driver_waveform (t) holds 3 values, not 2}
    8 {cell (c) { pin (A) { internal_power () { rise_power (t) { index_1 ("1"); values ("NaN"); } } } }}
      {inline.lib:1: 'NaN' in the values of cell c, pin A, internal_power (), rise_power (t) is not a number}
    9 {cell (c) { pin (A) { capacitance : 0x12; } }}
      {inline.lib:1: '0x12' in capacitance of c/A is not a number}
} {
    test liberty_read-5.$number "refused library: $message" -body [list trecs::liberty::read_text [library_text $body] inline.lib] \
        -returnCodes error -result $message
}

test liberty_read-5.10 {a table of one variable, a scalar table and a related_pin of two pins read} -body {
    set text [library_text {cell (c) { pin (Y) { timing () { related_pin : "A B"; rise_constraint (t) { index_1 ("1, 2"); values ("3, 4"); } fall_constraint (scalar) { values ("5"); } } } }}]
    set timing [lindex [dict get [trecs::liberty::read_text $text inline.lib] cells c pins Y timing] 0]
    list [dict get $timing related_pin] [dict get $timing tables]
} -result {{A B} {rise_constraint {index_1 {1.0 2.0} values {{3.0 4.0}}} fall_constraint {values 5.0}}}

# table points

set square {index_1 {0.1 0.2 0.3} index_2 {1.0 2.0 3.0} values {{11 12 13} {21 22 23} {31 32 33}}}

test liberty_read-6.1 {a point is its row along index_1 and column along index_2, in both orders} -body {
    list [trecs::liberty::table_at $square {0.3 2.0} square] [trecs::liberty::table_at $square {0.2 3.0} square] \
        [trecs::liberty::table_at $square {0.1 1.0} square]
} -result {32 23 11}

test liberty_read-6.2 {an index value is found within one part in 10^4, on either side} -body {
    set low {index_1 {0.1224623} index_2 {1.0} values {{1}}}
    set high {index_1 {0.1224867} index_2 {1.0} values {{2}}}
    list [trecs::liberty::table_at $low {0.1224745 1.0} low] [trecs::liberty::table_at $high {0.1224745 1.0} high]
} -result {1 2}

test liberty_read-6.3 {an index value just below the tolerance is not found} -body {
    trecs::liberty::table_at {index_1 {0.1224622} index_2 {1.0} values {{1}}} {0.1224745 1.0} low
} -returnCodes error -result {low has no index_1 value at 0.1224745 (index_1: 0.1224622)}

test liberty_read-6.4 {an index value just above the tolerance is not found} -body {
    trecs::liberty::table_at {index_1 {0.1224868} index_2 {1.0} values {{1}}} {0.1224745 1.0} high
} -returnCodes error -result {high has no index_1 value at 0.1224745 (index_1: 0.1224868)}

test liberty_read-6.5 {a point between grid values is not interpolated} -body {
    trecs::liberty::table_at $square {0.2 2.5} square
} -returnCodes error -result {square has no index_2 value at 2.5 (index_2: 1.0, 2.0, 3.0)}

test liberty_read-6.6 {a table of one variable and a scalar table} -body {
    list [trecs::liberty::table_at {index_1 {1.0 2.0 3.0} values {{5 6 7}}} {2.0} line] \
        [trecs::liberty::table_at {values {{4}}} {} scalar]
} -result {6 4}

test liberty_read-6.7 {a point with fewer variables than the table fails} -body {
    trecs::liberty::table_at $square {0.2} square
} -returnCodes error -result {square has more variables than the 1 of the point}

test liberty_read-6.8 {a point with more variables than the table fails} -body {
    trecs::liberty::table_at {index_1 {1.0 2.0} values {{5 6}}} {1.0 2.0} line
} -returnCodes error -result {line has no index_2}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
