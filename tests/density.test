package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

set cases tests/cases/density
set scratch [file normalize build/tests/density.[pid]]
file delete -force $scratch
file mkdir $scratch

# router log

test density-1.1 {the violations after each pass are read in order} -body {
    trecs::density::passes $cases/route.log
} -result {5 2 1 0}

test density-1.2 {a missing log fails} -body {
    trecs::density::passes $cases/absent.log
} -returnCodes error -result {router log tests/cases/density/absent.log does not exist}

test density-1.3 {a garbled violation count fails} -body {
    trecs::density::passes $cases/garbled.log
} -returnCodes error -result {tests/cases/density/garbled.log:14: garbled violation count: [INFO DRT-0199]   Number of violations = two.}

test density-1.4 {a log cut off before routing completes fails} -body {
    trecs::density::passes $cases/truncated.log
} -returnCodes error -result {tests/cases/density/truncated.log ends before detailed routing completes}

test density-1.5 {a log with no violation count fails} -body {
    trecs::density::passes $cases/no_count.log
} -returnCodes error -result {tests/cases/density/no_count.log:11: pass 1 ends with no violation count}

test density-1.6 {a pass that ends with no violation count fails} -body {
    trecs::density::passes $cases/pass_without_count.log
} -returnCodes error -result {tests/cases/density/pass_without_count.log:14: pass 2 ends with no violation count}

test density-1.7 {a log with no detailed routing fails} -body {
    trecs::density::passes $cases/no_routing.log
} -returnCodes error -result {tests/cases/density/no_routing.log holds no detailed routing}

# marker report

test density-2.1 {each marker gives its type, layer and box} -body {
    lindex [trecs::density::markers $cases/first_pass.rpt] 1
} -result {{Metal Spacing} met1 0.9950 0.7800 1.0800 0.9200}

test density-2.2 {a missing marker report fails} -body {
    trecs::density::markers $cases/absent.rpt
} -returnCodes error -result {marker report tests/cases/density/absent.rpt does not exist}

test density-2.3 {a garbled box fails} -body {
    trecs::density::markers $cases/garbled.rpt
} -returnCodes error -result {tests/cases/density/garbled.rpt:6: garbled marker line: 	bbox = (0.9950, 0.7800) - (1.0800) on Layer met1}

test density-2.4 {a report cut off inside a marker fails} -body {
    trecs::density::markers $cases/truncated.rpt
} -returnCodes error -result {tests/cases/density/truncated.rpt ends inside a marker}

test density-2.5 {an empty report holds no marker} -setup {
    close [open $scratch/empty.rpt w]
} -body {
    trecs::density::markers $scratch/empty.rpt
} -result {}

# cell table

test density-3.1 {a missing cell table fails} -body {
    trecs::density::cells $cases/absent.txt
} -returnCodes error -result {cell table tests/cases/density/absent.txt does not exist}

test density-3.2 {a cell line of five words fails} -body {
    trecs::density::cells $cases/garbled_cells.txt
} -returnCodes error -result {tests/cases/density/garbled_cells.txt:1: garbled cell line: carry0 trecs_maj3i_1 0.0000 0.0000 3.2200}

test density-3.3 {an outline of no width fails} -body {
    trecs::density::cells $cases/flat_cells.txt
} -returnCodes error -result {tests/cases/density/flat_cells.txt:2: empty outline: drive_a0 sky130_fd_sc_hd__inv_1 3.2200 0.0000 3.2200 2.7200}

test density-3.4 {a word where a corner belongs fails} -body {
    trecs::density::cells $cases/word_cells.txt
} -returnCodes error -result {tests/cases/density/word_cells.txt:2: garbled cell line: drive_a0 sky130_fd_sc_hd__inv_1 3.2200 0.0000 4.6000 top}

test density-3.5 {a cell table with no line fails} -body {
    trecs::density::cells $cases/no_cells.txt
} -returnCodes error -result {tests/cases/density/no_cells.txt lists no cell}

# access points

test density-4.1 {a missing access table fails} -body {
    trecs::density::access $cases/absent.txt
} -returnCodes error -result {access table tests/cases/density/absent.txt does not exist}

test density-4.2 {an access line of five words fails} -body {
    trecs::density::access $cases/garbled_access.txt
} -returnCodes error -result {tests/cases/density/garbled_access.txt:1: garbled access line: carry0 trecs_maj3i_1 A li1 1.8400}

test density-4.3 {a word where a coordinate belongs fails} -body {
    trecs::density::access $cases/word_access.txt
} -returnCodes error -result {tests/cases/density/word_access.txt:1: garbled access line: carry0 trecs_maj3i_1 A li1 one 1.1900}

test density-4.4 {an access table with no line fails} -body {
    trecs::density::access $cases/no_cells.txt
} -returnCodes error -result {tests/cases/density/no_cells.txt lists no access point}

set points {
    {carry0 trecs_maj3i_1 Y li1 0.85 0.85}
    {carry1 trecs_maj3i_1 Y li1 0.85 1.19}
    {carry2 trecs_maj3i_1 Y li1 0.85 1.19}
    {drive0 sky130_fd_sc_hd__inv_1 A li1 0.46 1.19}
}

