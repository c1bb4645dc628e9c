CI time
=======

CI runs ``.ci/run`` on a fresh clone. It creates both venvs, runs ``make -j$(nproc)`` for every view, the characterisation and the routed tagcmp16, then ``make test``: the unit tests and one whole ``signoff run signoff/agdomi.toml``. A run must end within 60 minutes on a machine of two cores, and the plan keeps it to 45, so each step has a budget in core-minutes.

Budget
------

.. list-table:: Core-minutes per step
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
   * - venvs and packages
     - 2
   * - schematics, layouts, GDS, LEF, extraction
     - 3
   * - characterisation
     - 30
   * - blocks
     - 4
   * - unit tests
     - 3
   * - signoff, whole
     - 40
   * - total
     - 82 (45 minutes on 2 cores)

Last runs
---------

The last two-core figure is the clean clone of 86887fd (issue 6: the reference comparator cdcmp4_1, ref16 in tagcmp16, the hd16 block, and the delay and energy benches), run as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``. The six-core run is the same commit on ``taskset -c 2-7``, started 50 s later on the other cores, so for its first 32 minutes all eight cores were busy.

.. list-table:: Clean clones of 86887fd
   :header-rows: 1

   * - Step
     - 2 cores (s)
     - 6 cores (s)
   * - packages and tools
     - 5
     - 4
   * - venvs
     - 75
     - 75
   * - build
     - 922
     - 391
   * - of which the characterisation (core time of its decks)
     - 898 (1787)
     - 378 (2098)
   * - test
     - 3945
     - 1475
   * - of which signoff's spec, arcs and faults (from the run's start; faults its own time)
     - 3041, 2240, 498
     - 1026, 994, 181
   * - of which pytest (``-n`` cores, reading signoff's run of the benches)
     - 404
     - 266
   * - total
     - 4947 (82.5 min)
     - 1945 (32.4 min)

Both ended with 628 passed and 3 xfailed, and SIGNOFF OPEN with only done_after_miss open, on the pending list. **The two-core run is 22.5 minutes over CI's limit of 60 minutes**, and 37.5 over the plan's 45. Part of that is the busier machine, which cost 8.7 minutes in the last landing's pair of runs, so a lone run would still be near 74 minutes. The build fell by 108 s against the lone run of 6bfe37c, although it characterises a fifth cell, because the leaf's runs now start near their edge (below). The test step grew by 2184 s. signoff's arcs check took 2240 s from the run's start against 654 s. cdcmp4_1 is the only cell it gained, and its 13 inputs give signoff many side states to search. The spec check took 3041 s against 798 s: the delay and energy benches at four corners (about 4 minutes of one core per corner together), ref16 in every run of the noise bench and its 30 mismatch samples, and the faults' runs of the benches beside them. ``make test`` now runs signoff first and the unit tests after it, reading signoff's runs of the benches, which saved the unit tests' own simulation of eight benches at tt (about 13 minutes of one core).

So the next landing must cut before it adds anything. In order of what they would save: the arcs check of cdcmp4_1, the delay bench's 36 compares of 3 ns, the energy bench, and the noise deck's mismatch samples, which run ref16 as well though the row judges dp16 alone.

Earlier runs
------------

The first three rows are the review's clean clone pinned to two cores, of the tree before this landing, with the unit tests run one after another. The other rows were taken on the tree of this landing before the leaf's new fixture, while a full characterisation of another tree ran on the machine's other cores, so they are slower than on an idle machine and are best compared with each other.

.. list-table:: Wall times
   :header-rows: 1

   * - Run
     - Cores
     - Time
   * - ``.ci/run`` on a clean clone, build step
     - 2
     - 610 s
   * - the same run, test step
     - 2
     - 832 s (pytest 263 s serially; signoff spec 316 s, arcs 309 s, faults 252 s)
   * - the same run, whole
     - 2
     - 25.1 min
   * - ``make venvs``
     - 1
     - 61 s
   * - ``.venv/bin/python -m pytest -q``
     - 2
     - 516 s, 333 passed and 1 xfailed
   * - ``make unit`` (``-n 2 --dist loadfile``)
     - 2
     - 350 s, 333 passed and 1 xfailed
   * - ``signoff run signoff/agdomi.toml --only arcs,logic -j 2``
     - 2
     - 426 s (logic 268 s, arcs 424 s, run side by side)
   * - the leaf's characterisation deck at tt_025C_1v80
     - 1
     - 322 s

``make unit`` keeps each test file on one worker, so a module's fixture runs once. ``tests/test_bench_crosscheck.py`` then sets the wall time: its ``signoff sim`` of the four benches took 205 s of the serial run, and the file about 305 s.

Where the leaf's time goes
--------------------------

The leaf is characterised in its fixture of ten extracted cells, and each transient run costs about 12 ms of one core per time point. Most points are spent before the measured edge, where the run's maximum step (25 ps for the data runs, 10 ps for the precharge runs) sets the step: 140 of the 225 points of a data run come before its data edge.

.. list-table:: The leaf's deck at tt_025C_1v80 on one core, by part
   :header-rows: 1

   * - Part
     - Runs
     - Time points
     - Time
   * - reading the models and netlists
     -
     -
     - 10 s
   * - input capacitance
     - 1
     - 318
     - 4 s
   * - data to E, over the grid
     - 80
     - 19,010
     - 221 s
   * - other bit's address high
     - 4
     - 899
     - 12 s
   * - precharge, CLK to E
     - 20
     - 5,885
     - 73 s
   * - leakage, eight operating points
     -
     -
     - 2 s

In the same signoff run as above, the leaf took most of the arcs and logic time. From the times of its tools' files, over the four corners: the leakage deck 469 s (a copy of the fixture for every state, solved as one operating point), the logic deck 347 s and the arcs deck 285 s. The merge's logic deck took 144 s, and no other deck of the library took more than 6 s over the four corners.

Cuts tried
----------

Each cut was compared with the leaf's deck as it stands, at tt_025C_1v80, against a bound of 0.5% or 0.5 ps on every delay and slew, whichever is larger.

.. list-table:: Cuts
   :header-rows: 1

   * - Cut
     - Saved
     - Change in the figures
     - Taken
   * - maximum step of 50 ps for the data runs and 20 ps for the precharge runs
     - 31% of the deck (322 s to 221 s)
     - data to E up to 5.0 ps (2.6%) slower at 0.06 ns and 0.5 fF; CLK to E up to 1.1 ps (0.8%) faster
     - no
   * - data 2 ns after CLK instead of 3 ns
     - 17% of the time points of the data runs, about 13% of the deck
     - data to E at most 0.9 ps (0.32%) at tt and 1.7 ps (0.44%) at ss_100C_1v60
     - no: the datasheet states the 3 ns
   * - saving only the vectors that are written
     - nothing
     - none
     - no
   * - ``.option noinit``
     - nothing
     - none
     - no
   * - ``.option klu`` in the decks of hsinv_4 and pchbuf_8
     - pchbuf_8 ran in 47 s instead of 63 s of one core; hsinv_4 did not change
     - none in delays and slews; leakage within 0.04%
     - yes
   * - data and precharge runs that begin 0.1 ns before their edge, from the state of one start run per address state and load
     - 37% of the deck at tt (362 s to 227 s) and 24% at ss_100C_1v60 (414 s to 313 s), on one core with other decks running beside it
     - every delay and slew within 0.50 ps and 0.25% at tt and within 0.43 ps and 0.11% at ss_100C_1v60; leakage and pin capacitances unchanged. In the whole ``make lib`` of issue 6 the leaf's entries at the fast corners moved further, up to 0.98 ps (1.0%) at ff_n40C_1v95 and 0.72 ps (0.54%) at ff_100C_1v95
     - yes, although the fast corners pass the bound by up to 0.5 ps, because with it the decks of all five cells took 1491 s of core time in a ``make lib`` of issue 6's tree, against 2011 s for the four cells of the last two-core CI run, and signoff's arcs check, which allows 5% or 2 ps, still passes on the leaf
   * - maximum step of 10 ps for the data runs, D0 at the datasheet load
     - nothing, more time points
     - data to E 0.8 to 1.2 ps (up to 0.53%) faster
     - no
   * - on top of the runs from a start, a maximum step of 100 ps for the data runs with ``reltol=1e-4``
     - half of the deck at tt (362 s to 181 s)
     - data to E up to 7.4 ps (2.0%) slower at tt and 5.3 ps (1.4%) at ss_100C_1v60, at the fastest slews; 34 and 25 entries past the bound
     - no
   * - the same with ``trtol=1`` instead of the tighter ``reltol``, D0 at the datasheet load
     - about half of the points after the edge
     - data to E up to 1.9 ps (0.89%) slower
     - no

The data runs are as sensitive to the step as the first row shows, so the leaf's tables carry a step error of a few picoseconds today. The runs before the data edge are where the points go, but ngspice keeps one maximum step for a whole transient.

So we keep the step and spend the time before the edge once. A start run takes CLK high with the addresses held, or the miss with E held at 0 V, up to 0.1 ns before the edge, at a step of 100 ps. Each node's voltage at its end goes into a ``.ic`` through ``alterparam`` and ``reset``, and the runs of that start begin there without ``uic``, so VP starts at the level the start left it. There are 17 starts for the 104 data and precharge runs. At tt, VP and E at the data edge came within 0.42 mV of a whole run at 25 ps, and the partition nodes within 0.01 mV. The wire pieces of the supply and input nets are left to the operating point, which takes the state from 1,149 nodes to 487.

The runs after the edge now take most of the deck. At tt, 164 s of the 227 s went to the 105 runs and 48 s to the starts, which is their operating points, the state taken twice and two resets each. The step after the edge cannot grow within the bound, as the rows above show, so these runs set the floor of the deck near 180 s at tt.

signoff notes that it does not simulate the leaf's CLK to E rise, because no allowed input sequence shows it. The 20 precharge runs are checked only by ``tests/test_dynamic_arcs.py``.
