# ORFS platform for the unro12t library (12-track SKY130 cells, SITE unro12t 0.46 x 4.08 um).
#
# This folder is the platform *source*. `python -m unro.block.platform` (unro.block.platform.assemble)
# copies it to build/platform/unro12t and writes the run-time files next to it: the sky130hd tech
# LEF, the merged cell LEF, Liberty, cell GDS, merged CDL, KLayout .lyt/.lyp and RCX rules. Those are
# taken from views/, build/gds, cells/ and $(FLOW_HOME)/platforms/sky130hd at assembly time, never
# committed. Every path below is relative to $(PLATFORM_DIR), i.e. the assembled copy.

export PROCESS = 130

#-----------------------------------------------------
# Tech/Libs (written by assemble())
#-----------------------------------------------------
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/unro12t_merged.lef

# One corner for synthesis, placement and timing repair. Every Liberty cell name appears in each
# corner file, so they cannot all be read at once; the ss/ff files are copied too, for STA outside ORFS.
export LIB_FILES = $(PLATFORM_DIR)/lib/unro12t_tt_025C_1v80.lib \
                   $(ADDITIONAL_LIBS)
# Every macro of SC_LEF needs a GDS (tap, fill, decaps, diode included) or the final merge stops.
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) \
                   $(ADDITIONAL_GDS)

# Cells synthesis, resizing, buffering and CTS must not pick (DONT_USE_CELLS, in dont_use.mk, written
# by assemble() from the registry's dont_use; the Liberty marks the same cells `dont_use : true`):
#  - the delay-line cells (vdly, dly, csdly, dco): made to be slow or tri-state, for the DCO/TDC;
#  - every flared twin: same function as its plain cell, kept for hand-built delay lines;
#  - the decaps (no logic; placed, if at all, as fill).
# unro12t_diode stays usable (CLASS CORE ANTENNACELL, for antenna repair).
include $(PLATFORM_DIR)/dont_use.mk

# Filler, placed after detailed routing: the decaps first, the one-site fill for the rest (every
# cell is a whole number of sites). The decaps hold li1/mcon/met1 only on their rails' nets and
# signals are not routed on li1 (MIN_ROUTING_LAYER met1), so they cannot meet a route; the
# counter's merged GDS with them is clean in Magic drc(full) and the KLayout deck, and matches in
# LVS. They stay in DONT_USE_CELLS: that keeps them out of synthesis and sizing, not out of fill.
export FILL_CELLS ?= unro12t_decap_x8 unro12t_decap_x4 unro12t_fill_x1

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = unro12t_tiehi HI
export TIELO_CELL_AND_PORT = unro12t_tielo LO
export MIN_BUF_CELL_AND_PORTS = unro12t_buf_x2 A Y

# Latches onto the reset latch (R tied low). No clock-gate cell and no adder cell in the library:
# CLKGATE_MAP_FILE and ADDER_MAP_FILE stay empty (synth.tcl skips them when empty).
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE ?=
export ADDER_MAP_FILE ?=

export ABC_DRIVER_CELL = unro12t_buf_x2
export ABC_LOAD_IN_FF = 5

#-----------------------------------------------------
# Sizing
#-----------------------------------------------------
# Resizing swaps a cell only for one of the same Liberty cell_footprint (inv_x1..x8, buf_x2/x4):
# the delay-line cells and the flared twins each have a footprint of their own, so even a hand
# placed one (dont_use keeps them out of synthesis only) is never swapped for a buffer, an
# inverter or its plain or flared twin.
export MATCH_CELL_FOOTPRINT = 1
# Instances of those cells (dont_touch in the registry) are never resized, removed or buffered
# through: set_dont_touch on each after loading the design (dont_touch.tcl, written by assemble()
# from the registry). OpenROAD reads no Liberty dont_touch, and remove_buffers took a vdly_slow out.
# A design that sets its own PRE_FLOORPLAN_TCL should source this file from it.
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/dont_touch.tcl

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = unro12t

export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl

# Taps: tap-free stretches of at most 14 um in a row (unro.tech.row.TAP_SPACING; tapcell.tcl).
export TAP_CELL_NAME = unro12t_tap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

export MACRO_PLACE_HALO ?= 40 40

#-----------------------------------------------------
# Place
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# setRC.tcl is read from $(PLATFORM_DIR) by name (load.tcl, detail_place.tcl); no variable for it.

#-----------------------------------------------------
# Finishing, extraction, checks (files written by assemble())
#-----------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hd.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export CDL_FILE = $(PLATFORM_DIR)/cdl/unro12t.cdl
export REMOVE_CELLS_FOR_LEC = unro12t_tap* unro12t_fill* unro12t_decap*

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1

#-----------------------------------------------------
# Threads
#-----------------------------------------------------
# OpenROAD's OpenMP threads spin while they wait. With NUM_CORES = nproc on a machine that is
# busy with other work, global placement of this 140-cell counter took 18-22 s instead of 0.3 s
# (seen here, 8 cores, load 6). Passive waiting removes that and costs nothing on an idle machine.
export OMP_WAIT_POLICY ?= PASSIVE
