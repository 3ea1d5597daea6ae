# Routed controller figures at one Liberty corner

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
  return $::env($name)
}

set mode [setting REPORT_MODE]

# routed design with its extracted parasitics
read_db [setting REPORT_ODB]
read_liberty [setting REPORT_LIBERTY]
set ::clock_tree_built 1
read_sdc [setting REPORT_SDC]
set_propagated_clock [all_clocks]
read_spef [setting REPORT_SPEF]

# 5% derate, as the constraints set it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {$mode eq "setup"} {
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts [format "setup_slack_ns = %.4f" [worst_slack -max]]

} elseif {$mode eq "hold"} {
  report_checks -path_delay min -format full_clock_expanded -digits 3
  puts [format "hold_slack_ns = %.4f" [worst_slack -min]]

} elseif {$mode eq "power"} {
  # activity of the controller testbench
  read_vcd -scope [setting REPORT_SCOPE] [setting REPORT_VCD]
  report_activity_annotation
  report_power -digits 4
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "power_uw = %.4f" [expr {$total * 1e6}]]

  # sequential and placed cells, without filler and tap cells
  set block [ord::get_db_block]
  set cells 0
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP ENDCAP CORE_SPACER}} continue
    incr cells
  }
  puts "flip_flops = [llength [all_registers -cells]]"
  puts "cells = $cells"

  # core area
  set core [$block getCoreArea]
  set micron [$block getDbUnitsPerMicron]
  puts [format "area_um2 = %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]

} else {
  error "unknown REPORT_MODE $mode"
}
