# rows and placed instances of a block, for swale.block.placement

read_db $::env(SWALE_ODB)
set block [ord::get_db_block]
set core [$block getCoreArea]
puts "swale dbu [$block getDefUnits]"
puts "swale core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach row [$block getRows] {
  set origin [$row getOrigin]
  set site [$row getSite]
  puts "swale row [$row getName] [$site getName] [lindex $origin 0] [lindex $origin 1]\
    [$row getOrient] [$row getSiteCount] [$row getSpacing] [$site getWidth] [$site getHeight]"
}
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts "swale inst [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin]\
    [$box xMax] [$box yMax] [$inst getOrient] [$inst getPlacementStatus]"
}
foreach grid [$block getTrackGrids] {
  set layer [[$grid getTechLayer] getName]
  if { [$grid getNumGridPatternsX] != 1 || [$grid getNumGridPatternsY] != 1 } {
    puts "swale track $layer patterns [$grid getNumGridPatternsX] [$grid getNumGridPatternsY]"
    continue
  }
  puts "swale track $layer [$grid getGridPatternX 0] [$grid getGridPatternY 0]"
}
puts "swale end"
