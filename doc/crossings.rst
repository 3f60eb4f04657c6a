Corner crossings
================

The testbenches are run once at each crossing of the supply, temperature and
passive ranges below, outside CI, by ``make crossings``. The run is
``signoff run crossings/rolda_crossings.toml``, which judges every figure against
its row. The rows carry the bounds of the rows of the same name in
signoff/rolda.limits.toml, signoff/rolda_gain2.limits.toml and signoff/rolda.toml,
and the verdict with every miss
is in the run's report (build/crossings/report.json).
The run labels its figures schematic, because the other blocks are simulated
from their schematics, while rolda_ota and rolda_cmfb are simulated from
their extracted layouts (wiring capacitance only).
This file is generated from the run's values by crossings/table.py.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - ss_3v0_hot
     - ss
     - 3 V
     - 85 C
     - wcs
   * - ff_3v0_hot
     - ff
     - 3 V
     - 85 C
     - bcs
   * - ff_3v6_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - ss_3v0_cold_bcs
     - ss
     - 3 V
     - -40 C
     - bcs
   * - ff_3v6_hot_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs
   * - sf_3v0_cold
     - sf
     - 3 V
     - -40 C
     - typical
   * - fs_3v6_hot
     - fs
     - 3.6 V
     - 85 C
     - typical

.. list-table:: Figures
   :header-rows: 1

   * - Row
     - Limit
     - ss_3v0_hot
     - ff_3v0_hot
     - ff_3v6_cold
     - ss_3v0_cold_bcs
     - ff_3v6_hot_wcs
     - sf_3v0_cold
     - fs_3v6_hot
   * - function
     - -1.03 to -0.97 V/V
     - -1.009
     - -0.9898
     - -0.9875
     - -0.9876
     - -1.01
     - -0.9985
     - -1
   * - thd
     - -74 at most dB
     - -104.5
     - -105.4
     - -112.1
     - -110
     - -106.6
     - -111.2
     - -105.8
   * - dynamic_range
     - 82 at least dB
     - 86.26
     - 86.97
     - 89.39
     - 88.99
     - 86.63
     - 89.06
     - 86.56
   * - settling
     - 250 at most ns
     - 74.49
     - 62.03
     - 55.17
     - 56.19
     - 70.06
     - 56.04
     - 58.12
   * - pm_differential
     - 55 at least deg
     - 75.44
     - 69.93
     - 73.25
     - 73.1
     - 75.77
     - 75.6
     - 73.97
   * - pm_common_mode
     - 55 at least deg
     - 70.99
     - 63.96
     - 67.82
     - 67.98
     - 70.88
     - 71.07
     - 68.17
   * - cm_loop_gain_lf
     - reported dB
     - 77.25
     - 77.12
     - 79.24
     - 77.57
     - 77.15
     - 78.3
     - 77.13
   * - wake
     - 5 at most us
     - 3.659
     - 2.784
     - 2.395
     - 2.455
     - 3.603
     - 3.033
     - 2.962
   * - cascode_filter
     - 0.6 at most us
     - 0.5101
     - 0.3691
     - 0.3279
     - 0.3383
     - 0.4973
     - 0.3881
     - 0.4408
   * - wake_excursion
     - 100 at most mV
     - 866.3
     - 878.6
     - 931.7
     - 1417
     - 838.5
     - 1050
     - 894.8
   * - wake_saturation
     - 0 at least mV
     - 123.3
     - 69.88
     - 85.47
     - -5.952
     - 132.4
     - 69.13
     - 129.3
   * - enable_excursion
     - 100 at most mV
     - 761.7
     - 741.9
     - 868.7
     - 887.7
     - 844.2
     - 773.1
     - 916.6
   * - enable_settling
     - 5 at most us
     - 3.657
     - 2.784
     - 2.388
     - 2.443
     - 3.602
     - 3.024
     - 2.961
   * - enable_short_high
     - 0.5 at most V
     - 0.001754
     - 0.001722
     - 0.002186
     - 0.00188
     - 0.00186
     - 0.00186
     - 0.001704
   * - idd_disabled
     - 1 at most uA
     - 0.002988
     - 0.005078
     - 0.003434
     - 0.002596
     - 0.006376
     - 0.002597
     - 0.004138
   * - idd_enabled
     - 1 at most (reported) mA
     - 0.8082
     - 0.8122
     - 0.8288
     - 0.8074
     - 0.8266
     - 0.808
     - 0.8253
   * - powerup_common_mode
     - 20 at most mV
     - 11.33
     - 15.45
     - 14.02
     - 12.35
     - 14.88
     - 8.631
     - 3.264
   * - offset
     - reported mV, sigma of 10 samples
     - 3.058
     - 3.049
     - 3.012
     - 3.009
     - 3.074
     - 3.011
     - 3.063
   * - por_headroom
     - 0 at least V
     - 0.09802
     - 0.3713
     - 0.5941
     - 0.2987
     - 0.3681
     - 0.4946
     - 0.1863
   * - por_current
     - 0.2 at most uA
     - 0.051
     - 0.05768
     - 0.02177
     - 0.01687
     - 0.06337
     - 0.01735
     - 0.06011
   * - powerup_awake
     - 2.7 at least V
     - 3
     - 3
     - 3.6
     - 3
     - 3.6
     - 3
     - 3.6
   * - function_gain2
     - -2.06 to -1.94 V/V
     - -2.04
     - -1.96
     - -1.95
     - -1.951
     - -2.04
     - -1.994
     - -2.003
   * - thd_gain2
     - -74 at most dB
     - -99.85
     - -102.7
     - -109.1
     - -103.9
     - -102.8
     - -107.3
     - -102.3
   * - dynamic_range_gain2
     - 82 at least dB
     - 83.2
     - 84
     - 86.5
     - 86.06
     - 83.61
     - 86.12
     - 83.53
   * - settling_gain2
     - 250 at most ns
     - 121.5
     - 84.7
     - 73.29
     - 77.36
     - 116.2
     - 88.83
     - 103.5
   * - pm_differential_gain2
     - 55 at least deg
     - 86.05
     - 80.9
     - 83.89
     - 83.78
     - 86.38
     - 86.25
     - 84.53
   * - pm_common_mode_gain2
     - 55 at least deg
     - 71.17
     - 64.22
     - 67.99
     - 68.18
     - 71.03
     - 71.22
     - 68.37
   * - wake_gain2
     - 5 at most us
     - 3.661
     - 2.785
     - 2.396
     - 2.455
     - 3.605
     - 3.034
     - 2.964
   * - gain_change_settling
     - 1 at most us
     - 0.1234
     - 0.09217
     - 0.08061
     - 0.08672
     - 0.1176
     - 0.09668
     - 0.1072
   * - gain_change_excursion
     - 100 at most mV
     - 12.72
     - 12.78
     - 20.79
     - 17.84
     - 16.86
     - 12.26
     - 19.91
