# Characterisation, Liberty and Verilog views

TIMING_LIBS = $(CORNERS:%=build/lib/agdomi__%.lib)
TIMING_VERILOG = $(CELLS:%=build/verilog/%.v)
TIMING_NETLISTS = $(CELLS:%=build/extracted/%.spice)
# The leaf's fixture comes from the sign-off configuration
TIMING_SOURCES = $(wildcard agdomi/timing/*.py) agdomi/records.py \
	signoff/agdomi.limits.toml $(SIGNOFF_CONFIG) $(CELLS:%=cells/%.toml)

.PHONY: lib verilog check-lib views-timing

lib: $(TIMING_LIBS)

verilog: $(TIMING_VERILOG)

$(TIMING_LIBS) &: $(TIMING_NETLISTS) $(IDLE_LEAVES) $(LEAF_PINS) $(CELLS:%=lef/%.lef) $(TIMING_SOURCES)
	$(PYTHON) -m agdomi.timing lib $(CELLS) --netlists build/extracted --lef lef \
		--runs build/char --out build/lib

$(TIMING_VERILOG) &: $(TIMING_LIBS) $(TIMING_SOURCES)
	$(PYTHON) -m agdomi.timing verilog $(CELLS) --lib build/lib --out build/verilog

check-lib: $(TIMING_LIBS)
	$(PYTHON) -m agdomi.timing check-lib $(TIMING_LIBS)

views-timing: $(TIMING_LIBS) $(TIMING_VERILOG)
	mkdir -p lib verilog
	cp $(TIMING_LIBS) lib/
	cp $(TIMING_VERILOG) verilog/

# Datasheet point on the capacitance-only and on the RC extraction, for the design notes
.PHONY: rc-compare
rc-compare: build/doc/rc_compare.txt
build/doc/rc_compare.txt: $(TIMING_NETLISTS) $(TIMING_SOURCES)
	@mkdir -p $(@D)
	signoff extract $(SIGNOFF_CONFIG) -D parasitics=c --to build/extracted-c --out build/signoff/extract-c $(CELLS)
	rm -f $@.part
	for cell in $(CELLS); do \
		for kind in c rc; do \
			netlist=build/extracted/$$cell.spice; [ $$kind = c ] && netlist=build/extracted-c/$$cell.spice; \
			$(PYTHON) -m agdomi.timing point $$cell --netlist $$netlist --runs build/point/$$kind/$$cell >> $@.part || exit 1; \
		done; \
	done
	mv $@.part $@

# hsinv_4 PMOS choice at schematic level, three corners
.PHONY: hsinv-study
hsinv-study: build/doc/hsinv_vt.txt
build/doc/hsinv_vt.txt: benches/hsinv_vt.sp agdomi/study.py agdomi/ngspice.py
	$(PYTHON) -m agdomi.study --out $@

# keeper ratio sweep of the DP comparator at ff_100C_1v95; not part of the build
SWEEP_JOBS ?= 4
.PHONY: keeper-sweep
keeper-sweep: build/doc/keeper_sweep.rst
build/doc/keeper_sweep.rst: agdomi/bench/sweep.py agdomi/bench/decks.py agdomi/bench/post.py agdomi/bench/schedule.py build/block/tagcmp16/dp_wires.sp $(CELLS:%=build/extracted/%.spice) $(KIT_RC)
	$(PYTHON) -m agdomi.bench.sweep --jobs $(SWEEP_JOBS) --out $@
