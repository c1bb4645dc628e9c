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

The last two-core figure is the clean clone of 5256365 (the landing of MISS's routed load, the 0.65 um pull-down, hsinv_4's longer tables and the leaf's new fixture), run as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``. The six-core run is the same commit on ``taskset -c 2-7``, at the same time on the other cores.

.. list-table:: Clean clones of 5256365
   :header-rows: 1

   * - Step
     - 2 cores (s)
     - 6 cores (s)
   * - packages and tools
     - 4
     - 5
   * - venvs
     - 82
     - 87
   * - build
     - 972
     - 375
   * - test
     - 1643
     - 755
   * - of which pytest (``-n`` cores)
     - 386
     - 261
   * - of which signoff's spec, arcs, faults (each from the run's start)
     - 654, 713, 542
     - 262, 298, 193
   * - total
     - 2701 (45.0 min)
     - 1222 (20.4 min)

Both ended with 410 passed and 2 xfailed, and SIGNOFF OPEN with only spec open, on the pending list. The two-core run sits at the plan's 45 minutes and 15 minutes under the limit. The build step grew from the 610 s of the review's run, most of it in the characterisation: the leaf's deck takes about 330 s per corner on one core, and hsinv_4's 13 slews cost about 15 s per corner more than its 9. The test step grew too. pytest took 386 s on two workers with the STA comparison and the precharge margin at four corners added, and signoff's arcs check ran 713 s against the 360 s of the last landing's two-core run (436bebb), which we have not broken down by cell. The reference, the completion cells, hd16 and five benches still have to fit in the 15 minutes that are left, so the leaf's characterisation is the first place to cut.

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

The data runs are as sensitive to the step as the first row shows, so the leaf's tables carry a step error of a few picoseconds today. The runs before the data edge are where the points go, but ngspice keeps one maximum step for a whole transient.

signoff notes that it does not simulate the leaf's CLK to E rise, because no allowed input sequence shows it. The 20 precharge runs are checked only by ``tests/test_dynamic_arcs.py``.
