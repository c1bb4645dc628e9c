Results
=======

Every figure below comes from the whole ``signoff run signoff/agdomi.toml`` in the clean-clone CI run (six cores) of d533253, the landing that added the noise and sharing benches and the 0.42/0.9 keeper of the leaf (issue 5), on the extracted RC netlists of the cells with the routed wire of that tree's ``make block`` (seed 1: E 3.40 fF, VP 3.72 fF, PCLK 3.39 fF, MISS 3.98 fF). The two-core CI run of the same commit and a run in the working tree before the commit wrote the same ``values.csv``. The rows' figures are in that run's ``build/signoff/agdomi/spec/values.csv`` and the figures of each case in the bench's ``post.log`` beside its deck. The benches and the way their figures are read are described in doc/design.rst.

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
     - 59.3
     - 66.4
     - 56.4
     - 57.7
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
     - 7.70
   * - noise_dp16 (of VDD)
     - at least 0.25
     - 0.426
     - 0.471
     - 0.396
     - 0.347
   * - keeper_hold (% of VDD)
     - at most 10
     - 0.023
     - 0.040
     - 0.027
     - 0.632
   * - keeper_contention (% of VDD)
     - at most 10
     - 0.026
     - 0.043
     - 0.013
     - 0.023
   * - sharing_miss (% of VDD)
     - at most 10
     - 0.078
     - 0.080
     - 0.074
     - 0.123
   * - sharing_e (% of VDD)
     - at least 70
     - 99.85
     - 99.82
     - 99.87
     - 99.89
   * - precharge_time (ps)
     - at most 1000
     - 591
     - 877
     - 478
     - 484

Every row holds at every corner. The stretch row isolation_min_stretch (at least 80%) is missed at all four corners, by 14 to 24 points.

noise_dp16_mismatch, a row of our own configuration, runs the noise bench on 30 mismatch samples at tt_025C_1v80 with signoff's fixed seeds, and every sample must reach VDD/4. The samples lie between 0.383 and 0.423 of VDD (mean 0.410, standard deviation 0.008), against 0.426 without mismatch. Every sample came out below the nominal figure, as MISS flips with the first of eight leaves to give way. The lowest sample, 0.043 of VDD under the nominal level, sets the mismatch margin of the keeper sweep (doc/design.rst).

The tightest margin is diode_forward at ff_100C_1v95 (2.85 against 2.28). There the hot low-Vt extra diode pulls VP down fastest, to 1.47 V after 1 ns against 1.56 to 1.58 V at the other corners, while the plain diode carries nearly as much as at ff_n40C_1v95. A wider extra diode would help isolation but would pull VP down faster here too, so the two rows pull the extra diode in opposite directions. precharge_time at ss_100C_1v60 is 877 ps against 1000 ps, with MISS's routed wire on MISS. In both of its cycles MISS is still the last node back, 53 to 55 ps after the last partition node has passed 90% of VDD. The tree of issue 4 gave 944 ps there without MISS's wire and with the 0.42 um pull-down, and ``tests/test_precharge_margin.py`` adds 2.4 fF to MISS (doc/design.rst).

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
-------

With every leg off for 1 us, VP droops most, because it has no keeper: 0.02 to 0.04% of VDD, and 0.63% at ff_100C_1v95, where the leakage is highest. E and the partition nodes, on their keepers, droop less than 0.02%. Both are read from the level the node holds 10 ns after CLK rises (doc/design.rst). With one leg on against its keeper, the partition node ends within 0.05% of ground, because the keeper's switch turns off as soon as its own inverter sees the node fall.
