Results
=======

The figures of this page come from a whole ``signoff run signoff/agdomi.toml -j 6`` in the working tree of the landing that brought CI back toward its two-core budget (issue 23, commit 0287759), started at 05:40 UTC on 2026-12-21, on the extracted RC netlists of the cells with the routed wire of that tree's ``make block`` (seed 1: E 4.22 fF, VP 3.95 fF, PCLK 3.59 fF, MISS 3.89 fF, and ref16's nets in doc/design.rst). Since this landing the kit cells in the benches are RC extractions too (doc/design.rst), so hd16 and every FO4 load changed, and the energy deck puts time points at the end of each evaluate. The rows are that run's ``build/signoff/agdomi/spec/values.csv``, and the figures of each case are in the bench's ``post.log`` beside its deck. The run ended SIGNOFF OPEN, with only done_after_miss open.

Specification rows
------------------

.. list-table:: Rows at each corner
   :header-rows: 1

   * - Row
     - Limit
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - diode_forward (x)
     - at least 2.28
     - 4.34
     - 5.42
     - 3.53
     - 2.85
   * - isolation_min (% of VDD)
     - at least 50
     - 58.7
     - 65.3
     - 55.4
     - 57.0
   * - isolation_end (% of VDD)
     - at least 90
     - 99.93
     - 99.89
     - 99.96
     - 99.94
   * - isolation_drive (% of VDD)
     - at most 20
     - 7.45
     - 9.13
     - 5.62
     - 7.71
   * - noise_dp16 (of VDD)
     - at least 0.25
     - 0.426
     - 0.471
     - 0.396
     - 0.347
   * - noise_ref16 (of VDD)
     - at least 0.25
     - 0.433
     - 0.486
     - 0.398
     - 0.348
   * - keeper_hold (% of VDD)
     - at most 10
     - 0.025
     - 0.041
     - 0.026
     - 0.601
   * - keeper_contention (% of VDD)
     - at most 10
     - 0.026
     - 0.044
     - 0.013
     - 0.023
   * - sharing_miss (% of VDD)
     - at most 10
     - 0.074
     - 0.076
     - 0.070
     - 0.118
   * - sharing_e (% of VDD)
     - at least 70
     - 99.86
     - 99.82
     - 99.88
     - 99.90
   * - precharge_time (ps)
     - at most 1000
     - 603
     - 894
     - 494
     - 492
   * - dp16_vs_hd16
     - at most 1.0
     - 0.646
     - 0.644
     - 0.655
     - 0.622

Every binding row holds at every corner. Against the run of d533253, isolation_min fell by 0.6 to 1.1 points and precharge_time rose by 7 to 17 ps with the new route. noise_ref16 is 0.348 of VDD at ff_100C_1v95 against noise_dp16's 0.347, so the two comparators are compared at equal robustness (doc/design.rst, "Reference comparator").

.. list-table:: Stretch rows
   :header-rows: 1

   * - Row
     - Limit
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - isolation_min_stretch (% of VDD)
     - at least 80
     - 58.7
     - 65.3
     - 55.4
     - 57.0
   * - dp16_vs_hd16_stretch
     - at most 0.5
     - 0.646
     - 0.644
     - 0.655
     - 0.622
   * - dp16_vs_ref16_stretch
     - at most 1.0
     - 1.268
     - 1.198
     - 1.278
     - 1.200
   * - energy_dp16_vs_ref16_stretch
     - at most 1.0
     - 1.315
     - 1.117
     - 1.473
     - 1.452

The stretch rows gate nothing and are all missed. At 16 bits the reference is faster than the DP comparator, as the plan expected, and it spends less energy per compare.

noise_dp16_mismatch, a row of our own configuration, runs the noise bench with dp16 alone (``noise_dp16``) on 30 mismatch samples at tt_025C_1v80 with signoff's fixed seeds, and every sample must reach VDD/4. In this run the samples lie between 0.384 and 0.424 of VDD, against 0.426 without mismatch.

The three comparators
---------------------

The delay bench runs dp16, ref16 and hd16 side by side in one deck per corner, each with four kit inv_1 on its output and its routed wire. dp16 and ref16 see every single-bit mismatch on both legs, 32 vectors. hd16 sees the same bit turn to a mismatch and back in each, so its figure is the slower of MISS rising and falling over 64 edges, a superset of the vectors that OpenSTA ranks slowest (``build/block/hd16/worst_vectors.json``).

.. list-table:: Slowest D to MISS over every single-bit mismatch
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - dp16 (ps)
     - 377.7
     - 587.7
     - 281.1
     - 284.3
   * - ref16 (ps)
     - 297.9
     - 490.7
     - 219.9
     - 236.9
   * - hd16 (ps)
     - 584.9
     - 912.5
     - 429.4
     - 457.0
   * - dp16 over hd16
     - 0.646
     - 0.644
     - 0.655
     - 0.622
   * - dp16 over ref16
     - 1.268
     - 1.198
     - 1.278
     - 1.200

