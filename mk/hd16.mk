# hd16, the kit-cell baseline: Yosys and ABC, then OpenROAD-flow-scripts

HD16_DIR = build/block/hd16
HD16_SYNTH_DIR = build/block/hd16-synth
HD16_NETLIST = $(HD16_SYNTH_DIR)/hd16.v
HD16_RTL = block/hd16/hd16.v
HD16_KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
HD16_SEED = 1
# the platform's DONT_USE_CELLS, which ABC must not pick either
HD16_DONT_USE = sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_*

HD16_FLOW = env -u CORNERS $(MAKE) -j1 -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/hd16/config.mk \
	WORK_HOME=$(CURDIR)/$(HD16_DIR) \
	RESULTS_DIR=$(CURDIR)/$(HD16_DIR) \
	LOG_DIR=$(CURDIR)/$(HD16_DIR)/logs \
	REPORTS_DIR=$(CURDIR)/$(HD16_DIR)/reports \
	OBJECTS_DIR=$(CURDIR)/$(HD16_DIR)/objects \
	NUM_CORES=$(shell nproc) \
	OR_SEED=$(HD16_SEED) \
	CORNERS=

.PHONY: hd16 hd16-equiv hd16-route
hd16: $(HD16_DIR)/6_final.gds hd16-equiv $(HD16_DIR)/hd16.sp $(HD16_DIR)/worst_vectors.json
hd16-route: $(HD16_DIR)/6_final.gds

# synthesis for delay
# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
$(HD16_NETLIST): $(HD16_RTL) block/hd16/synth.tcl block/hd16/abc_delay.script
	@mkdir -p $(@D)
	rm -f $@
	env TMPDIR=/tmp SYNTH_LIBERTY=$(HD16_KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib \
		SYNTH_DONT_USE="$(HD16_DONT_USE)" SYNTH_RTL=$(HD16_RTL) \
		SYNTH_ABC_SCRIPT=block/hd16/abc_delay.script SYNTH_OUT=$@ \
		yosys -q -l $(HD16_SYNTH_DIR)/yosys.log -c block/hd16/synth.tcl > /dev/null
	cat $@.stat

# place and route; the flow keeps time stamps of its own, so each change starts clean
$(HD16_DIR)/6_final.gds: $(HD16_NETLIST) block/hd16/config.mk block/hd16/constraint.sdc
	rm -rf $(HD16_DIR)
	$(HD16_FLOW)

# RTL against the synthesised and the routed netlist
hd16-equiv: $(HD16_SYNTH_DIR)/equiv.ok $(HD16_DIR)/equiv_final.ok
$(HD16_SYNTH_DIR)/equiv.ok: $(HD16_NETLIST) $(HD16_RTL) block/hd16/equiv.tcl block/hd16/equiv.py
	$(PYTHON) -m block.hd16.equiv $(HD16_NETLIST) --log $(HD16_SYNTH_DIR)/equiv.log
	touch $@
$(HD16_DIR)/equiv_final.ok: $(HD16_DIR)/6_final.gds $(HD16_RTL) block/hd16/equiv.tcl block/hd16/equiv.py
	$(PYTHON) -m block.hd16.equiv $(HD16_DIR)/6_final.v --log $(HD16_DIR)/logs/equiv_final.log
	touch $@

# routed wire of every net, and the block as a subcircuit of kit cells
$(HD16_DIR)/hd16.spef: $(HD16_DIR)/6_final.gds block/tagcmp16/dp_wires.tcl
	rm -f $@
	WIRES_ODB=$(HD16_DIR)/6_final.odb WIRES_SPEF=$@.part \
	RCX_RULES=$(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules \
		openroad -no_init -no_splash -threads 1 -exit block/tagcmp16/dp_wires.tcl \
		> $(HD16_DIR)/logs/hd16_wires.log 2>&1 || { tail -5 $(HD16_DIR)/logs/hd16_wires.log; exit 1; }
	mv $@.part $@
$(HD16_DIR)/hd16.sp: $(HD16_DIR)/hd16.spef block/hd16/spice.py $(KIT_RC)
	$(PYTHON) -m block.hd16.spice --netlist $(HD16_DIR)/6_final.v --spef $< --kit $(KIT_RC) --out $@

# OpenSTA's ranking of the single-bit vectors at each corner
$(HD16_DIR)/worst_vectors.json: $(HD16_DIR)/hd16.spef block/hd16/sta.tcl block/hd16/vectors.py
	$(PYTHON) -m block.hd16.vectors --netlist $(HD16_DIR)/6_final.v --spef $< --runs $(HD16_DIR)/sta --out $@
