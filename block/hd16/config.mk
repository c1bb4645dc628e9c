export DESIGN_NAME = hd16
export PLATFORM    = sky130hd

export BLOCK_HOME   := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export PROJECT_HOME := $(abspath $(BLOCK_HOME)/../..)

# Yosys and ABC run before the flow, with our recipe (mk/hd16.mk)
export SYNTH_NETLIST_FILES = $(PROJECT_HOME)/build/block/hd16-synth/hd16.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# A core of 33 by 33 um. The platform's met5 straps need one taller than 29 um.
export DIE_AREA  = 0 0 44 44
export CORE_AREA = 5.52 5.44 38.64 38.08

# The synthesised netlist is the baseline, so the flow adds no port buffers and,
# without timing-driven placement, does not run remove_buffers on it either.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