dp16 is 35 to 38% faster than hd16 at every corner. Its slowest vector is bit 9 (leaf 4) at tt, bit 11 under the complement address at ss and bit 15 (leaf 7) at the fast corners, 1 to 3 ps ahead of the others, so the placement of the leaves along E barely matters. ref16's slowest is bit 12 at every corner. ref16 is 17 to 22% faster than dp16. The plan's schematic study gave dp16 251 ps and ref16 240 ps at tt with compact wires, and the drawn comparator is now 378 ps against 298 ps. The speed study of issue 18 starts from these figures.

.. list-table:: hd16's slowest vector by MISS edge
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - hd16, MISS rising (ps)
     - 500.1
     - 742.0
     - 402.8
     - 407.6
   * - hd16, MISS falling (ps)
     - 584.9
     - 912.5
     - 429.4
     - 457.0

hd16's slowest vector is bit 5 with MISS falling at every corner, the same vector and edge that OpenSTA ranks first (470.2 ps at tt, 924.8 ps at ss_100C_1v60). ngspice on the RC-extracted kit cells is 24% slower than OpenSTA at tt and 1% faster at ss_100C_1v60.

Until this landing the kit cells in the benches were extracted with capacitance only. With RC kit cells hd16 reads 25 to 36 ps slower and ref16 5 to 7 ps slower, while dp16 moves by at most 1.1 ps, so dp16_vs_hd16 fell by 3.8 to 5.9%. The figures before are the whole signoff run of c5a6f00 pinned to two cores (04:51 UTC on 2026-12-21), and the figures after are the run above.

.. list-table:: dp16_vs_hd16 before and after the RC kit cells
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - hd16 (ps), capacitance-only kit cells
     - 555.9
     - 876.6
     - 404.9
     - 431.8
   * - hd16 (ps), RC kit cells
     - 584.9
     - 912.5
     - 429.4
     - 457.0
   * - dp16 over hd16, capacitance-only kit cells
     - 0.680
     - 0.669
     - 0.696
     - 0.660
   * - dp16 over hd16, RC kit cells
     - 0.646
     - 0.644
     - 0.655
     - 0.622

.. list-table:: Energy per compare
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - dp16, worst single-bit compare (fJ)
     - 409.7
     - 280.1
     - 530.2
     - 588.5
   * - ref16, worst single-bit compare (fJ)
     - 311.6
     - 250.7
     - 360.0
     - 405.4
   * - hd16, in dp16's worst compare (fJ)
     - 156.8
     - 123.8
     - 204.9
     - 220.5
   * - dp16, all-match compare (fJ)
     - 157.4
     - 125.1
     - 183.8
     - 204.1
   * - ref16, all-match compare (fJ)
     - 149.1
     - 118.6
     - 173.9
     - 193.8
   * - dp16 over ref16, worst compare
     - 1.315
     - 1.117
     - 1.473
     - 1.452

Energy is the supply energy of each comparator from one CLK rise to the next, so it holds one evaluate and the precharge that restores it. dp16 spends 12 to 47% more than ref16 per worst compare. Its all-match compare alone is 125 to 204 fJ, most of it PCLK and the precharge gates of eight leaves and the merge, and a mismatch adds the discharge of E, one partition node and VP and the charge of MISS. hd16, static, spends energy only on the bit that changes, 124 to 221 fJ for one change to a mismatch and back.

Every energy above holds for the benches' 1.5 ns evaluate (``energy.evaluate_ns``). After a miss the keepers of dp16's seven inactive leaves go on feeding the firing leg through their diodes, so dp16's compare costs more the longer evaluate lasts. ref16 and hd16 draw under 1.1 uA at the end of evaluate, so theirs barely grow.

.. list-table:: dp16's supply current at the end of evaluate after a miss
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - current over the last 100 ps of evaluate, largest over the miss compares (uA)
     - 41.8
     - 26.5
     - 59.1
     - 55.7
   * - energy per extra ns of evaluate, current times VDD (fJ)
     - 75.2
     - 42.4
     - 115.2
     - 108.6
   * - worst compare at the 1.5 ns evaluate (fJ)
     - 409.7
     - 280.1
     - 530.2
     - 588.5

The current decays as evaluate goes on, so the figure per ns holds for the first extra nanosecond and bounds the rest. ``tests/test_bench_crosscheck.py`` runs dp16's compare of bit 14 at tt again with 0.5 ns more evaluate, and the extra energy came to 71.4 fJ per ns against the bench's 75.2 (0.95) in the run that added the test. In the same second run 1 and 2 ns more evaluate cost 59 and 45 fJ per ns, so 2 ns more adds about 90 fJ to the compare at tt, not 150.

