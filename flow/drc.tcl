# The final layout of the controller (6_final.odb, fill included) checked by the detailed router's own
# rule engine, and its size for the datasheet. Run by flow/run.sh, which reads the figures that this
# writes to JERRAIL_FIGURES/design.txt and the markers in final_drc.rpt.

source $::env(JERRAIL_VARS)
read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]
set figures $::env(JERRAIL_FIGURES)

drt::check_drc -output_file $figures/final_drc.rpt -marker_name final
set final [[$block findMarkerCategory final] getMarkerCount]

# Size: the core (rows) and the logic cells, without fill and well taps
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] in {CORE CORE_TIEHIGH CORE_TIELOW}} { incr cells }
}

# The check must be able to fail: a met4 bar across the core on a net of its own shorts each met4
# stripe of the power grid that it crosses, and the same engine must find each one. The bar is
# planted after the real check and never written back.
set tech [[ord::get_db] getTech]
set met4 [$tech findLayer met4]
set die [$block getDieArea]
set y0 [expr {([$core yMin] + [$core yMax]) / 2}]
set y1 [expr {$y0 + 480}]
set crossed 0
foreach net [$block getNets] {
    if {![$net isSpecial]} continue
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if {[$box isVia] || [$box getTechLayer] ne $met4} continue
            if {[$box yMin] < $y1 && [$box yMax] > $y0} { incr crossed }
        }
    }
}
set canary [odb::dbNet_create $block drc_canary]
$canary setSpecial
odb::dbSBox_create [odb::dbSWire_create $canary ROUTED] $met4 [$die xMin] $y0 [$die xMax] $y1 STRIPE
drt::check_drc -output_file $figures/canary_drc.rpt -marker_name canary
set found [[$block findMarkerCategory canary] getMarkerCount]

set handle [open $figures/design.txt w]
puts $handle "final_drc_markers $final"
puts $handle "canary_expected $crossed"
puts $handle "canary_markers $found"
puts $handle "core_area_um2 [format %.1f $core_um2]"
puts $handle "cell_count $cells"
close $handle