test density-4.3 {the point that more instances take comes first, the upper one here} -body {
    trecs::density::access_table $points trecs_*
} -result {{trecs_maj3i_1 Y li1 0.85 1.19 2} {trecs_maj3i_1 Y li1 0.85 0.85 1}}

test density-4.4 {the point that more instances take comes first, the lower one here} -body {
    trecs::density::access_table [lreplace $points 1 1 {carry1 trecs_maj3i_1 Y li1 0.85 0.85}] trecs_*
} -result {{trecs_maj3i_1 Y li1 0.85 0.85 2} {trecs_maj3i_1 Y li1 0.85 1.19 1}}

# split by cell

set pair {{left one 0 0 1 1} {right two 1 0 2 1}}

test density-5.1 {a centre on the edge two cells share counts for the right one} -body {
    trecs::density::split_markers {{Short met1 0.9 0.4 1.1 0.6}} $pair
} -result {two 1}

test density-5.2 {a centre just left of the shared edge counts for the left one} -body {
    trecs::density::split_markers {{Short met1 0.895 0.4 1.1 0.6}} $pair
} -result {one 1}

test density-5.3 {a centre on the top edge of the last row counts for no cell} -body {
    trecs::density::split_markers {{Short met1 0.4 0.9 0.6 1.1}} $pair
} -result {{} 1}

test density-5.4 {the cell with more markers comes first, the left one here} -body {
    trecs::density::table {{Short met1 0.4 0.4 0.6 0.6} {Short met1 0.2 0.2 0.3 0.3} {Short met1 1.4 0.4 1.6 0.6}} $pair
} -result {{one 1 2} {two 1 1}}

test density-5.5 {the cell with more markers comes first, the right one here} -body {
    trecs::density::table {{Short met1 0.4 0.4 0.6 0.6} {Short met1 1.2 0.2 1.3 0.3} {Short met1 1.4 0.4 1.6 0.6}} $pair
} -result {{two 1 2} {one 1 1}}

# report

test density-6.1 {the report gives each pass, the first-pass markers of each cell and the access points} -body {
    set text [trecs::density::report trecs_chain64 $cases/route.log $cases/first_pass.rpt $cases/cells.txt $cases/access.txt]
    lsearch -all -inline -glob [split $text \n] |*
} -result {{| pass | violations |} |---|---| {| 1 | 5 |} {| 2 | 2 |} {| 3 | 1 |} {| 4 | 0 |} {| cell | instances | markers |} |---|---|---| {| trecs_maj3i_1 | 1 | 3 |} {| sky130_fd_sc_hd__inv_1 | 1 | 1 |} {| sky130_fd_sc_hd__tapvpwrvgnd_1 | 1 | 0 |} {| trecs_inv_1 | 1 | 0 |} {| outside every cell | | 1 |} {| total | 4 | 5 |} {| cell | pin | layer | x | y | instances |} |---|---|---|---|---|---| {| trecs_inv_1 | A | li1 | 0.230 | 1.190 | 1 |} {| trecs_inv_1 | Y | li1 | 1.150 | 1.190 | 1 |} {| trecs_maj3i_1 | A | li1 | 1.840 | 1.190 | 1 |} {| trecs_maj3i_1 | B | li1 | 2.530 | 1.530 | 1 |} {| trecs_maj3i_1 | C | li1 | 0.230 | 1.190 | 1 |} {| trecs_maj3i_1 | Y | li1 | 0.850 | 0.850 | 1 |}}

test density-6.2 {the report names its generator} -body {
    set text [trecs::density::report trecs_chain64 $cases/route.log $cases/first_pass.rpt $cases/cells.txt $cases/access.txt]
    lindex [split $text \n] 0
} -result {<!-- Generated by tcl/write_density.tcl (make density). Do not edit. -->}

test density-6.3 {a marker report one marker short of the first pass fails} -body {
    trecs::density::report trecs_chain64 $cases/route.log $cases/four_markers.rpt $cases/cells.txt $cases/access.txt
} -returnCodes error -result {tests/cases/density/four_markers.rpt holds 4 markers and the first pass in tests/cases/density/route.log counts 5}

# chain netlist

test density-7.1 {the committed chain netlist is its generator's} -body {
    exec tclsh blocks/density/trecs_chain64/write_netlist.tcl 64 $scratch/trecs_chain64.v
    expr {[trecs::read_file $scratch/trecs_chain64.v] eq [trecs::read_file blocks/density/trecs_chain64/trecs_chain64.v]}
} -result 1

test density-7.2 {an odd number of bits is refused} -body {
    catch {exec tclsh blocks/density/trecs_chain64/write_netlist.tcl 3 $scratch/odd.v 2>@1} output
    set output
} -match glob -result {usage: *BITS even and at least 2*}

test density-7.3 {the chain stays out of the blocks that CI routes} -body {
    lsearch -glob [glob blocks/*/config.mk] *density*
} -result -1

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