The paper's 180 nm figures, for context only: its 40-bit DP comparator was 273 ps against 405 ps for complex domino with a 4-input NAND (0.67), at 3.51 against 4.54 uW/MHz, both at a DC noise tolerance of VDD/4 ("Fast Tag Comparator Using Diode Partitioned Domino for 64b Microprocessors", Section IV, Table I). At 16 bits and in SKY130 the order of dp16 and ref16 is the other way round. The paper's gain comes at 40 bits, where the reference needs wider gates.

The diode, isolation and keepers
--------------------------------

The tables below are still those of the run of d533253 (issue 5), with that tree's routed wire (E 3.40 fF, VP 3.72 fF, PCLK 3.39 fF, MISS 3.98 fF). The rows of the run above differ from them by about 1.1 points (isolation) and 17 ps (precharge) at most.

Enhanced diode
~~~~~~~~~~~~~~

.. list-table:: iv at Vac = 0.9 V, 1 ns after CLK releases VP
   :header-rows: 1

   * - Corner
     - Enhanced (uA)
     - Plain (uA)
     - VP (V)
     - Ratio
   * - tt_025C_1v80
     - 249.4
     - 57.5
     - 1.574
     - 4.34
   * - ss_100C_1v60
     - 180.5
     - 33.3
     - 1.575
     - 5.42
   * - ff_n40C_1v95
     - 318.1
     - 90.2
     - 1.557
     - 3.53
   * - ff_100C_1v95
     - 249.3
     - 87.6
     - 1.467
     - 2.85

The I-V curve at tt_025C_1v80 is read the same way at each anode voltage, with the cathode at 0 V. Below about 0.6 V the plain diode is off, while the enhanced one conducts from the first 0.2 V because VP sits a threshold above the anode. Above 1.4 V the plain diode catches up, and at 1.8 V it carries more, because VP cannot rise much above VDD.

.. list-table:: I-V curve at tt_025C_1v80
   :header-rows: 1

   * - Vac (V)
     - Enhanced (uA)
     - Plain (uA)
     - VP (V)
   * - 0.0
     - -0.02
     - 0.00
     - 0.612
   * - 0.2
     - 21.0
     - 0.00
     - 0.832
   * - 0.4
     - 76.7
     - 0.01
     - 1.049
   * - 0.6
     - 143.1
     - 0.94
     - 1.261
   * - 0.8
     - 213.5
     - 26.5
     - 1.471
   * - 0.9
     - 249.4
     - 57.5
     - 1.574
   * - 1.0
     - 285.0
     - 93.5
     - 1.674
   * - 1.2
     - 340.6
     - 172.0
     - 1.822
   * - 1.4
     - 358.2
     - 256.2
     - 1.850
   * - 1.6
     - 371.5
     - 343.4
     - 1.867
   * - 1.8
     - 384.5
     - 432.1
     - 1.885

Isolation by case
~~~~~~~~~~~~~~~~~

The lowest inactive node falls as more partitions fire, because E falls faster than the extra diode pulls VP down, and a second mismatched bit per firing leaf costs another 1 to 4 points. E at the end of evaluate is highest with one leaf firing, since one diode and the merge's keeper Kw set its level. Every inactive node is back above 99.8% of VDD at the end of the 100 ns.

.. list-table:: Lowest inactive node (% of VDD) by case
   :header-rows: 1

   * - Leaves firing, bits each
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - 1, one bit
     - 80.2
     - 83.7
     - 78.8
     - 79.6
   * - 1, two bits
     - 76.8
     - 80.5
     - 75.2
     - 75.5
   * - 2, one bit
     - 72.3
     - 77.0
     - 69.9
     - 70.8
   * - 2, two bits
     - 68.9
     - 74.0
     - 66.2
     - 67.0
   * - 4, one bit
     - 65.0
     - 71.0
     - 61.7
     - 63.1
   * - 4, two bits
     - 62.4
     - 68.8
     - 58.8
     - 60.7
   * - 7, one bit
     - 61.1
     - 67.0
     - 58.0
     - 59.2
   * - 7, two bits
     - 59.3
     - 66.4
     - 56.4
     - 57.7

Keepers
~~~~~~~

With every leg off for 1 us, VP droops most, because it has no keeper: 0.02 to 0.04% of VDD, and 0.63% at ff_100C_1v95, where the leakage is highest. E and the partition nodes, on their keepers, droop less than 0.02%. Both are read from the level the node holds 10 ns after CLK rises (doc/design.rst). With one leg on against its keeper, the partition node ends within 0.05% of ground, because the keeper's switch turns off as soon as its own inverter sees the node fall.
