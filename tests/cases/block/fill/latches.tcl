# eight latches on a core of exactly four double-height rows, two latches wide, all stacked at
# the core's corner before detailed placement legalises them

read_lef $::env(TECH_LEF)
read_lef $::env(SWALE_LEF_DIR)/swale_sites.lef
foreach cell {hvinv_x1 hvaoi21_x1 hvdptpl_x1 hvtap hvfill} {
  read_lef $::env(SWALE_LEF_DIR)/$cell.lef
}
read_liberty $::env(SWALE_LIBERTY)
read_verilog $::env(SWALE_VERILOG)
link_design latches

# the core is exactly two latches wide, whatever the latch's width
set latch_width [expr {[[[ord::get_db] findMaster hvdptpl_x1] getWidth] / 1000.0}]
set core_right [expr {4.8 + 2 * $latch_width}]
initialize_floorplan -die_area [list 0 0 [expr {$core_right + 4.8}] 37.8] \
  -core_area [list 4.8 3.78 $core_right 34.02] -site swale_hv -additional_sites swale_hv_dbl

foreach inst [[ord::get_db_block] getInsts] {
  $inst setOrient R0
  $inst setLocation 4800 3780
  $inst setPlacementStatus PLACED
}
detailed_placement
check_placement -verbose
write_db $::env(SWALE_OUT)/latches.odb
