Design notes
============

The comparator evaluates while CLK is high. Eight partition leaves pull the wired node E low through their diodes on a mismatch, and the high-skew inverter hsinv_4 turns the falling E into a rising MISS. The precharge driver pchbuf_8 buffers CLK to every precharge gate of one comparator. This release adds the reference comparator cdcmp4_1, places ref16 beside the DP comparator in tagcmp16, and builds hd16, the same compare synthesised from hd cells, so that the delay and energy benches judge all three in one run. The circuit follows "Fast Tag Comparator Using Diode Partitioned Domino for 64b Microprocessors" (Suzuki, Kim and Roy), re-sized for SKY130 at 1.8 V.

Every cell sits in a 2.72 um row on the hd site (0.46 um), with met1 rails 0.48 um wide on the cell edges, signal pins on li1 and no taps of its own. Layouts are written by the stick compiler from ``sticks/CELL.py`` and signed off as the GDS that Magic writes from ``mag/CELL.mag``. Every extraction carries wire resistance as well as capacitance (``parasitics = "rc"`` in ``signoff/agdomi.toml``), and the Liberty tables are characterised on that netlist.

The DP comparator
-----------------

A 16-bit compare has 32 footless legs. Bit i mismatches when A_N[i] and D[i] both conduct, or A[i] and D_N[i]. The DP comparator splits the legs into eight partition leaves of four legs (two bits) each. Every leaf has its own partition node EP with a precharge PMOS and a keeper, and EP reaches the shared node E through a low-Vt NMOS diode whose gate is the shared node VP. One merge cell precharges E and VP, holds E with the keeper Kw, and carries the extra diode (gate and drain on VP, source on E) that lets VP follow E down one threshold above it. When a leg fires, its EP falls, the diode of that leaf turns on with its gate near VDD, and E follows. The other leaves stay high, because their diodes see a gate only about one threshold above their source. hsinv_4 turns the falling E into MISS, and pchbuf_8 drives CLK to every precharge gate.

.. list-table:: Phases
   :header-rows: 1

   * - Phase
     - CLK
     - A
     - D, D_N
     - EP, E, VP
     - MISS
   * - precharge
     - 0
     - may change
     - both 0
     - pulled to VDD
     - 0
   * - evaluate
     - 1
     - stable
     - at most one rail rises, once
     - fall only
     - rises on a mismatch

Inputs outside these rules are illegal. The cell configuration in ``signoff/agdomi.toml`` gives them as ``precharge = "!CLK"`` and a ``legal`` expression that forbids both rails of a bit high and any D rail high while CLK is low.

Partition leaf
~~~~~~~~~~~~~~

.. list-table:: agdomi__dpleaf4_1 pins
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - A0, A1
     - input
     - tag bits from the address register, stable in evaluate
   * - D0, D0_N, D1, D1_N
     - input
     - dual-rail tag bits from the tag array, both low in precharge
   * - CLK
     - input
     - precharge clock from pchbuf_8
   * - VP
     - inout
     - shared diode gate, driven by the merge; no timing in Liberty
   * - E
     - output
     - shared domino node, 1 in precharge, pulled low on a miss

.. list-table:: agdomi__dpleaf4_1 devices
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
   * - four legs, each two stacks of A or A_N under D
     - nfet_01v8
     - 0.42/0.15 per transistor
   * - diode, EP to E, gate VP
     - nfet_01v8_lvt
     - 2 x 0.42/0.15
   * - EP precharge
     - pfet_01v8_hvt
     - 0.42/0.15
   * - keeper switch, gated by the feedback inverter of EP
     - pfet_01v8_hvt
     - 0.42/0.15
   * - keeper weak PMOS, gate on VGND
     - pfet_01v8_hvt
     - 0.42/0.9
   * - feedback inverter of EP, and the A0 and A1 inverters
     - nfet_01v8, pfet_01v8_hvt
     - 0.42/0.15 each

The leaf is 28 sites wide (12.88 um, 35.0 um2). The width is not free. tapcell places a tap every 30 sites in R0 rows (sites 30, 90) and in MX rows (site 60), so in any two adjacent rows only sites 31 to 59 and 61 to 89 are clear of taps. Four rows of two leaves therefore need a leaf of at most 29 sites, and site 60 becomes the channel between the two columns. The leaf was 29 sites until the keeper's weak PMOS went from 1.35 um to 0.9 um long (see "Keeper ratio"), and the spare site now sits at the outer end of each column.

The legs are folded about EP, with D on top: VGND, A, D, EP, D, A, VGND. Both D fingers share one poly contact at the EP column, which is also the D pin. The outer A fingers each have their own contact, tied on met1 above the channel, and neighbouring legs share their VGND columns. The A0 inverter sits at the left edge and the A1 inverter after the last leg, each sharing its gate poly with the nearest leg of the same polarity. EP runs on met1 just above the VGND rail.

The right end holds the diode, and over it the PMOS chain of EP (precharge, switch and weak PMOS), so the diode, E, VP and CLK sit within 1.5 um of the right edge. The feedback of the keeper crosses on li1 between the channel and the PMOS. The diode is 0.135 um higher than the other NMOS, so that its lvtn starts 0.19 um above the rail and keeps lvtn.2 from a flipped leaf below. The hvtp of the leaf then starts 0.38 um above the lvtn (y = 1.35 um instead of 1.25 um), which is lvtn.9, and it still reaches the row line over the whole width as in hd.

Merge
~~~~~

.. list-table:: agdomi__dpmerge_1 pins
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - CLK
     - input
     - precharge clock
   * - E
     - output, three-state
     - driven high in precharge, held by Kw in evaluate
   * - VP
     - output, three-state
     - driven high in precharge, follows E through the extra diode in evaluate

.. list-table:: agdomi__dpmerge_1 devices
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
   * - E precharge
     - pfet_01v8_hvt
     - 0.84/0.15
   * - VP precharge
     - pfet_01v8_hvt
     - 0.42/0.15
   * - Kw switch and its feedback inverter
     - pfet_01v8_hvt, nfet_01v8
     - 0.42/0.15
   * - Kw weak PMOS, gate on VGND
     - pfet_01v8_hvt
     - 0.42/1.35
   * - extra diode, gate and drain on VP, source on E
     - nfet_01v8_lvt
     - 2 x 0.42/0.15

The plan started the extra diode at 0.65 um. A single low-Vt finger that wide puts its lvtn within 0.185 um of the hvtp at y = 1.25 um (lvtn.9 asks 0.38 um), and the lvtn rules allow no finger under 0.42 um, so the smallest legal diode is two fingers of 0.42 um. The review ran 0.84 um without a VP capacitor and the inactive node held 1.63 V at tt, which is on the side that isolation needs. The merge is 14 sites (6.44 um, 17.5 um2).

Models and fixtures
~~~~~~~~~~~~~~~~~~~

The leaf is characterised and signed off in one fixture, written once as its ``[[cell]]`` entry in ``signoff/agdomi.toml``: a real merge on E, VP and CLK, seven idle leaves on E and VP, and VP's wire budget of 3 fF. VP is never biased. The characteriser reads the fixture from that file, so the tables and signoff's re-simulation see one circuit.

