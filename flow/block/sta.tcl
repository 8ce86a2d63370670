# Timing of a routed block on our Liberty: OpenROAD's extraction of the routed wires (the kit's
# RC rules of the Liberty corner's RC corner, unro.block.sta.RC_CORNER), then OpenSTA; last, the
# block's SDF. Run through unro.block.sta with:
#   UNRO_TECH_LEF UNRO_CELL_LEF UNRO_ODB UNRO_LIBERTY UNRO_SDC UNRO_RCX UNRO_OUT
#   UNRO_RING_FROM UNRO_RING_TO   (optional) ports bounding the cut DCO loop, for its implied frequency
#   UNRO_SAMPLE_PINS              (optional) the sampling flip-flops' data pins, for their own worst paths
proc env_or_die {name} {
  if {![info exists ::env($name)]} { error "missing environment variable $name" }
  return $::env($name)
}
set out [env_or_die UNRO_OUT]
read_lef [env_or_die UNRO_TECH_LEF]
read_lef [env_or_die UNRO_CELL_LEF]
read_liberty [env_or_die UNRO_LIBERTY]
read_db [env_or_die UNRO_ODB]
read_sdc [env_or_die UNRO_SDC]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [env_or_die UNRO_RCX]
write_spef $out/block.spef
read_spef $out/block.spef      ;# extract_parasitics alone does not annotate the timer

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $out/hold.rpt
puts "UNRO_WNS [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "UNRO_WHS [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "UNRO_TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]"
# the Liberty's limits (max_transition on every pin, max_capacitance on every output): the SDC sets none
puts "UNRO_MAX_SLEW_VIOLATIONS [sta::max_slew_violation_count]"
puts "UNRO_MAX_CAP_VIOLATIONS [sta::max_capacitance_violation_count]"

# Power at the SDC's clock: the clock nets toggle twice a period, every other input at OpenSTA's
# default activity (0.1 per clock period, propagated through the logic). The Clock group holds the
# instances that drive only clock nets; the flip-flops' clock pins count in their own group.
report_power -digits 9 > $out/power.rpt

if {[info exists ::env(UNRO_SAMPLE_PINS)]} {
  set pins [get_pins $::env(UNRO_SAMPLE_PINS)]
  report_checks -to $pins -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 > $out/sample_setup.rpt
  report_checks -to $pins -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3 > $out/sample_hold.rpt
  # the sampling flip-flops one by one: their internal power is mostly their clock pins' (CLK
  # toggles twice a period, D and Q at the default activity)
  report_power -instances [get_cells -of_objects $pins] -digits 9 > $out/power_sample.rpt
}
if {[info exists ::env(UNRO_RING_FROM)]} {
  # once around the cut loop, for a rising and a falling edge at its input: with the arcs of the
  # default (slowest) code, the period the Liberty implies is the sum of the two
  foreach edge {rise fall} {
    report_checks -${edge}_from [get_ports $::env(UNRO_RING_FROM)] -to [get_ports $::env(UNRO_RING_TO)] \
      -unconstrained -format full -digits 4 > $out/ring_$edge.rpt
  }
}
# An SDF of the routed block (cell arcs and the routed wires' interconnect delays), for a gate-level
# simulation on the Verilog models (tests/test_sdf.py). OpenSTA leaves preset/clear arcs untimed
# unless told, and then writes the latch's R -> Q as 0: they are timed here, after the reports.
set sta_preset_clear_arcs_enabled 1
write_sdf -no_timestamp -no_version -digits 4 $out/block.sdf
puts "UNRO_OK"
