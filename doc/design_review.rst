Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a
second review of the plan followed. Each finding is kept here with its failing case,
its severity, the fix or the reason there is none, and the testbench that covers it.
Figures quoted come from the schematic at tt unless a corner is named, in the run
given in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, wake with +1.5 V held: the drivers start off while their loads start,
       so both outputs jump toward vdd and the cascodes and sinks start in triode.
     - blocker
     - o1p and o1n are held at vo1_rep, a diode-connected copy of five driver units, from
       bias_on until ota_on. The error amplifier runs from bias_on with vcmfb held at vss.
     - ``wake`` at 0, +1.5 and -1.5 V, every corner: ``wake.excursion_mv`` against the
       project row ``wake_excursion`` and ``wake.sat_margin_mv`` against
       ``wake_saturation``.
   * - 2
     - The summing-node pole (input pair behind 5 kOhm) was left out of the
       differential phase margin.
     - blocker
     - cap_cmim Cf of 0.25 pF across each Rf, so Rf Cf = (Rin + 1 kOhm) Cin.
     - ``loop``: ``pm_dm_deg`` and ``fc_dm_mhz`` at every corner.
   * - 3
     - Common-mode crossover as high as the differential one, and a sense divider that
       was not flat.
     - serious
     - Common-mode crossover near 5 MHz, set by a degenerated split-tail error pair and
       an 8:1 vcmfb mirror. Sense resistors at w = 0.5 um with 0.3 pF across each.
     - ``loop``: ``pm_cm_deg`` and ``fc_cm_mhz`` at every corner.
   * - 4
     - A fully steered pair pushed 100 uA into a 90 uA sink and cut a cascode off.
     - serious
     - Cascode loads of 60 uA and sinks of 112.5 uA.
     - ``step`` (``settle_ns``) at every corner, and ``wake.sat_margin_mv``.
   * - 5
     - A 40 ns low pulse on en re-enabled the amplifier with its cascode gates at the
       rails.
     - serious
     - Off is latched in rolda_seq and clears only when both delay capacitors read reset.
     - ``enable`` with 2, 30 and 80 ns low pulses and a 0.2 us high pulse: project rows
       ``enable_excursion``, ``enable_settling`` and ``enable_short_high``.
   * - 6
     - The THD budget used the loop gain at the fundamental rather than at 3f.
     - serious
     - Second stage at 250 uA a side.
     - ``thd`` at every corner and over 10 mismatch samples, with ``hd2_db`` and
       ``hd3_db``.
   * - 7
     - The slew budget used the tail current.
     - minor
     - Budget restated at 50 uA into Cc.
     - ``step``: ``settle_ns``.
   * - 8
     - Outputs leave the short about 20 mV apart with the first stage overdriven.
     - minor
     - None needed. The first stage slews for a few tens of ns after ota_on.
     - ``wake``: ``settle_us`` at +1.5 and -1.5 V.
   * - 9
     - Switch gates see 3.6 V at the top of the supply range against the 3.3 V rating of
       the hv devices.
     - minor
     - None within the specified supply range. The datasheet states it as a reliability
       condition.
     - None (not simulated).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Common-mode latch: with en tied to a rising supply and the inputs high, a fixed
       sink part larger than the 60 uA load keeps o1 low and both outputs at vdd.
     - blocker
     - The fixed sink part is 32.5 uA, below the 60 uA load at every corner, and the
       vcmfb part is 80 uA. The error pair is degenerated (split tail, 30 kOhm a side),
       which holds the common-mode crossover near 5 MHz with the larger mirror ratio.
     - ``powerup`` (en tied to vdd rising over 10 us): project row
       ``powerup_common_mode``.
   * - 2
     - During bias_on and casc_on the drivers, held at vo1_rep, conduct with their loads
       off and pull both outputs to vss.
     - blocker
     - The second-stage loads run from vbp2, live from bias_on, and the vo1_rep replica
       runs at 50 uA while it holds o1, so o1 and its Miller capacitors follow vbp2. The
       excursion is taken from the enable edge.
     - ``wake``: ``excursion_mv`` and ``settle_us`` from the enable edge. The outputs no
       longer go to vss, but the excursion (299 mV at tt) still misses the project's
       100 mV bound, from the hand-over at ota_on; the row is open in signoff/pending.
   * - 3
     - Most rows are never run with the extracted core.
     - serious
     - Not built yet: the core is not drawn. The rolda_ota configuration is to carry
       project rows running thd, noise, step, wake and supply on the whole macro with both
       drawn cells extracted, at every corner and to the same limits.
     - Listed in signoff/pending.
   * - 4
     - The model-agreement row would pass a model whose THD is far too optimistic.
     - serious
     - Not built yet. ``thd_delta_db`` is to be the absolute difference between the
       model's THD and the transistors', with tests of a model 10 dB better and 10 dB
       worse.
     - Listed in signoff/pending.
