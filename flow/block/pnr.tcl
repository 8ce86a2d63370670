# Place and route a structural netlist of unro12t cells (OpenROAD), for blocks we sign off on their
# merged GDS. Run through unro.block.pnr, which copies every input under build/ and sets:
#   UNRO_TECH_LEF UNRO_CELL_LEF   the kit's tech LEF (run-time copy) and our merged cell LEF
#   UNRO_PLATFORM                 the assembled platform (make_tracks.tcl, pdn.tcl, tapcell.tcl)
#   UNRO_VERILOG UNRO_TOP         structural netlist and its top module
#   UNRO_UTIL UNRO_DENSITY        core utilisation (%) and placement density
#   UNRO_FILL UNRO_DIODE          filler masters (largest first) and the antenna diode master
#   UNRO_THREADS UNRO_OUT         router threads, output directory
# No Liberty is read: placement and routing are not timing-driven (timing is signed off by
# OpenSTA on the routed netlist, unro.block.sta). Fillers go in last, after antenna repair.

proc env_or_die {name} {
  if {![info exists ::env($name)]} { error "missing environment variable $name" }
  return $::env($name)
}
set out [env_or_die UNRO_OUT]
set top [env_or_die UNRO_TOP]
set plat [env_or_die UNRO_PLATFORM]
set_thread_count [env_or_die UNRO_THREADS]

read_lef [env_or_die UNRO_TECH_LEF]
read_lef [env_or_die UNRO_CELL_LEF]
read_verilog [env_or_die UNRO_VERILOG]
link_design $top

# --- floorplan, tracks, taps, power -----------------------------------------------------------
initialize_floorplan -site unro12t -utilization [env_or_die UNRO_UTIL] -aspect_ratio 1.0 -core_space 4.08
source $plat/make_tracks.tcl
source $plat/tapcell.tcl
source $plat/pdn.tcl
pdngen

# --- placement ----------------------------------------------------------------------------------
set_routing_layers -signal met1-met4
place_pins -hor_layers met3 -ver_layers met2
global_placement -density [env_or_die UNRO_DENSITY] -skip_io
detailed_placement
optimize_mirroring
check_placement -verbose

# --- routing, antenna repair, fillers -------------------------------------------------------------
global_route -congestion_report_file $out/congestion.rpt
set diode [env_or_die UNRO_DIODE]
repair_antennas $diode -iterations 5
detailed_placement
check_placement -verbose
global_route -congestion_report_file $out/congestion2.rpt
filler_placement [env_or_die UNRO_FILL]
global_connect          ;# power pins of the diodes and fillers inserted since pdngen
check_placement -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1
set ant [check_antennas -report_file $out/antenna.rpt]
puts "UNRO_ANTENNA $ant"

# --- summary for the Python wrapper -----------------------------------------------------------------
set block [ord::get_db_block]
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
dict for {m n} $counts { puts "UNRO_MASTER $m $n" }
set unrouted {}
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL" || [$net getWire] eq ""} { lappend unrouted [$net getName] }
}
foreach n $unrouted { puts "UNRO_UNROUTED $n" }
set die [$block getDieArea]
set core [$block getCoreArea]
set u [$block getDbUnitsPerMicron]
puts "UNRO_AREA die [expr {double([$die dx])/$u}] [expr {double([$die dy])/$u}] core [expr {double([$core dx])/$u}] [expr {double([$core dy])/$u}]"

write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.v
write_db $out/$top.odb
puts "UNRO_OK"
