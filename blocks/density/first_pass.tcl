# The detailed router writes no marker report for its first pass, even with
# -drc_report_iter_step 1, so that pass is run again alone on the flow's global route,
# with the flow's seed.
foreach name {DENSITY_RESULTS DENSITY_OUTPUT OR_SEED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "first_pass.tcl needs $name"
    }
}
set results $::env(DENSITY_RESULTS)
set output $::env(DENSITY_OUTPUT)

read_db $results/5_1_grt.odb
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]

# cell outlines and netlist
set channel [open $output/cells.txt w]
foreach instance [$block getInsts] {
    set box [$instance getBBox]
    puts $channel [format "%s %s %.4f %.4f %.4f %.4f" [$instance getName] [[$instance getMaster] getName] \
        [expr {double([$box xMin]) / $units}] [expr {double([$box yMin]) / $units}] \
        [expr {double([$box xMax]) / $units}] [expr {double([$box yMax]) / $units}]]
}
close $channel
write_verilog $output/placed.v

# first pass
detailed_route -output_drc $output/first_pass.rpt -output_maze $output/first_pass_maze.log \
    -or_seed $::env(OR_SEED) -droute_end_iter 0 -verbose 1

# access points in master coordinates
set channel [open $output/access.txt w]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set width [$master getWidth]
    set height [$master getHeight]
    set orient [$instance getOrient]
    foreach term [$instance getITerms] {
        if {[[$term getMTerm] getSigType] ne "SIGNAL"} {
            continue
        }
        foreach point [$term getPrefAccessPoints] {
            lassign [$point getPoint] x y
            switch -- $orient {
                R0 {}
                MX {set y [expr {$height - $y}]}
                MY {set x [expr {$width - $x}]}
                R180 {set x [expr {$width - $x}]; set y [expr {$height - $y}]}
                default {error "[$instance getName] is placed $orient, which no row gives"}
            }
            puts $channel [format "%s %s %s %s %.4f %.4f" [$instance getName] [$master getName] \
                [[$term getMTerm] getName] [[$point getLayer] getName] \
                [expr {double($x) / $units}] [expr {double($y) / $units}]]
        }
    }
}
close $channel
