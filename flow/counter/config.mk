# ORFS design config: the DCO control counter on the unro12t platform.
# Run through unro.block.orfs.run (PLATFORM_DIR = the assembled build/platform/unro12t).
COUNTER_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = counter
export PLATFORM    = unro12t

export VERILOG_FILES = $(COUNTER_DIR)counter.v
export SDC_FILE      = $(COUNTER_DIR)counter.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export NUM_CORES       ?= $(shell nproc)
