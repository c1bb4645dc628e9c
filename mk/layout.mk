# Layouts from the stick diagrams, GDS and LEF from Magic

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES = $(wildcard agdomi/layout/*.py) agdomi/records.py

.PHONY: layout views-layout
layout: $(CELLS:%=build/mag/%.mag) $(CELLS:%=build/gdstk/%.gds) $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

build/mag/%.mag: sticks/%.py cells/%.toml $(LAYOUT_SOURCES)
	$(PYTHON) -m agdomi.layout sticks/$*.py --mag $@

build/gdstk/%.gds: sticks/%.py cells/%.toml $(LAYOUT_SOURCES)
	$(PYTHON) -m agdomi.layout sticks/$*.py --gds $@

# Magic reads the committed layout, so these follow mag/ and not the sticks.
build/gds/%.gds: mag/%.mag magic/gds.tcl
	@mkdir -p $(@D)
	CELL=$* MAG=mag OUT=$@ $(MAGIC) magic/gds.tcl > $(@D)/$*.log 2>&1
	test -s $@

build/lef/%.lef: mag/%.mag magic/lef.tcl
	@mkdir -p $(@D)
	CELL=$* MAG=mag OUT=$@ $(MAGIC) magic/lef.tcl > $(@D)/$*.log 2>&1
	test -s $@

views-layout: $(CELLS:%=build/mag/%.mag) $(CELLS:%=build/lef/%.lef)
	cp build/mag/*.mag mag/
	cp build/lef/*.lef lef/
