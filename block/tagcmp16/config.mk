export DESIGN_NAME = tagcmp16
export PLATFORM    = sky130hd

export BLOCK_HOME   := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export PROJECT_HOME := $(abspath $(BLOCK_HOME)/../..)
export BLOCK_CELLS  = agdomi__hsinv_4 agdomi__pchbuf_8 agdomi__dpleaf4_1 agdomi__dpmerge_1 agdomi__cdcmp4_1
export BLOCK_PYTHON ?= $(PROJECT_HOME)/.venv/bin/python

export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/tagcmp16.v
# The flow drops SYNTH_NETLIST_FILES after synthesis, so the instance check keeps its own copy.
export BLOCK_NETLIST = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

export ADDITIONAL_LEFS = $(foreach cell,$(BLOCK_CELLS),$(PROJECT_HOME)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(PROJECT_HOME)/lib/agdomi__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach cell,$(BLOCK_CELLS),$(PROJECT_HOME)/build/extracted/$(cell).gds)

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

export PRE_FLOORPLAN_TCL      = $(BLOCK_HOME)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL     = $(BLOCK_HOME)/post_floorplan.tcl
export PRE_PDN_TCL            = $(BLOCK_HOME)/pre_pdn.tcl
export POST_PDN_TCL           = $(BLOCK_HOME)/post_pdn.tcl
export PRE_CTS_TCL            = $(BLOCK_HOME)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(BLOCK_HOME)/pre_global_route.tcl

export CTS_ARGS = -clk_nets CLK
