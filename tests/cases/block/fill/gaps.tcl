# one row of hvinv_x1 with gaps of one, two and three sites, before and after the flow's fill

read_lef $::env(TECH_LEF)
read_lef $::env(SWALE_LEF_DIR)/swale_sites.lef
foreach cell {hvinv_x1 hvaoi21_x1 hvdptpl_x1 hvtap hvfill} {
  read_lef $::env(SWALE_LEF_DIR)/$cell.lef
}
read_liberty $::env(SWALE_LIBERTY)
read_verilog $::env(SWALE_VERILOG)
link_design gaps

initialize_floorplan -die_area {0 0 18.24 11.34} -core_area {4.8 3.78 13.44 7.56} \
  -site swale_hv -additional_sites swale_hv_dbl

set block [ord::get_db_block]
set index 0
foreach site $::env(SWALE_SITES) {
  set inst [$block findInst inv$index]
  $inst setOrient R0
  $inst setLocation [expr {4800 + 480 * $site}] 3780
  $inst setPlacementStatus PLACED
  incr index
}
write_db $::env(SWALE_OUT)/before.odb
filler_placement {*}$::env(FILL_CELLS)
write_db $::env(SWALE_OUT)/after.odb