The seven idle leaves are one subcircuit, ``dpleaf4_1_idle7``, which ``make extract`` writes from the extracted leaf (``agdomi/timing/idle.py``). Every device takes ``m=7``, every wire capacitor seven times its value and every wire resistor a seventh. Their pins are tied alike and they start from one operating point, so the seven hold the same node voltages, and one scaled copy is the same circuit. ``tests/test_idle.py`` runs a D0 leg in the fixture both ways at tt and asks for E's fall within 0.05 ps and VP and the leg's partition node within 0.1 mV. A run of that deck at tt, before the test was written, gave the same E fall, VP and partition node to seven digits both ways, in 10.8 s with the merged copy against 21.6 s with seven leaves. The fixture names the file by a path from the project's root (``.include build/extracted/dpleaf4_1_idle7.spice``), which signoff finds through its ``sourcepath`` and the characteriser makes absolute. The leaf's load index is the whole load that STA puts on E (see E's load in STA below). E is modelled as a precharged node, ``!(CLK & miss)``, with an arc from each D pin (falling E, ``when`` its leg's A level) and a CLK arc for the precharge (rising E). The merge's E and VP are ``function "1"`` with ``three_state "CLK"``, with enable arcs from CLK falling and disable arcs from CLK rising. The leaf's VP is an ``inout`` Liberty pin with no timing. Without it OpenROAD's Verilog reader dropped every leaf's connection to VP (STA-0201), and the routed block had no VP wire.

In Verilog the leaf's E is a strong 0 once a leg has fired, held until CLK falls as the discharged partition node holds it, and a weak 1 otherwise, the level that the merge's precharge and Kw keep on E. The merge drives E and VP to 1 while CLK is low and lets go of both while CLK is high. In a block of eight leaves and a merge a firing leaf's 0 then wins over the idle leaves' weak 1. ``tests/test_tagcmp16_models.py`` runs ``tagcmp16.v`` with the committed models and the kit's functional models in Icarus over 38 compares that keep the phase rules, and fails on a wrong MISS or MISS_REF or on a MISS left high in precharge. Each model says what its cell does in signoff's logic check: in the leaf's fixture the merge holds E high where the leaf's model says 1, and where the merge's model says z its E floats but for Kw. In the logic check of the issue 34 landing (``signoff run --only logic``) the leaf's two items and the merge's four pass at each of the four corners. With Icarus's ``-gspecify`` the path delays drive every leaf's E at full strength, and dp16's MISS is x on 34 of the 38 compares, which ``signoff/pending`` lists as a miss.

Every pin's capacitance is the leaf's own. The merge and the idle leaves take their CLK from a copy of the pin, a voltage-controlled current source of 1 S into 1 Ohm, so the charge that the CLK source delivers is the leaf's gate alone (0.73 fF at tt), and signoff's arcs check measures the same. A VCVS in that place made KLU take twenty times the Newton iterations in the characteriser's runs and stop one with "Timestep too small", and the Norton copy ran as fast as the tied pin. E and VP are bidirectional, so their capacitance is taken with the leaf's driver off, on the bare extracted leaf from stiff drives: CLK high after a precharge and every leg off, VP swung with E at VDD and then E with VP at 0 V, so the diode stays off. That gives 0.65 fF on E and 0.97 fF on VP at tt. ``tests/test_leaf_pins.py`` measures all three on the bare leaf with ideal sources and 500 ps ramps, and fails if the Liberty at tt is more than 10% away or if E or VP lacks a capacitance at any corner.

On a miss E does not reach ground. VP follows E down only to one threshold above it, so the firing diode's drive falls with E, and E settles 0.12 to 0.17 V above ground over the four corners (schematic-level runs of the leaf in its fixture, 20 ns into evaluate). Widening the extra diode to three or four fingers, the leaf's diode to three or the legs to 0.65 um moved that level by at most 9 mV at ss_100C_1v60, 7 to 20 ns into evaluate. hsinv_4 trips above half of VDD, and the specification bounds E at the end of evaluate to 20% of VDD (isolation_drive), so the leaf declares E's low level as 0.2 of VDD (``levels`` in its entry). At ss_100C_1v60 signoff's logic check found 0.173 V, 10.8% of VDD, after its 7.25 ns step.

E's load in STA
~~~~~~~~~~~~~~~

In a block, STA puts on E the merge's E pin (6.47 to 6.81 fF over the corners in its Liberty), the eight leaves' E pins (0.60 to 0.70 fF each), hsinv_4's A pin and the routed wire from the SPEF, and it looks the leaf's tables up at that sum. A bidirectional pin counts on its own net too, so the driving leaf's pin is in the sum. The fixture already holds the merge, the seven idle leaves and the leaf itself, so it takes the merge's pin and the eight leaves' pins back out of E, and a table looked up at STA's load simulates the merge, the eight leaves, hsinv_4's pin and the wire, which is the block's node. The index therefore starts at 12 fF, just above those pins (11.3 to 12.1 fF), and tagcmp16 looks it up near 21 fF at tt.

A plain negative capacitor on E stopped signoff's logic run at tt with "Timestep too small". E's port node carries no capacitance of its own in the RC netlists, the pieces behind it sit behind 20 to 3600 Ohm, and signoff's logic run loads E with 1 or 2 fF, so the port node was left with a negative capacitance. The fixture therefore filters a copy of E at 5 ps (a VCVS, an RC and a second VCVS) and feeds back into E, inverted through a 0 V sense source and a CCCS of gain -1, the current that the copy drives into two loads. The first is a capacitor of 6.62 fF for the merge's pin, within 0.25 fF of its Liberty at every corner. The second is ``dpleaf4_1_pins8``, which ``make extract`` writes from the extracted leaf (``idle.py --pin E``): E's wire pieces of eight leaves, the diode fingers on them with their gates on VGND and their far side on a copy of VPWR, and the wire's capacitors to ground. Below about 30 GHz that is the pins' own negative capacitance, while the port node keeps only its real load at the fast modes. The leaves' part is a copy of their devices and not a capacitor, because a junction's charge follows its voltage. Near VDD the real E holds less than its charge over the whole swing, and with 5.2 fF more on the capacitor signoff's logic run left E at 0.88 to 1.29 V with the legs off at three corners. The copy takes out the same charge at each voltage and at each corner. ``tests/test_leaf_fixture.py`` reads both elements back from the configuration, and simulates the copy at every corner against eight times the leaf's E pin in Liberty, within 2%.

OpenSTA times a net with several plain output drivers as a set of parallel gates, which all switch together, and divides the load-dependent part of each driver's delay and slew among them. Only one leaf pulls E in a compare, so the leaf's E, a plain output in the first release, came out at 194 ps on the path against 287 ps from its own table at tt. The record now marks E as a wired output (``wired = true`` in ``cells/agdomi__dpleaf4_1.toml``). It stays an output for the characteriser and signoff's logic, and it is an ``inout`` in the Liberty, Verilog and LEF views, so OpenSTA times each leaf on its own with the whole load of E. signoff's liberty, lef, logic and arcs checks pass on that model. The merge's E, a three-state pin, needs no such mark.

``tests/test_sta_path.py`` runs OpenSTA on the routed tagcmp16 (``6_final.v`` and ``6_final.spef``) with our Liberty and the kit's, D_N[0] rising with A[0] = 1 and a 30 ps input edge, and simulates the same cycle in ngspice on the extracted cells with ``dp_wires.sp`` and the FO4 load. It fails if the path is not the leaf's arc and then hsinv_4's, if any arc's input slew or load lies past the last index of its table, if an arc on the path differs from its own table (the parallel-gate division), or if STA's D to MISS is more than 10% from ngspice. In ngspice the leaf's part is 58 to 68% of the path, so a missing arc or a factor of 2 on either falls far outside. The table gives the figures of that test in a run (``pytest -s``) on the tree of issue 29.

