Corner crossings
================

This file is written by ``make crossings`` (crossings/table.py), which runs the
testbenches below once at each crossing of the supply, temperature and passive
ranges, outside CI, and judges each figure against the bound of the row of the
same name in the sign-off configuration. The run labels its figures schematic,
because the other blocks are simulated from their schematics, while rolda_ota and rolda_cmfb
are simulated from their extracted layouts (wiring capacitance only).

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
   * - settling
     - 250 at most ns
     - 73.9
     - 49.2
     - 47.51
     - 49.29
     - 71.51
     - 57.96
     - 62.16
   * - pm_differential
     - 55 at least deg
     - 77.59
     - 73.3
     - 76.86
     - 76.35
     - 78.24
     - 78.98
     - 76.08
   * - pm_common_mode
     - 55 at least deg
     - 71.62
     - 64.98
     - 69.01
     - 68.83
     - 71.76
     - 72.06
     - 68.97
   * - cm_loop_gain_lf
     - reported dB
     - 75.31
     - 74.79
     - 76.86
     - 75.64
     - 74.87
     - 75.93
     - 75.14
   * - wake
     - 5 at most us
     - 3.062
     - 2.206
     - 1.921
     - 1.947
     - 3.03
     - 2.548
     - 2.385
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
     - 547.9 (missed)
     - 506.2 (missed)
     - 320.9 (missed)
     - 479.6 (missed)
     - 518.6 (missed)
     - 344 (missed)
     - 495.3 (missed)
   * - wake_saturation
     - 0 at least mV
     - 44.02
     - 54.05
     - 36.73
     - 22.86
     - 59.58
     - 29.81
     - 51.99
   * - enable_excursion
     - 100 at most mV
     - 525.8 (missed)
     - 441.2 (missed)
     - 385 (missed)
     - 503.8 (missed)
     - 462.9 (missed)
     - 420 (missed)
     - 465.5 (missed)
   * - enable_settling
     - 5 at most us
     - 3.054
     - 2.201
     - 2.116
     - 2.157
     - 3.024
     - 2.802
     - 2.378
   * - enable_short_high
     - 0.5 at most V
     - 0.001749
     - 0.001719
     - 0.002193
     - 0.001877
     - 0.001868
     - 0.00186
     - 0.001701
   * - idd_disabled
     - 1 at most uA
     - 0.002595
     - 0.004132
     - 0.002739
     - 0.002242
     - 0.005162
     - 0.002236
     - 0.00327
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
     - 0.075
     - 0.127
     - 7.869
     - 4.901
     - 2.392
     - 5.064
     - 1.417

Misses
------

- wake_excursion at ss_3v0_hot: 547.9 mV, limit 100 at most
- wake_excursion at ff_3v0_hot: 506.2 mV, limit 100 at most
- wake_excursion at ff_3v6_cold: 320.9 mV, limit 100 at most
- wake_excursion at ss_3v0_cold_bcs: 479.6 mV, limit 100 at most
- wake_excursion at ff_3v6_hot_wcs: 518.6 mV, limit 100 at most
- wake_excursion at sf_3v0_cold: 344 mV, limit 100 at most
- wake_excursion at fs_3v6_hot: 495.3 mV, limit 100 at most
- enable_excursion at ss_3v0_hot: 525.8 mV, limit 100 at most
- enable_excursion at ff_3v0_hot: 441.2 mV, limit 100 at most
- enable_excursion at ff_3v6_cold: 385 mV, limit 100 at most
- enable_excursion at ss_3v0_cold_bcs: 503.8 mV, limit 100 at most
- enable_excursion at ff_3v6_hot_wcs: 462.9 mV, limit 100 at most
- enable_excursion at sf_3v0_cold: 420 mV, limit 100 at most
- enable_excursion at fs_3v6_hot: 465.5 mV, limit 100 at most
