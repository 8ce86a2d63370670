# The routed netlist with power pins, for LVS (ORFS's 6_final.v has none). Run through
# unro.block.flow with UNRO_TECH_LEF, UNRO_CELL_LEF, UNRO_ODB and UNRO_OUT (the .v to write).
read_lef $::env(UNRO_TECH_LEF)
read_lef $::env(UNRO_CELL_LEF)
read_db $::env(UNRO_ODB)
write_verilog -include_pwr_gnd $::env(UNRO_OUT)
puts "UNRO_OK"
