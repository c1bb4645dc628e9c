# tagcmp16 through OpenROAD-flow-scripts

BLOCK_DIR = build/block/tagcmp16
BLOCK_WIRES_SOURCES = block/tagcmp16/dp_wires.tcl block/tagcmp16/dp_wires.py
# tests/test_sta_path.py reads the routed block through these; the flow does not
BLOCK_PATH_SOURCES = block/tagcmp16/sta_path.tcl block/tagcmp16/sta_path.py
BLOCK_SOURCES = $(filter-out $(BLOCK_WIRES_SOURCES) $(BLOCK_PATH_SOURCES),$(wildcard block/tagcmp16/*.v block/tagcmp16/*.mk block/tagcmp16/*.sdc block/tagcmp16/*.tcl block/tagcmp16/*.py))
# build/extracted/CELL.gds comes with the extraction rule's .spice
BLOCK_VIEWS = $(foreach cell,$(CELLS),lef/$(cell).lef build/extracted/$(cell).spice) lib/agdomi__tt_025C_1v80.lib
BLOCK_SEED = 1
# The detailed route differs with the number of threads, and so does whether it passes
# signoff's routed check (doc/design.rst), so every machine routes with two, as CI's does.
BLOCK_THREADS = 2

# The flow reads CORNERS as its own multi-corner switch, so ours is cleared.
# Its steps are not safe under a parallel make, so it runs -j1 and uses NUM_CORES.
BLOCK_FLOW = env -u CORNERS $(MAKE) -j1 -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/tagcmp16/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_DIR) \
	RESULTS_DIR=$(CURDIR)/$(BLOCK_DIR) \
	LOG_DIR=$(CURDIR)/$(BLOCK_DIR)/logs \
	REPORTS_DIR=$(CURDIR)/$(BLOCK_DIR)/reports \
	OBJECTS_DIR=$(CURDIR)/$(BLOCK_DIR)/objects \
	NUM_CORES=$(BLOCK_THREADS) \
	OR_SEED=$(BLOCK_SEED) \
	BLOCK_PYTHON=$(abspath $(PYTHON)) \
	CORNERS=

.PHONY: block
block: $(BLOCK_DIR)/6_final.gds $(BLOCK_DIR)/dp_wires.sp

# The flow tracks its own steps by time stamps only, so every change starts
# a clean run. The GDS is the flow's last output, after 6_final.odb.
$(BLOCK_DIR)/6_final.gds: $(BLOCK_SOURCES) $(BLOCK_VIEWS)
	rm -rf $(BLOCK_DIR)
	$(BLOCK_FLOW)

# Routed wire of the DP and reference nets for the benches
$(BLOCK_DIR)/dp_wires.sp: $(BLOCK_DIR)/6_final.gds $(BLOCK_WIRES_SOURCES)
	rm -f $@ $(BLOCK_DIR)/dp_wires.spef $(BLOCK_DIR)/routed.v
	WIRES_ODB=$(BLOCK_DIR)/6_final.odb WIRES_SPEF=$(BLOCK_DIR)/dp_wires.spef WIRES_VERILOG=$(BLOCK_DIR)/routed.v \
	RCX_RULES=$(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules \
		openroad -no_init -no_splash -threads 1 -exit block/tagcmp16/dp_wires.tcl \
		> $(BLOCK_DIR)/logs/dp_wires.log 2>&1 || { tail -5 $(BLOCK_DIR)/logs/dp_wires.log; exit 1; }
	$(PYTHON) -m block.tagcmp16.dp_wires $(BLOCK_DIR)/dp_wires.spef --out $@
