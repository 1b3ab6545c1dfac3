# one corner of the block in OpenSTA; swale.block.sta reads the lines tagged below

foreach name {SWALE_STA_LIB SWALE_STA_MIN_LIB SWALE_STA_NETLIST SWALE_STA_TOP SWALE_STA_SDC
              SWALE_STA_DERATE SWALE_STA_REPORTS} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "error: $name is not set"
    exit 1
  }
}

read_liberty -max $::env(SWALE_STA_LIB)
read_liberty -min $::env(SWALE_STA_MIN_LIB)
read_verilog $::env(SWALE_STA_NETLIST)
link_design $::env(SWALE_STA_TOP)
read_sdc $::env(SWALE_STA_SDC)
if { [info exists ::env(SWALE_STA_SPEF)] && $::env(SWALE_STA_SPEF) != "" } {
  read_spef $::env(SWALE_STA_SPEF)
  puts "swale parasitics $::env(SWALE_STA_SPEF)"
} else {
  puts "swale parasitics none"
}
set_propagated_clock [all_clocks]

# the block's settled CLK->Q exceeds the Liberty's (design review B9), so setup paths take
# the latch's arcs late by that factor; hold paths keep the Liberty's least delays
set derate $::env(SWALE_STA_DERATE)
set_timing_derate -late -cell_delay $derate [get_lib_cells */hvdptpl_x1]
puts "swale derate hvdptpl_x1 late cell_delay $derate"

# hvaoi21_x1 with A1 and A2 joined is slower than either pin's arc (design review G1):
# swale.block adds the difference to each such arc on maximum paths, by an SDF of increments
# made from the delay calculation that a first run prints
if { [info exists ::env(SWALE_STA_JOINED_SDF)] && $::env(SWALE_STA_JOINED_SDF) != "" } {
  # the delays must be calculated first: read before them, OpenSTA takes an INCREMENT as the
  # arc's whole delay
  sta::worst_slack_cmd max
  read_sdf -path "" $::env(SWALE_STA_JOINED_SDF)
  set joined_count 0
  set joined_most 0.0
  set file [open $::env(SWALE_STA_JOINED_SDF)]
  foreach {all value} [regexp -all -inline {::([0-9.]+)\)} [read $file]] {
    incr joined_count
    if { $value > $joined_most } {
      set joined_most $value
    }
  }
  close $file
  puts "swale joined $joined_count $joined_most"
} else {
  puts "swale joined 0 0.0"
}
if { [info exists ::env(SWALE_STA_JOINED)] && $::env(SWALE_STA_JOINED) != "" } {
  set file [open $::env(SWALE_STA_JOINED)]
  foreach name [split [string trim [read $file]] "\n"] {
    foreach pin {A1 A2} {
      if { $::env(SWALE_STA_JOINED_SDF) == "" } {
        puts "swale dcalc_begin $name $pin"
        report_dcalc -from [get_pins $name/$pin] -to [get_pins $name/Y] -max -digits 6
        puts "swale dcalc_end"
      }
      # the arc as the timing uses it, so that swale.block sees what the SDF did
      set edge [get_timing_edges -from [get_pins $name/$pin] -to [get_pins $name/Y]]
      puts "swale joined_arc $name $pin [get_property $edge delay_max_rise]\
        [get_property $edge delay_max_fall] [get_property $edge delay_min_rise]\
        [get_property $edge delay_min_fall]"
    }
  }
  close $file
}

puts "swale check_setup begin"
# unconstrained endpoints are judged by swale.block.sta, which knows the design's synchronisers
check_setup -verbose -multiple_clock -no_clock -loops -generated_clocks
puts "swale check_setup end"

set latches [get_cells -hierarchical -filter "ref_name == hvdptpl_x1"]
foreach latch $latches {
  set name [get_full_name $latch]
  foreach pin {D DB} {
    set object [get_pins $name/$pin]
    puts "swale endpoint $name/$pin [get_property $object slack_max] [get_property $object slack_min]"
  }
  puts "swale clock_slew $name/CLK [get_property [get_pins $name/CLK] slew_max]"
}
foreach port [get_ports -filter "direction == output"] {
  puts "swale endpoint [get_full_name $port] [get_property $port slack_max] [get_property $port slack_min]"
}

puts "swale limits begin"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
puts "swale limits end"

set reports $::env(SWALE_STA_REPORTS)

# one latch's CLK->Q as OpenSTA times it, against the arc's own delays, so that the derate
# can be read back from a real path
set probe [get_full_name [lindex $latches 0]]
set arc [get_timing_edges -from [get_pins $probe/CLK] -to [get_pins $probe/Q]]
puts "swale arc $probe/Q [get_property $arc delay_max_rise] [get_property $arc delay_max_fall]"
report_checks -from [get_pins $probe/CLK] -path_delay max -digits 6 -format json \
  > $reports/derate_probe.json

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} \
  -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} \
  -digits 4 > $reports/hold.rpt
puts "swale end"
