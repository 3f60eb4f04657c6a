Corner crossings
================

The testbenches are run once at each crossing of the supply, temperature and
passive ranges below, outside CI, by ``make crossings``. The run is
``signoff run crossings/rolda_crossings.toml``, which judges every figure against
its row. The rows carry the bounds of the rows of the same name in
signoff/rolda.limits.toml and signoff/rolda.toml, and the verdict with every miss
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
     - -1.01
     - -0.9896
     - -0.9874
     - -0.9874
     - -1.01
     - -0.9985
     - -1
   * - thd
     - -74 at most dB
     - -104.6
     - -104.8
     - -111.7
     - -110.1
     - -106
     - -111.1
     - -105.5
   * - dynamic_range
     - 82 at least dB
     - 85.5
     - 86.17
     - 88.59
     - 88.19
     - 85.87
     - 88.29
     - 85.77
   * - settling
     - 250 at most ns
     - 73.81
     - 49.11
     - 47.39
     - 49.22
     - 71.44
     - 57.92
     - 62.06
   * - pm_differential
     - 55 at least deg
     - 77.56
     - 73.26
     - 76.82
     - 76.32
     - 78.21
     - 78.95
     - 76.05
   * - pm_common_mode
     - 55 at least deg
     - 71.44
     - 64.71
     - 68.76
     - 68.59
     - 71.6
     - 71.87
     - 68.75
   * - cm_loop_gain_lf
     - reported dB
     - 75.44
     - 74.94
     - 77.03
     - 75.81
     - 75
     - 76.09
     - 75.28
   * - wake
     - 5 at most us
     - 3.061
     - 2.204
     - 1.919
     - 1.945
     - 3.028
     - 2.547
     - 2.384
   * - cascode_filter
     - 0.6 at most us
     - 0.5101
     - 0.3691
     - 0.3278
     - 0.3382
     - 0.4973
     - 0.388
     - 0.4408
   * - wake_excursion
     - 100 at most mV
     - 548.2
     - 509
     - 329.7
     - 478.2
     - 522.3
     - 343.6
     - 498.7
   * - wake_saturation
     - 0 at least mV
     - 43.59
     - 53.24
     - 35.61
     - 22.28
     - 59.01
     - 29.45
     - 50.95
   * - enable_excursion
     - 100 at most mV
     - 527.8
     - 446.6
     - 385.2
     - 502.1
     - 469.3
     - 420.4
     - 471.3
   * - enable_settling
     - 5 at most us
     - 3.053
     - 2.2
     - 2.115
     - 2.153
     - 3.023
     - 2.798
     - 2.377
   * - enable_short_high
     - 0.5 at most V
     - 0.00175
     - 0.001718
     - 0.002195
     - 0.001876
     - 0.001867
     - 0.001859
     - 0.001701
   * - idd_disabled
     - 1 at most uA
     - 0.002582
     - 0.004121
     - 0.002726
     - 0.002228
     - 0.005149
     - 0.002223
     - 0.003258
   * - idd_enabled
     - 1 at most (reported) mA
     - 0.8051
     - 0.8127
     - 0.8329
     - 0.8068
     - 0.827
     - 0.8108
     - 0.823
   * - powerup_common_mode
     - 20 at most mV
     - 0.077
     - 0.127
     - 7.718
     - 4.808
     - 2.353
     - 4.971
     - 1.392
   * - offset
     - reported mV, sigma of 10 samples
     - 3.202
     - 3.261
     - 3.272
     - 3.196
     - 3.289
     - 3.254
     - 3.224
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
