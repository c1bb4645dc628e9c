# agdomi: every view, the characterisation and the block
PYTHON311 ?= python3.11
PYTHON := .venv/bin/python
HDL21_PYTHON := .venv-hdl21/bin/python
CELLS := agdomi__hsinv_4 agdomi__pchbuf_8 agdomi__dpleaf4_1 agdomi__dpmerge_1 agdomi__cdcmp4_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95
SIGNOFF_CONFIG := signoff/agdomi.toml
export PYTHONPATH := $(CURDIR)

.PHONY: all build venvs spice extract kit benches datasheet views views-spice views-doc views-benches test unit signoff clean
all: venvs
	$(MAKE) build
build: spice layout extract kit lib verilog check-lib datasheet block hd16 benches

# Python environments, Hdl21 in one of its own
venvs: $(PYTHON) $(HDL21_PYTHON)
$(PYTHON): requirements/project.txt
	$(PYTHON311) -m venv .venv
	.venv/bin/pip install -q -r $<
	touch $@
$(HDL21_PYTHON): requirements/hdl21.txt
	$(PYTHON311) -m venv .venv-hdl21
	.venv-hdl21/bin/pip install -q -r $<
	touch $@

# schematics
spice: $(CELLS:%=build/spice/%.spice)
build/spice/%.spice: netlists/cells.py cells/%.toml
	$(HDL21_PYTHON) netlists/cells.py --out build/spice $*

# extraction of the committed layouts, for characterisation and the block
IDLE_LEAVES := build/extracted/dpleaf4_1_idle7.spice
LEAF_PINS := build/extracted/dpleaf4_1_pins8.spice
extract: $(CELLS:%=build/extracted/%.spice) $(IDLE_LEAVES) $(LEAF_PINS)
build/extracted/%.spice: mag/%.mag spice/%.spice
	signoff extract $(SIGNOFF_CONFIG) $*

# the leaf's fixture holds its seven idle leaves as one subcircuit, and takes the
# eight leaves' E pins back out of E
$(IDLE_LEAVES): build/extracted/agdomi__dpleaf4_1.spice agdomi/timing/idle.py
	$(PYTHON) -m agdomi.timing.idle $< --cell agdomi__dpleaf4_1 --copies 7 --name dpleaf4_1_idle7 --out $@
$(LEAF_PINS): build/extracted/agdomi__dpleaf4_1.spice agdomi/timing/idle.py
	$(PYTHON) -m agdomi.timing.idle $< --cell agdomi__dpleaf4_1 --copies 8 --pin E --name dpleaf4_1_pins8 --out $@

# the kit cells of the benches and hd16, extracted with wire resistance and renamed
KIT_RC := build/kit/kit_rc.spice
kit: $(KIT_RC)
$(KIT_RC): signoff/kit_rc.toml agdomi/bench/kit.py agdomi/spice.py
	$(PYTHON) -m agdomi.bench.kit --out $@

include mk/layout.mk mk/timing.mk mk/block.mk mk/hd16.mk

# comparator bench decks
BENCHES := iv isolation precharge keeper noise noise_dp16 sharing delay energy
benches: $(BENCHES:%=build/benches/dp16/%.sp)
$(BENCHES:%=build/benches/dp16/%.sp) &: $(wildcard agdomi/bench/*.py) agdomi/records.py spice/agdomi__dpleaf4_1.spice $(CELLS:%=cells/%.toml) $(KIT_RC)
	$(PYTHON) -m agdomi.bench.decks --out build/benches/dp16

# datasheet tables, with the kit's hd cells beside ours
KIT_TT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
datasheet: build/doc/cells.rst
build/doc/cells.rst: agdomi/datasheet.py agdomi/trip.py agdomi/timing/grids.py agdomi/records.py \
		$(CELLS:%=cells/%.toml) $(CORNERS:%=lib/agdomi__%.lib) $(CELLS:%=build/extracted/%.spice) $(KIT_TT_LIB)
	$(PYTHON) -m agdomi.datasheet --kit $(KIT_TT_LIB) --out $@

# committed views from the last build
views: views-spice views-layout views-timing views-doc views-benches
views-spice: spice
	cp build/spice/*.spice spice/
views-benches: benches
	mkdir -p benches/dp16
	cp build/benches/dp16/*.sp benches/dp16/
views-doc: datasheet
	cp build/doc/cells.rst doc/cells.rst

# tests and sign-off
# signoff runs first, and the unit tests that compare the benches with a second
# simulation read its run rather than simulating the benches again
test: venvs
	$(MAKE) signoff; status=$$?; AGDOMI_SIGNOFF_RUN=build/signoff/agdomi $(MAKE) unit && exit $$status
# One worker per core of the affinity. A test file stays on one worker, so a module's
# fixture (a signoff sim, an OpenROAD run) runs once.
unit:
	$(PYTHON) -m pytest -q -n $$(nproc) --dist loadfile
signoff:
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
