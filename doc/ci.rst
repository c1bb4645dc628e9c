CI time
=======

CI runs ``.ci/run`` on a fresh clone. It installs make, creates both venvs while hd16 is synthesised and routed beside pip, runs ``make -j$(nproc)`` for every view, the characterisation and the routed tagcmp16, then ``make test``: one whole ``signoff run signoff/agdomi.toml`` and then the unit tests, which read signoff's runs of the benches. A run must end within 60 minutes on a machine of two cores, and the plan keeps it to 45, so each step has a budget in core-minutes.

Budget
------

The two-core clean clone below sets this landing's figures. Its cores were busy through every step but the venvs, so twice its wall time bounds each step's core-minutes.

.. list-table:: Core-minutes per step
   :header-rows: 1

   * - Step
     - Budget (core-minutes)
     - Two-core clean clone (minutes)
     - Core-minutes, at most
   * - packages, venvs and hd16's route
     - 2
     - 1.4
     - 2.8
   * - build: schematics, layouts, extraction, characterisation, tagcmp16, the rest of hd16, benches
     - 37
     - 7.3
     - 14.5
   * - signoff, whole
     - 40
     - 32.0
     - 64.1
   * - unit tests
     - 3
     - 3.2
     - 6.3
   * - total
     - 82
     - 43.9
     - 87.8

The whole run fits the plan's 45 minutes with 1.1 minutes to spare, but not its split: the build is well inside its 37 core-minutes and signoff and the unit tests are over theirs. From this landing on the budget is kept as the run gives it, 15 core-minutes for the build, 64 for signoff and 6 for the unit tests, and what is still to come (below) is measured against the 1.1 minutes that are left.

This landing's run
------------------

