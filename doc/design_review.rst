Design review
=============

This table carries the findings on the plan. Each gives the case that failed, the fix that the design now carries, and the test or run that covers it. Where the part is not built yet, the last column names the issue that will build it, and the item stands on ``signoff/pending`` until then.

Rows 1 to 11 come from the first review of the plan, which worked each case at schematic level with the kit's models. Rows 12 and 13 come from a second review (issue 9), which found its cases by reading the plan and simulated nothing. Row 12's fixture is now built and simulated by signoff's arcs check, and row 13 by the isolation bench.

Rows 17 and 18 were found while the leaf and the merge were drawn (issue 3). The 0.65 um low-Vt finger failed lvtn.9 in a DRC run of a trial cell. The lvtn spacing across VGND and the 29 free sites between tap columns were worked out from the rules and from the columns that ``tests/test_tap_guard.py`` checks against tapcell.

Rows 19 to 21 come from a review of the comparator as built against the parts still to come (issue 16), which ran each case on the extracted cells with the routed wire. Rows 22 to 25 of that review belong to later issues and are not in this table yet. While row 20 was fixed, the STA comparison found that OpenSTA times the eight leaves on E as parallel gates, and the fix for that is part of row 20.

Row 37 was found by a KLayout run of poly.7 on commit fa940ff (issue 37), on the cells, signoff's abutment rows and the routed tagcmp16.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The iv bench in DC cannot hold VP. With the precharge off, VP settles where leakages balance (0.90 V at tt), and the enhanced over plain ratio came out between 0.51 and 2.89, so a correct design fails diode_forward.
     - high
     - Transient bench: ideal anode and cathode sources, VP precharged by the merge and released by CLK, current read 1 ns after release, VP printed at the same instant.
     - iv bench at four corners (``benches/dp16/iv.sp``); signoff's faults check plants extra_diode_removed, which fails diode_forward
   * - 2
     - The flow's Yosys step rejects the nine drivers of E, the floorplan's dead-logic removal keeps only one of them, and timing-driven placement can remove a clock buffer.
     - high
     - tagcmp16 is read with ``SYNTH_NETLIST_FILES``. Our instances and the CLK, PCLK and E nets are ``dont_touch`` from the floorplan on, released only around the power grid. The block script compares the final instance list with the netlist before routing.
     - ``make block`` and signoff's routed check on the DP comparator
   * - 3
     - With VP biased at VDD the leaf's diode couples E to the precharged partition node, so E pulled low by signoff stays at 0.30 V, and a three-state model fails logic.
     - high
     - The leaf is simulated with a real merge on E, VP and CLK in its fixture, E is modelled as a precharged node and VP is left open.
     - signoff logic and arcs on dpleaf4_1
   * - 4
     - The characteriser and signoff would simulate the leaf in different circuits, 2 to 3 fF and a keeper apart.
     - high
     - The characteriser reads the same fixture as signoff.
     - signoff arcs on dpleaf4_1 and dpmerge_1; the characteriser reads the leaf's fixture from ``signoff/agdomi.toml``
   * - 5
     - Reversing the diode reverses all eight leaves, nothing pulls E down, and isolation passes.
     - high
     - The isolation bench also prints E at the end (isolation_drive), which diode_reversed must fail.
     - signoff's faults check plants diode_reversed, which fails isolation_drive at every corner
   * - 6
     - Isolation collapses when several partitions fire or when VP carries wire or a capacitor (16% of VDD with seven firing at ff -40 C, 49% at tt with a 5 fF VP capacitor).
     - high
     - The extra diode is sized against the whole VP capacitance, VP has no capacitor, and the bench fires 1, 2, 4 and 7 partitions with the routed wire.
     - isolation bench at four corners with the routed VP (``benches/dp16/isolation.sp``), rows isolation_min and isolation_end
   * - 7
     - With hvt PMOS, junction areas and wire, dp16 was 10 to 22% slower than hd16 in the same simulator.
     - high
     - hsinv_4 takes a low-Vt PMOS of 6.03/0.35 um in nine fingers of 0.67 um (wider low-Vt fingers break lvtn.9 against the row above), and the DP floorplan keeps E and VP short. hd16 is simulated in the same bench from extracted kit cells.
     - the delay bench (``benches/dp16/delay.sp``) runs dp16, ref16 and hd16 from extracted cells in one deck per corner; in the signoff run of doc/results.rst dp16 is 0.66 to 0.70 of hd16 (row dp16_vs_hd16)
   * - 8
     - One ngspice process per grid point and per delay vector does not fit CI's hour on two cores.
     - high
     - One deck per cell and corner loops its whole grid, delay vectors share one deck, and CI prints each step's wall time against the core-minute budget.
     - ``.ci/run`` step times; the characteriser's deck per cell and corner
   * - 9
     - A keeper chosen by the noise bench alone leaves the inactive node at 41% once E and VP are wired.
     - medium
     - The keeper stays set by noise, isolation is closed by the extra diode and a short VP, and a raised keeper is written down with its reason.
     - the keeper sweep at ff_100C_1v95 (``make keeper-sweep``, doc/keeper_sweep.rst), which runs isolation and noise for each of ten keepers; signoff's isolation and noise rows at every corner with the chosen 0.42/0.9 keeper
   * - 10
     - A 0.42 um hvt PMOS of 6.9 um or longer stops ngspice at ss 100 C ("Pclm is not positive").
     - medium
     - Long keepers are split into pieces of at most 4 um.
     - ``tests/test_devices.py`` runs an operating point of every geometry in ``spice/`` at the four corners
   * - 11
     - 0.84 um legs do not fit a 2.72 um row as one finger.
     - medium
     - One NMOS finger is at most 0.65 um, and wider devices are fingered.
     - signoff drc and lef on every cell, the leaf's legs of two 0.42 um stacks among them
   * - 12
     - The leaf's fixture carries one diode gate on VP where the block has eight and about 3 fF of wire, so the D to E table could be tens of picoseconds short, and signoff agrees with it because it simulates the same fixture.
     - high
     - The leaf's fixture loads VP with seven idle leaves and the budgeted wire, counting their E load once, and STA's D to MISS delay is compared with the delay bench at one point.
     - signoff arcs on dpleaf4_1 in that fixture; ``tests/test_sta_path.py`` compares STA's D_N[0] to MISS on the routed tagcmp16 with ngspice at tt and ss; ``tests/test_bench_crosscheck.py`` compares the delay bench's D_N[0] vector with STA on the routed tagcmp16 at tt within 10%
   * - 13
     - The isolation bench fixes only how many partitions fire. Matching bits of an inactive partition share charge with internal nodes that an earlier A discharged, and a firing partition with two mismatched bits pulls E faster, so the worst inactive node can be missed.
     - high
     - The bench drives complete 16-bit words. Inactive bits match, with their internal nodes discharged beforehand by the opposite A, and firing partitions run with one and with two mismatched bits.
     - isolation bench: eight cycles of whole words, each starting its precharge on the complement address; sharing bench: the all-match word, started the same way; ``tests/test_bench_crosscheck.py`` runs the all-match cycle without the complement address and checks that the partition node then dips less
   * - 14
     - The first release was characterised on capacitance-only extraction. With ``parasitics = "rc"`` the arcs check failed 37 of 90 items, and hsinv_4's rising output, the comparator's critical edge, was 24.9 ps in the Liberty against 31.5 ps on the RC netlist at tt.
     - high
     - Every extraction carries wire resistance (``parasitics = "rc"`` for the whole library), and every table is characterised on it. hsinv_4's gate bar is strapped on li1. pchbuf_8 keeps one gate contact, because a strap on met1 cost as much as it saved (doc/design.rst).
     - signoff arcs on the RC netlists of every cell; ``make rc-compare``
   * - 15
     - Abutment with a wider set of hd cells failed hvtp.1 and hvtp.2 where two hvtp shapes met at a point: hsinv_4 had no hvtp, so two of them in flipped rows left diagonal gaps beside hvt cells.
     - high
     - hsinv_4 takes a standard-Vt PMOS and an hvtp strip along the row line over its whole width (row 16). ``library.abuts`` names sixteen kit cells with differing implant edges.
     - signoff abutment with the wider list
   * - 16
     - No low-Vt PMOS cell abuts itself in every offset. Its lvtn keeps hvtp off the row line over its width (lvtn.9), so two such cells in rows that share VPWR leave hvtp gaps whose ends meet closer than 0.38 um at some offset of the 0.46 um site grid. With hvtp corner pieces of 0.42 um, two inverters overlapping by two sites failed hvtp.2.
     - high
     - hsinv_4 uses five standard-Vt PMOS fingers of 0.67/0.15 um, which ``make hsinv-study`` showed faster than the low-Vt design on the E-to-MISS path at three corners, because its gate loads E less. The stick compiler refuses a low-Vt PMOS.
     - signoff abutment; ``tests/test_sticks.py``; ``make hsinv-study``
   * - 17
     - The plan's 0.65 um low-Vt extra diode puts lvtn within 0.185 um of the row's hvtp (lvtn.9), and a low-Vt NMOS at the usual height keeps lvtn only 0.11 um from the same device in a flipped leaf across VGND (lvtn.2).
     - high
     - Low-Vt fingers are 0.42 um and start 0.135 um higher, so lvtn begins 0.19 um above the rail, and the cell's hvtp starts lvtn.9 above the lvtn. The extra diode is two 0.42 um fingers (0.84 um), which the first review ran without a VP capacitor.
     - signoff drc and abutment on dpleaf4_1 and dpmerge_1; ``tests/test_sticks.py``
   * - 18
     - tapcell places a tap every 30 sites in alternate columns of R0 and MX rows, so two adjacent rows leave only 29 free sites between taps, and a 32-site leaf cannot stand in four rows of two without covering a tap column.
     - high
     - The leaf is drawn in 29 sites (28 since the 0.9 um keeper of issue 5), with its keeper and precharge PMOS over the diode, and the two columns sit against a channel at site 60, in sites 32 to 59 and 61 to 88.
     - ``make block`` with the tap guard of ``block/tagcmp16/place_group.tcl``; signoff's routed check
   * - 19
     - MISS's routed wire (3.76 fF) was in no bench. With it, precharge_time at ss_100C_1v60 was 1021 ps against 1000 ps, and 1066 ps with 6 fF, the wire and one more gate input, because hsinv_4 pulls MISS down through one 0.42 um NMOS.
     - high
     - ``dp_wires.sp`` carries MISS's routed wire, so every comparator bench has it, and hsinv_4's NMOS is 0.65 um. The cost in trip point, input capacitance and D to MISS is in doc/design.rst.
     - precharge bench at four corners in signoff; ``tests/test_precharge_margin.py``, the same bench with 2.4 fF more on MISS at four corners
   * - 20
     - hsinv_4's A tables stopped at 0.58 ns while E falls in up to 1.9 ns, so OpenSTA extrapolated (D0_N to MISS at ss 657 ps against 549 ps in ngspice), and STA counted E's fixture load twice, once in the leaf's tables and again from the merge's E pin and the routed wire (801 ps).
     - high
     - hsinv_4's slews run to 2.4 ns with max_transition to match. The leaf's load index is STA's whole load on E, and its fixture takes the merge's pin back out of E and holds no E wire. E is a wired output, an ``inout`` in Liberty, Verilog and LEF, so OpenSTA no longer times the eight leaves as parallel gates.
     - ``tests/test_reach.py``; ``tests/test_leaf_fixture.py``; ``tests/test_sta_path.py``, STA of the routed tagcmp16 against ngspice at tt and ss within 10%, with no arc past its table; signoff arcs and logic on dpleaf4_1
   * - 21
     - CI would not fit 60 minutes on two cores: a clean clone pinned to two cores took 25.1 min, with pytest serial (263 s), and the remaining cells, benches, faults and hd16 were estimated at 25 to 45 minutes more.
     - high
     - Unit tests run in parallel, one worker per core, with each file on one worker. The leaf's characterisation and signoff's runs of it were timed part by part, and doc/ci.rst keeps the budget, what was tried and the last two-core run.
     - a clean-clone CI run pinned to two cores at every landing that adds cells or benches (doc/ci.rst)
   * - 28
     - The leaf's Liberty CLK was its fixture's whole CLK net (7.55 against 0.73 fF), and E and VP had none.
     - medium
     - The fixture's other cells take a copy of CLK. E and VP come from the bare leaf, and the eight E pins go back out of E.
     - ``tests/test_leaf_pins.py``; ``tests/test_leaf_fixture.py``
   * - 31
     - tagcmp16.v with the cell models gave MISS = x on 34 of 38 compares, because every idle leaf drove E high.
     - medium
     - The leaf's E is a strong 0 after a firing leg until CLK falls, and a weak 1 otherwise. The merge lets go of E and VP while CLK is high.
     - ``tests/test_tagcmp16_models.py``; signoff's logic check on the leaf and the merge
   * - 37
     - The merge's E precharge and cdcmp4_1's precharge, 0.84 um fingers beside 0.42 and 0.6 um ones, had 0.135 um of diffusion past the gate below the narrower finger's span, under poly.7's 0.25 um; signoff's drc deck has no poly.7.
     - high
     - The stick compiler runs a wider finger's own diffusion 0.25 um past its gate and keeps the next gate 0.325 um away; the merge's VP precharge and cdcmp4_1's precharge stand 55 nm further from the finger beside them. cdcmp4_1 sits off the middle of its sites where the tagcmp16 route passes m1.2 (doc/design.rst).
     - ``tests/test_poly7.py`` on every cell, two rows and the routed tagcmp16; ``tests/test_sticks.py``; signoff's routed check