.. list-table:: STA of the routed tagcmp16 against ngspice, D_N[0] to MISS (ps)
   :header-rows: 1

   * - Figure
     - tt, STA
     - tt, ngspice
     - ss_100C_1v60, STA
     - ss_100C_1v60, ngspice
   * - D_N[0] to E
     - 219.8
     - 212.9
     - 397.4
     - 388.0
   * - E to MISS
     - 161.9
     - 151.4
     - 208.8
     - 180.1
   * - E's 20-80% fall
     - 894.9
     - 965.1
     - 1411.2
     - 1522.7
   * - D_N[0] to MISS
     - 381.7 (+4.8%)
     - 364.3
     - 606.2 (+6.7%)
     - 568.1

STA looks the leaf up at 21.9 fF on E at tt (6.52 fF of the merge's pin, 5.19 fF of the eight leaves' pins, 5.94 fF of hsinv_4's pin and 4.25 fF of wire), and the leaf's arc is within 3.2% of ngspice at both corners. The rest of the error is hsinv_4's arc, 7.0% high at tt and 15.9% at ss. E's fall is fast at first and slow towards its low level, while the tables are characterised with a straight ramp of the same 20-80% time, and hsinv_4 trips above half of VDD, early in the fall, where the real E is ahead of the ramp. At tt and ss_100C_1v60 STA errs on the slow side there. At the ff corners it errs on the fast side, most at ff_100C_1v95, because E passes hsinv_4's trip point much faster than its 20-80% fall suggests. The same comparison run at the two ff corners on the tree of issue 29 gave D_N[0] to MISS 2.0% short at ff_n40C_1v95 and 19.1% short at ff_100C_1v95, with the leaf's arc within 3.3% of ngspice at both.

signoff does not simulate two kinds of table: the leaf's CLK arc, because no legal input sequence shows E rising on CLK, and the merge's disable arcs. ``tests/test_dynamic_arcs.py`` compares each with a plain ngspice bench at one point at tt and fails beyond 10% or on a wrong sense. A disable time runs from CLK at half swing until the precharge PMOS carries less than 1% of its current before the edge.

.. list-table:: Arcs at tt_025C_1v80 and each cell's datasheet point, 60 ps input slew with 21 fF on the leaf and 6 fF on the merge (``make lib`` of issue 29)
   :header-rows: 1

   * - Arc
     - Delay (ps)
     - Transition (ps)
   * - leaf, D0 to E falling
     - 224.5
     - 884.5
   * - leaf, CLK to E rising (precharge)
     - 197.8
     - 258.1
   * - merge, CLK to E enable
     - 135.0
     - 160.0
   * - merge, CLK to VP enable
     - 175.7
     - 202.2
   * - merge, CLK to E disable
     - 6.3
     -
   * - merge, CLK to VP disable
     - 5.4
     -

The own bench gave 199.1 ps for the precharge arc and 6.31 and 5.36 ps for the disable arcs. The new cells carry no energy tables yet.

In a schematic-level run at ss_100C_1v60, legs of 0.65 um cut the leaf's D to E delay from 339 to 244 ps. The legs stay at the starting 0.42 um in this release, and the delay bench of a later issue sets them.

High-skew output inverter
-------------------------

The inverter turns the slowly falling E into MISS, so what matters is how soon MISS rises after a leg starts to pull E, and the inverter's own gate is part of the load on E. We use five standard-Vt PMOS fingers (``pfet_01v8``) of 0.67/0.15 um against one ``nfet_01v8`` of 0.65/0.15 um. The cell is 6 sites wide (2.76 um, 7.51 um2).

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W/L (um)
     - Fingers
   * - pull-up
     - sky130_fd_pr__pfet_01v8
     - 0.67/0.15
     - 5
   * - pull-down
     - sky130_fd_pr__nfet_01v8
     - 0.65/0.15
     - 1

The plan gave this inverter a low-Vt PMOS (``pfet_01v8_lvt``, nine fingers of 0.67/0.35 um in the first release). That device cannot be drawn so that it abuts another one in every offset. Its lvtn must stay 0.38 um from any hvtp (lvtn.9), and the flipped row above starts its hvtp at the row line, so the low-Vt fingers leave the row line free of hvtp over their whole width. Two such cells in rows that share VPWR then each leave a gap in the hvtp at the same line. Where the end of one gap lies less than 0.38 um from the start of the other, the hvtp of the two rows meets in a neck or a corner narrower than hvtp.1 or hvtp.2. Cell edges sit on the 0.46 um site grid, which is finer than twice 0.38 um, so some offset always does this, whatever hvtp the cell draws at its own corners. We tried hvtp corner pieces of 0.42 um (16 sites), and signoff's abutment check then failed hvtp.2 where two of these inverters overlapped by two sites. A standard-Vt PMOS needs only hvtp.4 (0.18 um to the gate), so the cell carries an hvtp strip of 0.38 um along the row line over its whole width, and every neighbour in every row and offset meets hvtp there as it does in hd.

The choice between the two devices was made on the path that the inverter serves. ``make hsinv-study`` runs ``benches/hsinv_vt.sp``: a leg of two 2 x 0.42 um NMOS discharges E, which carries a wire and the inverter's gate, and the inverter drives 12 fF. The table gives the time from the leg's gate to MISS at VDD/2 (run in this issue, five fingers for the standard-Vt device).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire on E
     - Low-Vt, 9 x 0.67/0.35 um (ps)
     - Standard-Vt, 5 x 0.67/0.15 um (ps)
   * - tt, 1.8 V, 25 C
     - 5 fF
     - 200
     - 130
   * - tt, 1.8 V, 25 C
     - 10 fF
     - 222
     - 161
   * - ss, 1.6 V, 100 C
     - 5 fF
     - 324
     - 209
   * - ff, 1.95 V, -40 C
     - 5 fF
     - 138
     - 92

The short standard-Vt gate has less than half the channel area, so E falls faster, and that outweighs the lower trip point. Four to five fingers are best in that run, and we take five to leave drive for the wire on MISS. The trip point after extraction is 0.52 to 0.60 of VDD over the four corners (doc/cells.rst), against 0.64 to 0.70 with the low-Vt device. A lower trip point also leaves more margin to charge sharing and noise on E. The input capacitance fell from 17.2 to 5.6 fF at tt, and the leakage at ff_100C_1v95 from about 4.7 uW to 164 nW (Liberty ``cell_leakage_power``).

The gate bar has a poly contact under every inner diffusion, tied together by li1 along the channel, so that no finger is fed through more than one poly pitch. Y joins the PMOS drains on met1. The NMOS shares the last finger, at the right-hand end.

MISS's precharge
~~~~~~~~~~~~~~~~

In precharge hsinv_4's single NMOS alone pulls MISS down, once E has risen past the trip point, and MISS is the last node of the comparator to recover. The first release drew it at 0.42 um. With MISS's routed wire (3.76 fF in that route) in the precharge bench, precharge_time at ss_100C_1v60 came to 1021 ps against the specification's 1000 ps, and 1066 ps with 6 fF, the wire and one more gate input such as the completion gate (design review 19). The NMOS is now the widest single finger of the row, 0.65 um, which keeps the cell at 6 sites.

``make block`` now writes MISS's routed wire into ``dp_wires.sp`` beside E, VP and PCLK, so every comparator bench carries it. The iv bench puts hsinv_4 and the FO4 load on its E source for the same reason, which changes none of its figures, because E is an ideal source there. The precharge deck also holds a spare capacitor on MISS, 0 by default, and ``tests/test_precharge_margin.py`` runs the deck through ``signoff sim --at spare_miss=2.4f`` at every corner (an hd inv_1 or nor2_1 input is 2.3 to 2.4 fF), so the row is kept with room for one more gate on MISS. In the unit test run of issue 16's release that gave 613.6, 909.9, 477.4 and 500.9 ps at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, with 4.15 + 2.4 fF of wire and spare on MISS. On the tree of issue 5 (the 28-site leaf, MISS 3.98 fF) a ``pytest -s`` run of the test gave 612.3, 908.0, 477.4 and 500.9 ps. The same deck with the 0.42 um pull-down had given 1021 ps at ss with 3.76 fF in the review's run.

The wider NMOS lowers the trip point and adds to E's load. The trip points come from ``python -m agdomi.trip`` on the extracted netlists of both layouts, the input capacitance from the Liberty of each, and D to MISS from the deck of ``tests/test_dp_smoke.py`` at each corner with the routed wire of this release (MISS 4.15 fF) and only hsinv_4's netlist changed. D to MISS is the slowest of leaf 0's four legs.

.. list-table:: Cost of the 0.65 um pull-down
   :header-rows: 1

   * - Corner
     - Trip point, 0.42 / 0.65 um (share of VDD)
     - A capacitance, 0.42 / 0.65 um (fF)
     - D to MISS, 0.42 / 0.65 um (ps)
   * - tt_025C_1v80
     - 0.541 / 0.523
     - 5.63 / 5.94
     - 365.1 / 370.8
   * - ss_100C_1v60
     - 0.579 / 0.551
     - 5.58 / 5.88
     - 566.1 / 574.0
   * - ff_n40C_1v95
     - 0.521 / 0.503
     - 5.68 / 6.00
     - 270.7 / 276.2
   * - ff_100C_1v95
     - 0.599 / 0.571
     - 5.99 / 6.31
     - 269.6 / 279.7

The change costs 6 to 10 ps of D to MISS (1.5 to 3.7%) and 0.3 fF on E, and the trip point falls by 0.02 to 0.03 of VDD. At ff_n40C_1v95 it is now only just above half of VDD, which leaves less margin to charge sharing on E than the first release had. The noise and sharing benches judge that margin, and it holds: in the all-match cycle E stays above 99.8% of VDD at every corner, and MISS first flips when the noise on every data input reaches 0.35 of VDD at ff_100C_1v95 (doc/results.rst).

Timed past E's slowest fall
~~~~~~~~~~~~~~~~~~~~~~~~~~~

E falls slowly towards its low level, so hsinv_4's input slews must reach past the slowest fall of E that the leaf's tables give. The first release stopped at 0.58 ns, while E's 20-80% fall in the leaf's tables reached 1.19 ns at tt and 1.92 ns at ss, and OpenSTA extrapolated up to 2.4 times past the table (design review 20). The index now runs on to 0.8, 1.1, 1.6 and 2.4 ns, with max_transition to match, and ``tests/test_reach.py`` fails at any corner where the leaf's largest fall_transition lies past hsinv_4's last slew index or its max_transition.

Precharge driver
----------------

pchbuf_8 is two hvt inverters, as in hd: a first stage of two fingers (PMOS 1.0/0.15 um, NMOS 0.65/0.15 um) and an output stage of eight. It is 11 sites wide. The output stage drives the precharge gates of eight leaves and a merge, about 20 fF, so the output stage has a fanout of four from the first. Each stage has a single poly contact at one end of its gate row.

Reference comparator
--------------------

The reference is the paper's conventional complex-domino comparator scaled to 16 bits: four agdomi__cdcmp4_1 gates, each with the eight legs of four bits on one node, feed a kit ``sky130_fd_sc_hd__nand4_2`` whose output is MISS_REF. The legs, the address inverters and the layout of each pair of bits are the leaf's, with D on top, and E replaces EP. E has a 0.84 um precharge PMOS, as the merge's E has, and a keeper built like the leaf's, a switch in series with a weak hvt PMOS, gated by E's own inverter. pchbuf_ref, a second pchbuf_8, drives the four CLK pins. The cell is 43 sites wide (19.78 um, 53.8 um2), so ref16 has 215 um2 in its four cells against dp16's 319 um2.

The two comparators are compared at equal robustness, so the reference's keeper is sized for the DP comparator's DC noise tolerance. In the noise ramp every bit has one leg whose address transistor is on, so four legs pull each E against one keeper, where a leaf has two against its keeper, and the nand4 trips lower than hsinv_4. The leaf's 0.42/0.9 keeper therefore gave the reference only 0.308 of VDD at ff_100C_1v95 in a schematic run against the DP comparator's 0.347 after extraction, and even a 0.42/0.15 weak PMOS gave 0.342. A 0.6 um switch in series with a 0.6/0.3 weak PMOS gave 0.348 in the schematic run, and after extraction ref16_ratio is 0.348 against dp16_ratio's 0.347 at that corner (noise_ref16 and noise_dp16 in the whole signoff run of doc/results.rst). A 0.7 um keeper would have given 0.355, but it pulled its li1 into the poly contact beside it (li.3), and 0.6 um is the widest that the row leaves there. In the paper's terms the reference's keeper ratio is 0.6/0.45 over 5.6, or 0.24.

The nand4 drive was chosen for speed in a schematic run of ref16 with 3 fF on each E and the FO4 load: D to MISS_REF was 247, 211 and 210 ps at tt and 401, 357 and 365 ps at ss_100C_1v60 for nand4_1, nand4_2 and nand4_4. nand4_2 is the fastest at ss and within 1 ps of nand4_4 at tt, with half its input load on E.

cdcmp4_1 is modelled as the leaf is, with E as ``!(CLK & miss4)``, ``precharge = "!CLK"`` and a ``legal`` expression on the rails, and it is characterised by the leaf's plan with its eight legs and no fixture. E is precharged by the cell itself, so its load index is the load beyond the cell. A tag arrives as a whole word, so each data arc is taken with the other three bits' matching rails rising with the data pin, after a compare of the same word in the cycle before, which leaves the matching legs' inner nodes charged through their D transistors. Those nodes then add their capacitance to E with no charge to give back. The CLK arc is taken after a miss of the whole word, whose rails fall with CLK. signoff's arcs check drives its slowest side states that way, and the first tables, taken with the other rails low, were 5 to 15% fast in delay and up to 17% in slew against it. With the word they pass all 120 items at the four corners. signoff notes that it does not simulate the D0_N and D1_N arcs, since no allowed input sequence shows them, and they are the same kind of arc as D2_N and D3_N, which it does simulate. signoff's logic check first sampled 300 steps of its inputs and moved A up and down within one evaluate (A1 went 1, 0, 1 over steps 36 to 38 at every corner). A discharged E rightly stays low there until the next precharge, while the function says 1, so the model and the cell parted at 65 steps. A must hold still while CLK is high, which ``legal`` cannot say, so the cell's entry in ``signoff/agdomi.toml`` gives the logic check our own sequence: for each of the 16 addresses one all-match compare and one with bit (address mod 4) mismatched, each as the rails falling with CLK, then A, then CLK rising and the word's rails. Both legs of every bit fire twice in it, and the check passes on all 128 steps at every corner. The leaf's own sample is 9 steps, which has not yet drawn such a sequence. The leakage points with CLK high at first found E between the keeper's two stable states (7 uW at ff_n40C_1v95 against 28 pW with E held), so the characteriser sets every RC piece of E high and of the keeper's gate low with ``.nodeset`` before those points. The leaf's tables are unchanged by it.

The router found no access point on one D pin of the first layout, D1_N, in the pocket that every D pad sits in between A's two leg contacts, A's met1 bar and the E bus. The same pocket served the other seven D pins, and moving the pad half a track, swapping the two pairs of bits or moving the keeper between them only moved the failure to another pin, so it is not a question of the pin's position against the tracks. Every D pad now carries a met1 landing of its own, which runs on over the next D finger to meet met1's minimum area (m1.6), and A's bar runs 20 nm higher than in the leaf to leave m1.2 to it. OpenROAD's ``pin_access`` then found every pin of the cell at several placements in both orientations.

The first route with ref16 then failed signoff's routed check on mcon.1 and ct.1 at seven places, in the leaves as well as in ref16, where the router had dropped its own li1 to met1 contact on a pin beside one of ours. Magic 8.3.629 writes no contact layer into the LEF, so the router did not know our contacts were there. ``magic/lef.tcl`` now reads the cell's ``viali`` rectangles from the .mag and adds them to the LEF's obstruction on layer mcon, as the kit's own LEFs carry them.

Wire resistance
---------------

The first release was characterised on capacitance only. The table gives the delay at each cell's datasheet point at tt (50 ps input slew, 12 fF for hsinv_4 and 25 fF for pchbuf_8) on both extractions. The rows before this issue come from ``python -m agdomi.timing point`` on ``signoff extract -D parasitics=c`` and ``-D parasitics=rc`` of the layouts of 50bf68b, and the rows after it from ``make rc-compare`` on this release, which runs the same steps.

.. list-table::
   :header-rows: 1

   * - Cell and layout
     - Rise, C only (ps)
     - Rise, RC (ps)
     - Fall, C only (ps)
     - Fall, RC (ps)
   * - hsinv_4, low-Vt, gate fed from one end (50bf68b)
     - 37.5
     - 45.0
     - 136.5
     - 150.0
   * - hsinv_4, standard-Vt, gate fed from one end (tried)
     - 46.8
     - 51.9
     - 105.5
     - 113.8
   * - hsinv_4, standard-Vt, strapped (this release)
     - 47.0
     - 51.1
     - 106.1
     - 113.2
   * - pchbuf_8, output gate fed from one end (50bf68b and this release)
     - 109.1
     - 123.2
     - 148.5
     - 161.5
   * - pchbuf_8, output gate strapped on met1 (tried)
     - 112.1
     - 123.4
     - 153.1
     - 165.1

In the low-Vt inverter most of the gap was its gate. Setting the resistance of A alone to zero in the RC netlist brought the rise from 45.0 to 40.1 ps. The standard-Vt gate is short and narrow, and the strap gains 0.8 ps on the rise and 0.6 ps on the fall for 0.2 ps of extra capacitance. It costs no site. What is left of the gap sits in the contacts of the diffusions, at 585 Ohm for each p-diffusion contact in the kit's extraction rules, which only more contacts per finger would reduce.

In pchbuf_8 the output stage's gate accounts for less than half of the gap (zeroing the resistance of AN brought the rise from 123.2 to 116.8 ps, and the rest is spread over VPWR, VGND, A and X). A strap needs the channel, which X crosses at every drain, so we tried poly contacts under the four supply diffusions tied on met1. That strap put 0.8 fF more on AN, much of it across the X crossings, which switch against it, and the rise came out unchanged while the fall lost 3.6 ps. pchbuf_8 therefore keeps its single contact. The figures of the strapped variant come from the same steps on a copy of the stick that is not kept.

Implants at the row corners
---------------------------

Every hd cell draws hvtp from y = 1.25 um to the row line over its whole width. Our hvt cells do the same, and hsinv_4 draws the 0.38 um strip along the row line described above. The abutment check in ``signoff/agdomi.toml`` names sixteen kit cells beside ours (``library.abuts``), chosen for their differing implant edges: the taps, fill, decaps, lpflow cells, the scan flops with their wider npc and nsdm, conb_1 with its short psdm, o21ai_0, and the 16-drive buffers and inverters. With that list, signoff's abutment check failed hvtp.1 and hvtp.2 on the first release's hsinv_4, which had no hvtp at all, at a corner where two flipped inverters met diagonally, and failed hvtp.2 again on the 16-site low-Vt cell with corner pieces. It passes on this release.

Diffusion past a gate
---------------------

Where two fingers of different widths share a diffusion, its contacts take the span both share, and the wider finger's own diffusion runs 0.25 um past its gate over its whole width (poly.7). The next gate then stands 0.325 um from it, poly.7 and poly.4 to the other gate's poly, as between the merge's E precharge and its VP precharge, and between cdcmp4_1's keeper switch and its precharge. The stick compiler refuses two fingers of different widths with no diffusion between them.

signoff's drc check runs sky130A_mr.drc, which has no poly.7, and sky130A.lydrc keeps the rule among front-end rules that it leaves off. Magic's rules do not flag a diffusion 0.135 um past the gate there either. ``tests/test_poly7.py`` therefore runs the rule itself, ``agdomi/layout/poly7.drc`` in KLayout, on each cell's GDS from Magic and from gdstk, on two abutted rows of every cell as drawn and mirrored, and on the routed tagcmp16. Its own cases put the limit at 0.25 um on each side of a gate.

cdcmp4_1 sits 50 nm left of the middle of its 43 sites (``shift`` in its stick). The router's landings on our met1 and li1 pins are judged only by signoff's routed check: OpenROAD's detailed router counted no violation in routes that the check failed. With the cell at the middle, the tagcmp16 route put a via1 on A0's bar 0.02 um from A0's own jog and one on D3_N's landing 0.12 um from A3's jog (m1.2); at 30 nm right it dropped an mcon on CLK's pad 0.155 um from the li1 beside it (li.3), and one via1 landing within m1.2 of the cell's met1. One route of tagcmp16 for each shift, with everything else as in this release, passed the routed check at -0.1, -0.075, -0.065, -0.055, -0.05, -0.045, -0.035, -0.025, 0.005, 0.08, 0.105 and 0.155 um; at 0.055 um the router still had 56 violations halfway through its first pass after 9.6 minutes, and that run was stopped. -0.05 um is the middle of the widest band that passed. Those routes ran on one thread. The route also changes with the router's thread count: at -0.05 um, one, two and four threads passed and eight failed m1.2 at A0's bar as at the middle, so ``mk/block.mk`` routes tagcmp16 with two threads on every machine, the number of CI's. Another cell, placement or release of the router can meet the same fault.

tagcmp16
--------

The block holds the DP comparator: eight leaves (leaf k takes tag bits 2k and 2k+1), the merge, hsinv_4 on E driving MISS, and pchbuf_8 buffering the CLK port onto PCLK, the precharge clock of every leaf and the merge. MISS carries four ``sky130_fd_sc_hd__inv_1`` as the FO4 load of the delay bench. The netlist is read through ``SYNTH_NETLIST_FILES``, so Yosys never sees the nine drivers of E. Our instances, the four loads and the CLK, PCLK, E and VP nets are ``dont_touch`` from the floorplan on, released only around the power grid, and placed FIRM off the tap columns. Before global routing, ``block/tagcmp16/check_instances.py`` compares the placed instances with the netlist and allows only taps, fill, tie cells and antenna diodes to be added. The loads are protected as well, because without that the flow added output buffers on MISS_N.

.. list-table:: DP group placement (sites from the core's left edge)
   :header-rows: 1

   * - Row
     - Orientation
     - Sites 32 to 59
     - Sites 61 to 88
   * - 12
     - R0
     - leaf6, R0
     - leaf7, MY
   * - 11
     - MX
     - leaf4, MX
     - leaf5, R180
   * - 10
     - R0
     - leaf2, R0
     - leaf3, MY
   * - 9
     - MX
     - leaf0, MX
     - leaf1, R180
   * - 8
     - R0
     - pchbuf_8 at 40, the merge at 51 to 64 across the channel, hsinv_4 at 65, the load at 71
     -

Every leaf's E, VP and CLK pins lie within 1.6 um of site 60, the channel that carries the E, VP and PCLK trunks. In the MX rows the channel holds tapcell's taps. The merge straddles the channel, so its row must be an R0 row, which has no tap at site 60.

ref16 sits below the DP group, in rows 2 to 6, with row 7 left empty between them. Its four cdcmp4_1 have their E and CLK pins at their right end, so each sits plain at sites 31 to 73 in the R0 rows 2 and 6 and mirrored at 61 to 103 in the MX rows 3 and 5, clear of the taps at sites 30, 60 and 90, and every E pin lies within sites 62 to 72. Row 4 holds pchbuf_ref, the nand4_2 and its four loads from site 51, so each E_REF reaches its nand input from the row above or below. The reference's instances and its E_REF, PCLK_REF and MISS_REF nets are ``dont_touch`` as the DP group is. With two dont_touch precharge buffers on CLK, clock tree synthesis stopped on ODB-0370 when it tried to put a buffer in front of them, so ``block/tagcmp16/pre_cts.tcl`` leaves CLK out of CTS, as it was while CLK had one load. ref16's nets go into ``dp_wires.sp`` inside a subcircuit, ``ref16_wires``, which only the decks that hold ref16 instantiate, because grounded capacitors on nodes that nothing else touches left the other decks without an operating point.

After routing, ``make block`` extracts the routed block with OpenRCX and the platform's rules, and ``block/tagcmp16/dp_wires.py`` writes ``build/block/tagcmp16/dp_wires.sp``, one grounded capacitor per net for the benches, MISS included. Coupling to other nets is counted to ground. The figures below come from a clean ``make block`` (seed 1) of this release.

.. list-table:: Routed wire of the DP and reference nets
   :header-rows: 1

   * - Net
     - Routed (fF)
     - Budget (fF)
   * - E
     - 4.22
     - 5
   * - VP
     - 3.95
     - 3
   * - PCLK
     - 3.59
     - none
   * - MISS
     - 3.89
     - none
   * - E_REF[0] to E_REF[3]
     - 1.33, 1.11, 0.34, 0.56
     - none
   * - PCLK_REF
     - 4.38
     - none
   * - MISS_REF
     - 3.43
     - none

MISS was 3.76 fF in the first route and 4.15 fF once the wider NMOS had moved hsinv_4's Y pin. With the 28-site leaf (issue 5) the left column moved one site towards the channel, and the route gave VP 3.72 fF (3.56 fF before) and MISS 3.98 fF. With ref16 in the block the router took other tracks around the DP group, with the DP group's placement unchanged: E went from 3.40 to 4.22 fF and VP from 3.72 to 3.95 fF, while MISS fell from 3.98 to 3.89 fF. VP is 0.95 fF over its budget, and issue 17 turns E's and VP's wire into checked limits. In an earlier route of the same placement, 1.22 fF of VP's 3.55 fF was coupling to PCLK, because CLK is the leaf's pin nearest the channel and every VP stub crosses the PCLK trunk. PCLK is steady in evaluate, so to VP it acts as ground. A route with wider spacing on VP and PCLK came out worse (VP 3.60 fF). The extra diode is sized against VP's whole capacitance, so the isolation bench of the next issue runs with the routed figure, and the diode is widened there if isolation needs it.

``tests/test_dp_smoke.py`` simulates the assembled comparator at tt from the extracted cells, the routed wire above and the extracted kit inverters as the FO4 load. It precharges, then runs the all-match vector and each of leaf 0's four legs as a single-bit mismatch, one after another in one run.

.. list-table:: Smoke test deck at tt_025C_1v80 with the routed wire, on the tree of issue 5 (``pytest -s``)
   :header-rows: 1

   * - Vector
     - D to MISS (ps)
   * - D0 rises, A0 = 0
     - 368.6
   * - D0_N rises, A0 = 1
     - 362.5
   * - D1 rises, A1 = 0
     - 362.9
   * - D1_N rises, A1 = 1
     - 363.8

The first release gave 332.4 ps for D0 without MISS's wire. With the wire (4.15 fF) and the 0.42 um pull-down the same deck gave 365.1 ps, and the 0.65 um pull-down added 5.7 ps to that (370.8 ps). The 0.9 um keeper and the new route (MISS 3.98 fF) took 2.2 ps off again. The plan's schematic study gave 251 ps with compact wires, so the drawn comparator is about 47% slower at tt. The delay bench and the sizing of the next issues start from here.

The pre-placement in ``block/tagcmp16/place_group.tcl`` stops the flow (FLW 902) on any cell that would cover a tap column. The columns follow tapcell's own rule for the platform's ``-distance 14``: the bottom and top rows of the core carry a tap every 30 sites, and the other rows one every 60 sites, from site 30 in R0 rows and from site 60 in MX rows. ``tests/test_tap_guard.py`` checks those columns against the taps that tapcell places in the same floorplan, and runs cells that cover a column by one site and cells that end or start one site clear of it, in R0, MX and top rows. Rows beside a macro also get the full set of columns from tapcell, which the guard does not model, because the block has no macro.

Comparator benches
------------------

The specification's rows for the diode, the partitioning, the precharge, the keepers, the DC noise tolerance and charge sharing are measured by six ngspice decks in ``benches/dp16/``, written by ``agdomi/bench/decks.py`` from the cycle tables in ``agdomi/bench/schedule.py``. signoff runs each deck at every corner on the extracted RC netlists, with the routed wire of E, VP, PCLK and MISS from ``build/block/tagcmp16/dp_wires.sp``. The comparator decks assemble the DP comparator as tagcmp16 wires it, with the four kit inverters on MISS. A deck only simulates and writes its waveforms with ``wrdata``. ``agdomi/bench/post.py`` then reads every figure over fixed windows from the schedule (a level at a time, a minimum over a window, or the time from which a node stays past its threshold), so a node that never crosses gives a failing number and never a failed measure.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Circuit and stimulus
     - Figures
   * - iv
     - the merge and eight leaves on VP with the routed wire, hsinv_4 and the FO4 load on E, anode E and cathode EP of leaf 0 on ideal sources, and a plain nfet_01v8_lvt of the leaf diode's size beside them, a bare model device with no layout (signoff notes it as such). CLK releases VP at 2 ns, and both currents are read 1 ns after CLK's half swing, for Vac from 0 to 1.8 V, at a maximum step of 20 ps (every figure within 0.02% of a 5 ps step at tt, in half the time)
     - ``ratio`` at Vac = 0.9 V, ``enhanced_ua``, ``plain_ua``, ``vp``, and the curve
   * - isolation
     - eight cycles: 1, 2, 4 and 7 leaves firing, each with one and with two mismatched bits per firing leaf, 100 ns of evaluate. The other leaves see their matching word
     - ``inactive_min_pct``, ``inactive_end_pct``, ``e_end_pct``, the worst over the cycles, and each cycle's own
   * - precharge
     - every leaf firing on both bits, then leaf 0 on one bit, each followed by a 5 ns precharge in which D falls with CLK. A spare capacitor on MISS, 0 by default, stands for one more gate input in ``tests/test_precharge_margin.py``
     - ``recover_ps``, the later of the two
   * - keeper
     - 1 us of evaluate with every D low, then 100 ns with one leg of leaf 0 on
     - ``hold_droop_pct``, the largest fall of any EP, E or VP below the level it holds 10 ns after CLK rises, and ``contention_low_pct``, leaf 0's EP at the end
   * - noise
     - every D and D_N on one node, NOISE, with A at the benches' address. CLK rises at 2 ns, and NOISE ramps from 0 V at 2.5 ns to VDD at 1002.5 ns and is held for 10 ns, with a maximum step of 2 ns (0.2% of VDD on the ramp)
     - ``dp16_ratio``, NOISE's level as a share of VDD when MISS first rises past VDD/2, with ``dp16_level_v`` and ``dp16_flip_ns``. A MISS that never rises fails the bench
   * - sharing
     - one all-match cycle with 6 ns of evaluate and a maximum step of 5 ps, because the partition nodes are lowest about 200 ps after D rises (a 20 ps step read their dip 14% shallow)
     - ``miss_max_pct``, MISS's highest level, and ``e_min_pct``, E's lowest, over the evaluate, with ``match_ep_min_pct``, the lowest EP
   * - delay
     - dp16, ref16 and hd16 side by side, each on its own supply with four inv_1 on its MISS. 36 compares of 1.5 ns precharge and 1.5 ns evaluate: every single-bit mismatch under the benches' address and again under its complement, so both legs of every bit fire, with all-match compares around each half. hd16 sees A and a single-rail copy of the word (DH), whose mismatched bit flips when the domino's rail rises and flips back as the cycle ends
     - ``dp16_ps``, ``ref16_ps``, the slowest D to MISS over the 32 vectors; ``hd16_ps``, the slowest of hd16's MISS rising and falling; ``dp16_vs_hd16`` and ``dp16_vs_ref16``; and every vector's own figure
   * - energy
     - the same circuit and the first half of the compares (18 cycles)
     - each compare's supply energy per comparator, from its CLK rise to the next one; ``dp16_worst_fj`` and ``ref16_worst_fj``, the largest single-bit compare of each, ``hd16_worst_fj``, hd16's energy in dp16's worst compare, the all-match compares (``*_match_fj``) and ``dp16_vs_ref16``. Also ``evaluate_ns``, the evaluate that these energies hold for, and for each comparator ``*_miss_current_ua``, the largest supply current left over the last 100 ps of a mismatch evaluate once its MISS has settled, ``*_miss_fj_per_ns``, that current times VDD, and ``*_miss_compares``, the number of compares it was read in

The droop is read from the settled level because CLK's edge couples into the held nodes. As PCLK rises they first dip with pchbuf_8's undershoot, and then VP is lifted by about 100 mV and E by 50 mV. Read from VDD, the droop was that dip at the edge, whatever the keepers did. The contention figure sees the leg against the diode's current from E more than against the keeper, because the keeper's switch turns off once its own inverter sees EP fall, so that row catches a keeper that wins outright.

Every cycle starts its precharge with the complement of the address and settles on the address at mid-precharge. A matching bit therefore turns on a D transistor whose address transistor has just discharged the leg's inner node, and the isolation and sharing benches see that charge sharing on every matching leg (design review 13). In the all-match cycle the lowest EP falls to between 95.7% and 96.5% of VDD over the corners, and the diodes keep that dip off E, which stays above 99.8%. ``tests/test_bench_crosscheck.py`` reads the same cycle at tt with ngspice's own measures at a 2 ps step, and runs it once more without the complement address, which must leave a smaller dip.

The noise bench follows the paper's DC noise tolerance (Section IV): a slow ramp on every data input, and the input level at which the output flips. With both rails of every bit ramped, each bit has exactly one leg whose address transistor is on, so every leaf sees two legs against its keeper whatever the address. The first leaf whose EP gives way pulls E down through its diode, and MISS follows. ``tests/test_bench_crosscheck.py`` compares the level at tt with a DC sweep of the same circuit, and in a run on the tree of issue 5 the bench's 0.767 V was 13 mV (1.7%) above the sweep's 0.755 V. The ramp reads higher because VP keeps its precharge near 1.9 V there, while in DC leakage sets it at 0.62 V. So in the ramp the diodes conduct before the partition nodes give way, and Kw helps to hold them. The test allows the bench 0 to 25 mV above the DC level.

The noise row's 30 mismatch samples run ``noise_dp16``, the same deck with ref16 left out, because that row judges dp16 alone. ref16 sits on its own nodes, and its devices come after dp16's in the deck, so dp16 draws the same mismatch in both. A sample took 5.6 s of one core at tt against 19.3 s with ref16, and over the 30 samples dp16's level moved by at most 0.53% (0.384 of VDD both ways at the worst sample, in a ``signoff sim`` of noise_dp16 against the whole signoff run of the tree before the change).

The delay bench measures from the 50% point of the rising rail (or of DH's edge) to MISS at VDD/2, and fails when a MISS is high at a data edge, stays low through a mismatch, or rises in an all-match compare. A precharge of 1.5 ns leaves room for the slowest recovery (877 ps at ss_100C_1v60), and 1.5 ns of evaluate covers D at 0.5 ns plus the slowest MISS. The deck runs at a maximum step of 100 ps with ``trtol=1``, so that ngspice's own step control sets the step around each edge. On the first four vectors at tt every delay came within 1 ps (dp16, ref16) and 3 ps (hd16) of a 5 ps step, at a sixth of its time points, while a 50 ps step with the default ``trtol`` put hd16 12 ps off. The energy deck runs at 500 ps with the default control. The energy per compare is the integral of each supply's current over ngspice's own time points, and on the same four vectors it came within 1% (dp16, ref16) and 2% (hd16) of a 20 ps step. Both halves of the compares gave the same energies to 0.5% at tt, so the energy deck runs the first half alone. hd16 is static, so its energy in a compare is the switching of one bit to a mismatch and back, with A unchanged. Its all-match figure is leakage only.

The current left after a miss is the mean supply current over the last 100 ps of each mismatch evaluate. At the 500 ps step the trapezoidal rule leaves the supply currents ringing there by up to 80 uA from one time point to the next, which cancels over a whole compare but not over 100 ps. The energy deck therefore carries a source on no device, ``vtail``, whose corners put a time point 50 ps before each window and one at its start, and ngspice restarts with short steps at each. It also writes every MISS, and a compare counts for a comparator only if that comparator's MISS stays above 97% of VDD over the window. Against the same circuit at a 5 ps step the window currents agree within 0.3 uA at tt, and within 1.6 uA (dp16) and 2.2 uA (ref16) at ss_100C_1v60. The corners add 17% to the deck's time points, and in runs side by side they took ngspice from 47 to 53 s at tt and from 30 to 38 s at ss_100C_1v60. They moved no energy figure by more than 0.21% at tt and 0.81% at ss_100C_1v60 (both on hd16's compare energies), and the only other change is ``ref16_worst_bit`` at tt, from bit 14 to bit 12, which lie 0.15% apart. The 5 ps step also picks bit 12. With the first corner 100 ps ahead of the window, hd16's compare energies at ss_100C_1v60 moved by up to 1.3%.

``tests/test_bench_crosscheck.py`` checks both benches against a second computation at tt. dp16's first vector (D_N[0], with A[0] = 1) must lie within 10% of OpenSTA's D_N[0] to MISS on the routed tagcmp16 with our Liberty. hd16's figures for OpenSTA's four slowest vectors (``build/block/hd16/worst_vectors.json``) must lie within 0.9 to 1.4 times OpenSTA's arrival, and the slower MISS edge must be the same in both. The energy of the first mismatch compare is run again at a 20 ps step with ngspice's own ``meas ... integ`` of each supply's current, and must agree within 3%. A mismatch must cost at least the C·VDD² of MISS's load and wire (44 fJ at 1.8 V) more than a match. For the current left after a miss, dp16 alone runs the compare with the largest current twice in one transient, once as the bench runs it and once with 0.5 ns more of evaluate. The first must lie within 3% of the bench's energy for that compare, and the extra energy per ns must lie within 0.8 to 1.2 times ``dp16_miss_fj_per_ns``, which a factor of 2 either way would leave. The run takes about 12 s.

The energies hold for the benches' 1.5 ns evaluate (``evaluate_ns``), and dp16's grow with it. After a miss E stays low, and the keepers of the seven inactive leaves keep feeding the firing leg through their diodes while their partition nodes sag (to about 1.48 V at the end of the evaluate at tt). At tt dp16's worst compare costs 411 fJ, and 41.8 uA is still flowing at the end of the evaluate, which is 75 fJ for each extra ns, or 18% of the compare. At ss_100C_1v60 the figures are 281 fJ and 26.9 uA, which is 43 fJ per ns (15%). The current decays as the evaluate goes on, so these are the cost of the first extra ns. In the second run at tt, 0.5, 1 and 2 ns more cost 71, 59 and 45 fJ per ns, so 2 ns more adds about 90 fJ to the compare and not 150 fJ. ref16 leaves -0.4 uA at tt and -1.1 uA at ss_100C_1v60 (its supply takes a little charge back), and hd16 0.3 uA at tt, so neither spends more in a longer evaluate, and ``dp16_vs_ref16`` grows with the evaluate. At ss_100C_1v60 hd16's MISS is still rising in the last 100 ps of every compare (at 74% to 96% of VDD as the window opens), so the bench reads no current for hd16 there and prints ``hd16_miss_compares = 0``.

The kit cells in the benches are RC extractions of the kit's own layouts, the same kind of netlist as our cells: the four inv_1 of every FO4 load, ref16's nand4_2, and hd16's inv_1, nand2_1 and nor2_1. ``make kit`` runs ``signoff extract`` on ``signoff/kit_rc.toml``, a configuration that serves this extraction and nothing else, and ``agdomi/bench/kit.py`` writes the four netlists into one include, ``build/kit/kit_rc.spice``, each under a name of our own (``kitrc__sky130_fd_sc_hd__inv_1``). Every deck includes that file, and ``hd16.sp`` places the same names. The name is needed because signoff drops a deck's own subcircuit of a library cell or of any cell whose name starts with ``sky130_fd_sc_`` or ``sky130_ef_sc_``, and supplies its own capacitance-only extraction in its place. ``kit.py`` refuses a name that would still start so, and ``tests/test_bench_crosscheck.py`` fails if signoff supplied any kit cell to a bench or if a run's netlists differ from the tests' kit loads. With the RC kit cells hd16's worst delay at tt went from 555.9 to 584.9 ps and ref16's from 291.1 to 297.9 ps, while dp16 moved by at most 1.1 ps at any corner. dp16_vs_hd16 fell by 3.8 to 5.9% over the four corners (0.680 to 0.646 at tt).

tool: signoff extracts a kit cell with wire resistance when asked, but it supplies every kit cell that a deck places as a capacitance-only netlist, and a ``[[cell]]`` entry for a kit cell in ``signoff/agdomi.toml`` turns it into a library cell of ours, with a schematic and checks of its own. The RC netlists therefore reach the decks under our own names.

With the routed wire, the starting sizes of the plan hold every one of these rows at all four corners (doc/results.rst), so this release keeps them. The tightest margins are isolation_min at ff_n40C_1v95 and precharge_time at ss_100C_1v60, where MISS falls last because E must first rise past hsinv_4's trip point.

Keeper ratio
~~~~~~~~~~~~

The paper (Section IV) defines the keeper ratio as (W/L) of the keeper over (W/L) of the pull-down, and sizes the keepers so that the DC noise tolerance is VDD/4. Our keeper is a switch (0.42/0.15) in series with a weak PMOS, so its W/L is that of the series pair, 0.42/(0.15 + L). The pull-down is one leg's data transistor, two fingers of 0.42/0.15 (W/L = 5.6). The first release drew 0.42/1.35, which is ratio 0.050, the paper's 5%.

``make keeper-sweep`` (``agdomi/bench/sweep.py``) runs the noise, isolation and keeper decks and a delay deck at ff_100C_1v95 for ten weak PMOS lengths, from 0.15 um to 16 um in pieces of at most 4 um. It takes the extracted leaf and replaces only its weak PMOS by the swept chain, so every other device and wire stays as extracted, and the keeper's own change of diffusion and wire is left out. The delay deck runs one mismatched bit (D0_N with A0 = 1) with the FO4 load, from D's 50% point to MISS at VDD/2. ``tests/test_dp_smoke.py`` runs that deck at tt on the extracted cells and compares it with the smoke deck's D0_N leg, measured by ngspice's own trig and targ. In a run on the tree of issue 5 they gave 357.9 ps and 362.5 ps (-1.3%, within the test's 3%). The sweep asks for a noise level of at least 0.30 of VDD, VDD/4 and a margin of 0.05 for mismatch, and takes the fastest keeper that meets it. The margin comes from the 30 mismatch samples of noise_dp16_mismatch at tt, whose lowest level was 0.043 of VDD under the nominal one (0.033 with the first release's keeper). We apply that margin to the ff_100C_1v95 figures, because signoff runs mismatch only at the typical corner.

.. include:: keeper_sweep.rst

The table is the sweep on this release's leaf, the 28-site layout with the 0.9 um weak PMOS. The delay has a flat bottom between 0.6 um and 1.35 um, because a stronger keeper fights the leg for longer while a weaker one adds the long PMOS's channel to EP. The first sweep, on the 29-site leaf of the last release, also found 0.9 um fastest (271.1 ps against 271.4 ps for 1.35 um), so the leaf now carries 0.42/0.9, ratio 0.071. The gain in delay is only 0.3 ps, but the shorter keeper also raises the noise level at ff_100C_1v95 from 0.334 to 0.347 of VDD and isolation_min there from 56.5% to 57.7%, and it took one site off the leaf. The merge's Kw is not swept and stays 0.42/1.35.

Weaker keepers still pass VDD/4 down to ratio 0.005 (0.281 of VDD), which agrees with the review's "noise passes from 0.0025 up", but they are slower and leave no room for mismatch. The review (row 9) saw the inactive node fall to 41% with a weak keeper. In the extracted comparator isolation_min moves by less than 10 points over the whole sweep and stays above 55%, because the extra diode and VP hold the inactive leaves, so isolation does not bind the keeper here. With the new keeper signoff ran the iv, isolation, precharge and keeper rows again at all four corners, and they all hold (doc/results.rst).

Faults
~~~~~~

Each fault is a patch in ``tests/faults/`` that changes the stick diagram, the Hdl21 netlist and the committed ``mag/`` and ``spice/`` views that they give, so the copy that signoff's faults check builds extracts the faulty cell and matches it. A leaf whose diode no longer reaches VP keeps its VP pin on a met1 stub.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Change
     - Row that must fail
   * - diode_reversed
     - the leaf diode's gate on EP, so it conducts only from EP to E
     - isolation_drive
   * - extra_diode_removed
     - the merge's extra diode removed and the leaf diode's gate on E, the paper's conventional diode
     - diode_forward
   * - extra_diode_deleted
     - the extra diode alone deleted, so VP stays at VDD
     - isolation_min
