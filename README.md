# agdomi

agdomi is a small SKY130 standard-cell library for one job: a 16-bit cache tag comparator in diode-partitioned (DP) domino whose data-to-miss path beats what synthesis gets from sky130_fd_sc_hd. The circuit follows "Fast Tag Comparator Using Diode Partitioned Domino for 64b Microprocessors" (Suzuki, Kim and Roy). Every cell is drawn by us in 2.72 um rows on the hd site (unithd), so our cells abut the kit's hd cells and are placed and routed beside them.

## Cells

| Cell | Function | Status |
|---|---|---|
| agdomi__hsinv_4 | high-skew output inverter (short standard-Vt PMOS), Y = !A | every view |
| agdomi__pchbuf_8 | precharge driver, X = A | every view |
| agdomi__dpleaf4_1 | DP partition leaf: four legs on a partition node, its keeper, and the diode to E gated by VP | every view |
| agdomi__dpmerge_1 | shared-diode merge: E and VP precharge, the keeper Kw and the extra diode | every view |
| agdomi__cdcmp4_1 | reference comparator: four bits in complex domino, eight legs on one precharged node E | every view |
| agdomi__th22_1, agdomi__th12_1, agdomi__cd4_1 | completion detection | not drawn yet |

`signoff/pending` lists everything that is not met or not built yet, with its reason.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (required): `signoff run signoff/agdomi.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on `signoff/pending` |
| Python 3.11 | `.venv` (gdstk, liberty-parser, numpy, pytest) and `.venv-hdl21` (hdl21 7.0.0, sky130-hdl21 7.0.0), pinned in `requirements/` |
| Magic, Netgen, ngspice, OpenSTA, Yosys, OpenROAD | GDS and LEF, extraction, characterisation, Liberty read-back, the block |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | tagcmp16 and hd16 on sky130hd |
| sky130A in `$PDK_ROOT` | models, rules and the hd cells |

## Build and test

On a fresh machine with the tools above, from the project root:

```
make
make test
```

`make` first creates both venvs from `requirements/`, then writes every view into `build/` (schematics from `netlists/`, layouts from `sticks/`, GDS and LEF from Magic, the extraction from `signoff extract` with the leaf's seven idle leaves of its fixture as one scaled subcircuit and the eight leaves' E pins as one more, Liberty and Verilog from the characteriser, and the routed tagcmp16). `make test` runs `signoff run signoff/agdomi.toml` whole and then the unit tests, one pytest worker per core. The tests that compare the benches with a second simulation read signoff's run of them at tt (build/signoff/agdomi); run alone, pytest simulates those benches itself. `.ci/run` installs the Debian packages that it needs (make), runs both commands and prints the wall time of each step and the pending list. The committed views in `spice/`, `mag/`, `lef/`, `lib/` and `verilog/` are copied from `build/` by `make views`, and signoff's rebuilt check compares them with each new build. `make block` also writes `build/block/tagcmp16/dp_wires.sp`, the routed capacitance of E, VP, PCLK and MISS and of ref16's nets for the benches, and `tests/test_dp_smoke.py` simulates the assembled DP comparator from the extracted cells and that file. `make kit` writes `build/kit/kit_rc.spice`, the RC extraction of the kit cells that the benches and hd16 place, under names of our own (`signoff/kit_rc.toml`, `agdomi/bench/kit.py`). `make hd16` builds the baseline that the DP comparator must beat, the same compare synthesised for delay to sky130_fd_sc_hd and routed on its own, and writes its subcircuit with the routed wire (`build/block/hd16/hd16.sp`) and OpenSTA's slowest vectors at each corner (`build/block/hd16/worst_vectors.json`), as block/hd16/README.rst describes. The comparator benches of the specification (iv, isolation, precharge, keeper, noise, sharing, delay, energy) are ngspice decks in `benches/dp16/`, written by `agdomi/bench/decks.py` (`make benches`, committed by `make views`). signoff runs them at every corner on the extracted cells with the routed wire, and `agdomi/bench/post.py` reads their figures from the waveforms they write. The noise row's 30 mismatch samples run `noise_dp16`, the noise deck with dp16 alone. The faults that they must catch are patches in `tests/faults/`, planted by signoff's faults check. `tests/test_poly7.py` runs the kit's rule poly.7, which the deck of signoff's drc check lacks, with `agdomi/layout/poly7.drc` in KLayout on every cell, two abutted rows of them and the routed tagcmp16 (doc/design.rst). Three studies behind doc/design.rst are rerun by `make rc-compare` (each cell's datasheet point on the capacitance-only and the RC extraction), `make hsinv-study` (the inverter's PMOS choice, `benches/hsinv_vt.sp`) and `make keeper-sweep` (the leaf's keeper ratio at ff_100C_1v95, which writes `build/doc/keeper_sweep.rst`, committed as `doc/keeper_sweep.rst`). CI does not run the studies.

## Layout

| Path | Contents |
|---|---|
| cells/ | one record per cell: pins, directions, uses, functions |
| netlists/ | Hdl21 schematics |
| sticks/ | stick diagrams |
| agdomi/ | stick compiler, characteriser, Liberty and Verilog writers, bench decks and their figures |
| magic/ | Magic batch scripts for GDS and LEF |
| block/ | tagcmp16 netlist, flow configuration and hooks; hd16 RTL, synthesis recipe and flow configuration |
| benches/ | ngspice decks: dp16/ for the specification's benches, and the design studies |
| signoff/ | sign-off configuration, the extraction configuration of the benches' kit cells, the locked limits and the pending list |
| doc/ | design notes, the datasheet (doc/cells.rst, written by `make views`), bench results (doc/results.rst), the design review and CI's time budget (doc/ci.rst) |
| tests/ | unit tests; cases/ holds inputs we wrote, faults/ the planted faults |
