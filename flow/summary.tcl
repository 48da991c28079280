# ==============================================================================
# summary.tcl                 Cell count and area of the routed logic
# ==============================================================================

read_db $::env(SUMMARY_ODB)

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# ------------------------------------------------------------------------------
# Cells less fill and well taps
# ------------------------------------------------------------------------------

set cells 0
set area  0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}

# ------------------------------------------------------------------------------
# Die and core
# ------------------------------------------------------------------------------

set die  [$block getDieArea]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / ($dbu * $dbu)}]

puts [format "cells = %d" $cells]
puts [format "cell_area_um2 = %.1f" $area]
puts [format "die_width_um = %.2f" [expr {double([$die dx]) / $dbu}]]
puts [format "die_height_um = %.2f" [expr {double([$die dy]) / $dbu}]]
puts [format "utilisation_pct = %.1f" [expr {100.0 * $area / $core_area}]]
