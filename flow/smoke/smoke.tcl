# Routing smoke test: place and route a small block of unro12t cells on LEF alone.
#
# Run through unro.tools.openroad (python -m unro.block), which copies the inputs under
# build/flow/smoke/ and sets these environment variables:
#   UNRO_TECH_LEF      run-time copy of the sky130hd platform tech LEF
#   UNRO_SITE_LEF      views/lef/unro12t_site.lef
#   UNRO_CELL_LEFS     space-separated list of views/lef/unro12t_*.lef (cells)
#   UNRO_VERILOG       structural netlist (flow/smoke/smoke.v)
#   UNRO_TOP           top module name
#   UNRO_TAP_CELL      tap cell master name
#   UNRO_TAP_DISTANCE  -distance for tapcell = unro.row.TAP_SPACING / 2 (tapcell staggers rows
#                      and puts one tap every 2 x distance in a row; see unro.block.tap_distance)
#   UNRO_THREADS       router threads
#   UNRO_OUT           output directory (under build/)
#
# No Liberty is read: OpenROAD links a structural netlist against LEF masters alone (the
# db network takes ports and directions from LEF). Every step below is run non-timing-driven,
# so no timing model is needed or faked.

proc env_or_die {name} {
  if {![info exists ::env($name)]} { error "missing environment variable $name" }
  return $::env($name)
}

set out     [env_or_die UNRO_OUT]
set top     [env_or_die UNRO_TOP]
set tapcell_master [env_or_die UNRO_TAP_CELL]
set tap_distance   [env_or_die UNRO_TAP_DISTANCE]
set threads [env_or_die UNRO_THREADS]

set_thread_count $threads

read_lef [env_or_die UNRO_TECH_LEF]
read_lef [env_or_die UNRO_SITE_LEF]
foreach lef [env_or_die UNRO_CELL_LEFS] { read_lef $lef }

read_verilog [env_or_die UNRO_VERILOG]
link_design $top

# --- floorplan ---------------------------------------------------------------------------
initialize_floorplan -site unro12t -utilization 35 -aspect_ratio 1.0 -core_space 4.08

# Routing tracks: li1 on the cell pin grid (x 0.23 + 0.46k), met1 on the 0.34 row tracks,
# the upper layers as the tech LEF pitches them.
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# --- well taps ----------------------------------------------------------------------------
# taps every 2 x tap_distance in each row, odd rows offset by tap_distance
tapcell -distance $tap_distance -tapcell_master $tapcell_master

# --- power: global connections and met1 followpin rails ----------------------------------
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains {CORE}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
pdngen

# --- placement ----------------------------------------------------------------------------
set_routing_layers -signal met1-met4
global_placement -density 0.5 -skip_io
place_pins -hor_layers met3 -ver_layers met2
detailed_placement
optimize_mirroring
check_placement -verbose

# --- routing ------------------------------------------------------------------------------
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt \
  -verbose 1

# --- summary for the Python wrapper -------------------------------------------------------
set block [ord::get_db_block]
set n_inst 0
set n_placed 0
foreach inst [$block getInsts] {
  incr n_inst
  if {[$inst isPlaced]} { incr n_placed }
}
set unrouted {}
set n_signal 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  incr n_signal
  if {[$net getWire] eq "NULL" || [$net getWire] eq ""} { lappend unrouted [$net getName] }
}
puts "UNRO_SUMMARY instances $n_inst placed $n_placed signal_nets $n_signal unrouted [llength $unrouted]"
foreach n $unrouted { puts "UNRO_UNROUTED $n" }

write_def $out/$top.def
write_db  $out/$top.odb
puts "UNRO_OK"
