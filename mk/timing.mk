# Characterisation, Liberty and Verilog views

TIMING_LIBS = $(CORNERS:%=build/lib/agdomi__%.lib)
TIMING_VERILOG = $(CELLS:%=build/verilog/%.v)
TIMING_NETLISTS = $(CELLS:%=build/extracted/%.spice)
TIMING_SOURCES = $(wildcard agdomi/timing/*.py) agdomi/records.py \
	signoff/agdomi.limits.toml $(CELLS:%=cells/%.toml)

.PHONY: lib verilog check-lib views-timing

lib: $(TIMING_LIBS)

verilog: $(TIMING_VERILOG)

$(TIMING_LIBS) &: $(TIMING_NETLISTS) $(CELLS:%=lef/%.lef) $(TIMING_SOURCES)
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
