read_db $::env(LAYOUT_ODB)
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]

# ANTENNA
check_antennas -report_file $::env(LAYOUT_ANTENNA_REPORT)

# AREA
# Placed standard cells without the fill, then the core and the die.
report_design_area
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![$master isFiller]} {
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
  }
}
set core [$block getCoreArea]
set die [$block getDieArea]
puts [format "cell area %.3f um^2" [expr {$cell_area / double($micron * $micron)}]]
puts [format "core area %.3f um^2" [expr {[$core dx] * [$core dy] / double($micron * $micron)}]]
puts [format "die area %.3f um^2" [expr {[$die dx] * [$die dy] / double($micron * $micron)}]]
puts "end of report"