The clean clone of 0287759 ran as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` from 05:57 to 06:41 UTC on 2026-12-21, with no other build or simulation on the machine. It exited 0 in 2635 s (43.9 minutes), with SIGNOFF OPEN and only done_after_miss open, and 709 unit tests passed and 3 failed as expected (the listed ``miss:`` rows). Its ``values.csv`` equals that of the whole run in doc/results.rst.

.. list-table:: Clean clone of 0287759 on two cores
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - packages
     - 4
   * - tools
     - 0
   * - venvs, with hd16's synthesis and route beside them
     - 81
   * - build
     - 436
   * - test: signoff, whole
     - 1922
   * - test: unit tests (pytest's own time, two workers)
     - 190
   * - total
     - 2635

signoff runs its checks side by side on the run's cores, so its log gives the time from its start at which each check ended.

.. list-table:: signoff's checks in the two-core run, end time from signoff's start
   :header-rows: 1

   * - Check
     - Ended at (s)
   * - lock, rebuilt, original, lef, liberty, lvs, pex, drc
     - 0 to 17
   * - routed
     - 20
   * - abutment
     - 63
   * - logic
     - 149
   * - arcs
     - 1191
   * - spec
     - 1735
   * - faults (its own time, after spec)
     - 187

One core's time per ngspice deck
--------------------------------

Each deck of the whole signoff run in doc/results.rst was run again on its own, one thread each and six at a time on cores 2 to 7 of a quiet machine, and timed with ``/usr/bin/time``. The benches are ours. The decks of each cell's logic, arcs and leakage checks are signoff's, and are summed over the decks of a corner.

.. list-table:: Benches, seconds of one core per run
   :header-rows: 1

   * - Bench
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - delay
     - 157.6
     - 149.2
     - 158.3
     - 153.7
   * - energy
     - 41.7
     - 43.4
     - 57.5
     - 51.9
   * - isolation
     - 23.2
     - 25.8
     - 22.2
     - 21.8
   * - iv
     - 7.9
     - 7.3
     - 7.4
     - 7.7
   * - keeper
     - 11.4
     - 10.8
     - 9.2
     - 9.1
   * - noise
     - 8.2
     - 8.9
     - 9.9
     - 9.2
   * - noise_dp16, each of the 30 mismatch samples at tt (106.8 s together)
     - 3.6
     -
     -
     -
   * - precharge
     - 8.4
     - 7.6
     - 8.9
     - 8.1
   * - sharing
     - 5.6
     - 5.3
     - 6.0
     - 7.9

.. list-table:: signoff's decks of each cell, seconds of one core over the four corners
   :header-rows: 1

   * - Cell
     - logic
     - arcs
     - leakage
   * - agdomi__cdcmp4_1
     - 24
     - 1223
     - 253
   * - agdomi__dpleaf4_1
     - 5
     - 29
     - 44
   * - agdomi__dpmerge_1
     - 1
     - 2
     - 1
   * - agdomi__hsinv_4
     - 1
     - 3
     - 1
   * - agdomi__pchbuf_8
     - 2
     - 4
     - 2

The benches take 1178 s of one core over the four corners and the samples, and signoff's decks of the cells 1595 s, of which cdcmp4_1's arcs and leakage are 1476 s. The three faults run their rows again (isolation twice, iv once, at four corners), about 220 s more. cdcmp4_1's side-state search is now the largest single part of CI, about a quarter of its core time. signoff gives each vector four times the delay plus five times the transition of our tables at its load, and searches every side state that the arc's ``when`` and ``legal`` allow, 64 for each data arc of a 13-input cell. Both follow from the cell and its Liberty, which state the arcs as they are, so this landing leaves it. The delay deck is next. On RC kit cells hd16 is about half of it: the deck of c5a6f00 took 79.7 s at tt on the same quiet machine, against 157.6 s now.

Cuts of this landing
--------------------

Every bench keeps its vectors, every row its corners, the noise row its 30 mismatch samples, and every arc that signoff simulated is still simulated. Each cut was checked by a second simulation at tt_025C_1v80 and ss_100C_1v60 at least.

.. list-table:: Cuts
   :header-rows: 1

   * - Cut
     - Saved
     - Second simulation and largest move
   * - The leaf's seven idle leaves are one scaled subcircuit in its fixture (``dpleaf4_1_idle7``, doc/design.rst)
     - the leaf's characterisation deck from 206 to 27 s at tt and from 251 to 36 s at ss_100C_1v60 (both runs while other work ran), and signoff's logic, arcs and leakage decks of the leaf (78 s of one core over the four corners on a quiet machine, where c5a6f00's arcs and leakage decks of the leaf took 31 and 49 s at tt alone, on a busy one)
     - the characterisation with seven leaves and with the merged copy: every delay and slew within 0.002 fs, the leakage with CLK low 1.02% higher at tt (43.2 to 43.6 pW) and 0.18% at ss. ``tests/test_idle.py`` runs a D0 leg both ways
   * - The noise row's 30 mismatch samples run ``noise_dp16``, the noise deck without ref16
     - a sample from 19.3 to 5.6 s while other work ran (3.6 s on a quiet machine), about 400 s of one core over the 30
     - every sample of ``signoff sim ... noise_dp16`` against the same sample of the whole run of c5a6f00: within 0.53%, and the worst sample 0.38393 to 0.38441 of VDD
   * - The iv bench at a largest step of 20 ps, not 5 ps
     - the deck from 33.8 to 16.1 s at tt while other work ran (7.9 s on a quiet machine), at each corner and in the extra_diode_removed fault
     - every printed figure within 0.02% at tt, and diode_forward within 0.003% at all four corners
   * - The static cells' largest step follows their window at heavy loads (``agdomi/timing/decks.py``)
     - hsinv_4's deck from 55 to 27 s at tt, pchbuf_8's from 34 to 24 s (while other work ran)
     - every delay and slew of the four corners' Liberty within 0.16 ps, every energy within 1% but one: hsinv_4's fall energy at ss_100C_1v60 and its largest load, -0.1616 to -0.1633 fJ (1.07%)
   * - ``tests/test_precharge_margin.py`` runs its four corners in one ``signoff sim``
     - 104 to 68 s of one core, the extraction done once
     - the same four decks and figures (624.7, 925.6, 494.0 and 508.9 ps with the spare capacitor)
   * - hd16's synthesis and route run beside pip in CI
     - up to the venvs' 75 to 90 s of wall time
     - nothing simulated changes

The clean clone's ``values.csv`` against the run of c5a6f00 is in doc/results.rst, with its reasons: every row moved by less than 1% except through the RC kit cells (dp16_vs_hd16 by 3.8 to 5.9%, and the stretch rows that hold hd16 or the kit loads).

Two changes of this landing cost time. The RC kit cells of the benches (doc/design.rst) make the delay deck twice as long (79.7 s at tt with capacitance-only kit cells, 157.6 s now, both on a quiet machine), because hd16 has 87 kit cells, and the energy deck 42% longer (29.3 s against 41.7 s), of which the time points at the end of each evaluate are 17%. Together they cost about 360 s of one core over the four corners.

What is still to come
---------------------

The cells, benches and block of the next issues were estimated from the cells and decks of this landing that are closest to them in size. The characterisation decks were timed while other work ran, so those figures may be high by a third.

.. list-table:: Estimates of what is to come
   :header-rows: 1

   * - Item
     - How it was estimated
     - Core-minutes
   * - th12_1: characterisation, and signoff's logic, arcs and leakage
     - two input pins, each a deck of pchbuf_8's size (24 s of one core per corner)
     - 3.5
   * - th22_1: the same
     - four arcs, each input under both held states, each a deck of pchbuf_8's size; signoff's arcs with ``when`` on the held state, a few seconds per corner
     - 7
   * - cd4_1: the same
     - characterisation like cdcmp4_1's deck (about 90 s per corner, 45 devices and eight data arcs); signoff's arcs and leakage like cdcmp4_1's (about 370 s per corner on a quiet machine) scaled by its side states, 27 per arc against 64
     - 16.5
   * - setup and hold constraints on the leaf and cdcmp4_1
     - 12 constraints of the leaf and 24 of cdcmp4_1, one grid point each, eight runs of a bisection per constraint at 0.25 s (leaf) and 0.36 s (cdcmp4_1) a run; signoff simulates the leaf's at each limit and 30% short of it (cdcmp4_1 runs on our own vectors, so its constraints are not simulated)
     - 8
   * - completion bench and its planted fault
     - every single-bit mismatch at four corners, dp16 with four cd4_1, three th22_1 and a th12_1, about a third of the delay deck plus the completion cells (90 s per corner), run again by the fault
     - 12
   * - tagtile
     - a flow of about 150 kit cells and the DP group, like hd16's and tagcmp16's routes together, and signoff's routed check of a second block
     - 5
   * - unit tests of the above
     - the tile STA tests, the ABC test, one second simulation per new figure, like this landing's cross-checks
     - 3
   * - total
     -
     - 55

That is about 27 more minutes on two cores, near 71 minutes in all, past the plan's 45 and past CI's limit of 60. The estimates already take the constraints at one grid point each and the completion bench on dp16 and the completion cells alone, without ref16 and hd16. What else can be cut, in the order of what it should save:

- cdcmp4_1's load index brought down to what ref16 puts on E_REF (about 6 fF, against the index's 25 fF). signoff gives each vector of its side-state search four times the delay plus five times the transition at its load, so the vectors would shorten. If the run shortens as the vectors do, that is a quarter to a third of cdcmp4_1's 25 core-minutes. It is not measured.
- cd4_1 drawn so that few of its inputs are side inputs of any arc, with its held state in each arc's ``when``, which keeps signoff's search near th22_1's. The estimate above scales cdcmp4_1's search by 27 side states of 64.
- One ``signoff sim`` for all of the unit tests' own bench runs, so that signoff's extraction runs once (about 10 s of one core per call today).

They will not close a gap of 26 minutes. So the next landings must each bring cuts of their own before they add work, and a decision on the budget is needed before issue 7, which this landing cannot make.

Earlier runs
------------

The clean clone of 86887fd (issue 6) pinned to two cores took 82.5 minutes (venvs 75 s, build 922 s, test 3945 s) while six other cores ran a second clone for its first 32 minutes, and the review's clone of c5a6f00 took 86.3 minutes (5176 s: venvs 89, build 1020, test 4062) with other work on the other cores for 40 minutes. A whole ``signoff run`` of c5a6f00 pinned to two cores, with other work on the other six, took 2975 s at the start of this landing (user time 4417 s), and on eight cores 580 s (user time 4136 s).
