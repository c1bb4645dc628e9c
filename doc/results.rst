Results
=======

Every figure below comes from the whole ``signoff run signoff/agdomi.toml`` in the clean-clone CI run (six cores) of the tree that landed MISS's routed load and the 0.65 um pull-down of hsinv_4 (issue 16), on the extracted RC netlists of the cells with the routed wire of that tree's ``make block`` (seed 1: E 3.42 fF, VP 3.56 fF, PCLK 3.44 fF, MISS 4.15 fF). The rows' figures are in that run's ``build/signoff/agdomi/spec/values.csv`` and the figures of each case in the bench's ``post.log`` beside its deck. The benches and the way their figures are read are described in doc/design.rst.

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
     - 4.33
     - 5.42
     - 3.53
     - 2.84
   * - isolation_min (% of VDD)
     - at least 50
     - 59.0
     - 65.1
     - 56.3
     - 57.5
   * - isolation_end (% of VDD)
     - at least 90
     - 99.91
     - 99.85
     - 99.95
     - 99.92
   * - isolation_drive (% of VDD)
     - at most 20
     - 7.44
     - 9.12
     - 5.61
     - 7.70
   * - precharge_time (ps)
     - at most 1000
     - 593
     - 879
     - 478
     - 484
   * - keeper_hold (% of VDD)
     - at most 10
     - 0.021
     - 0.046
     - 0.030
     - 0.653
   * - keeper_contention (% of VDD)
     - at most 10
     - 0.025
     - 0.042
     - 0.013
     - 0.022

Every row holds at every corner. The stretch row isolation_min_stretch (at least 80%) is missed at all four corners, by 15 to 24 points.

The tightest margin is diode_forward at ff_100C_1v95 (2.84 against 2.28). There the hot low-Vt extra diode pulls VP down fastest, to 1.47 V after 1 ns against 1.56 to 1.58 V at the other corners, while the plain diode carries nearly as much as at ff_n40C_1v95. A wider extra diode would help isolation but would pull VP down faster here too, so the two rows pull the extra diode in opposite directions. precharge_time at ss_100C_1v60 is 879 ps against 1000 ps, with MISS's routed wire on MISS. In both of its cycles MISS is still the last node back, 44 to 46 ps after the last partition node has passed 90% of VDD. The tree of issue 4 gave 944 ps there without MISS's wire and with the 0.42 um pull-down, and ``tests/test_precharge_margin.py`` gives 910 ps with 2.4 fF more on MISS (doc/design.rst).

Enhanced diode
--------------

.. list-table:: iv at Vac = 0.9 V, 1 ns after CLK releases VP
   :header-rows: 1

   * - Corner
     - Enhanced (uA)
     - Plain (uA)
     - VP (V)
     - Ratio
   * - tt_025C_1v80
     - 248.9
     - 57.5
     - 1.572
     - 4.33
   * - ss_100C_1v60
     - 180.5
     - 33.3
     - 1.575
     - 5.42
   * - ff_n40C_1v95
     - 317.9
     - 90.2
     - 1.557
     - 3.53
   * - ff_100C_1v95
     - 248.8
     - 87.6
     - 1.465
     - 2.84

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
     - 0.608
   * - 0.2
     - 20.5
     - 0.00
     - 0.830
   * - 0.4
     - 76.2
     - 0.01
     - 1.047
   * - 0.6
     - 142.6
     - 0.94
     - 1.260
   * - 0.8
     - 213.0
     - 26.5
     - 1.469
   * - 0.9
     - 248.9
     - 57.5
     - 1.572
   * - 1.0
     - 284.6
     - 93.5
     - 1.673
   * - 1.2
     - 340.8
     - 172.0
     - 1.823
   * - 1.4
     - 358.6
     - 256.2
     - 1.851
   * - 1.6
     - 371.9
     - 343.4
     - 1.868
   * - 1.8
     - 385.0
     - 432.1
     - 1.887

Isolation by case
-----------------

The lowest inactive node falls as more partitions fire, because E falls faster than the extra diode pulls VP down, and a second mismatched bit per firing leaf costs another 1 to 4 points. E at the end of evaluate is highest with one leaf firing, since one diode and the merge's keeper Kw set its level. Every inactive node is back above 99.8% of VDD at the end of the 100 ns.

.. list-table:: Lowest inactive node (% of VDD) by case
   :header-rows: 1

   * - Leaves firing, bits each
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - 1, one bit
     - 77.6
     - 80.9
     - 76.4
     - 76.3
   * - 1, two bits
     - 74.1
     - 77.8
     - 72.6
     - 72.4
   * - 2, one bit
     - 69.8
     - 74.4
     - 67.8
     - 68.1
   * - 2, two bits
     - 66.7
     - 71.8
     - 64.2
     - 64.8
   * - 4, one bit
     - 63.4
     - 69.0
     - 60.6
     - 61.6
   * - 4, two bits
     - 61.1
     - 67.2
     - 58.3
     - 59.7
   * - 7, one bit
     - 60.3
     - 66.2
     - 57.4
     - 58.7
   * - 7, two bits
     - 59.0
     - 65.1
     - 56.3
     - 57.5

Keepers
-------

With every leg off for 1 us, VP droops most, because it has no keeper: 0.02 to 0.05% of VDD, and 0.65% at ff_100C_1v95, where the leakage is highest. E and the partition nodes, on their keepers, droop less than 0.02%. Both are read from the level the node holds 10 ns after CLK rises (doc/design.rst). With one leg on against its keeper, the partition node ends within 0.05% of ground, because the keeper's switch turns off as soon as its own inverter sees the node fall.
