Design review
=============

The architecture was reviewed against the specification before any circuit was drawn,
and again after the first review's fixes, after the first cut was measured, and before
the hand-over was revised. Each finding is kept here with its failing case, its
severity, the fix or the reason there is none, and the testbench that covers it.
Figures quoted come from the schematic at tt unless a corner is named, in the run given
in the last column.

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
       ``wake_saturation``, which reads the tail, sinks and cascode-load sources but
       not the cascodes; these still leave saturation during the ota_on excursion (open
       item handover_revision).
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
     - None (not simulated). Stated in the datasheet, "Reliability".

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
     - rolda_ota and rolda_cmfb are drawn, and signoff/rolda.toml gives both their
       layout, so every row of the macro (thd with its mismatch run, noise, step, loop,
       wake, supply and the rest) runs with both cells extracted at every corner, to the
       same limits.
     - ``signoff run signoff/rolda.toml``, every row, extracted core.
   * - 4
     - The model-agreement row would pass a model whose THD is far too optimistic.
     - serious
     - ``thd_delta_db`` is the absolute difference between the model's THD and the
       transistors', so an optimistic model fails as a pessimistic one does. The model's
       nonlinearity comes from a dc sweep in the macro, never from the closed-loop THD.
     - ``tests/test_model.py`` (models 10 dB better and 10 dB worse), and the faults
       ``model_cubic_dropped`` and ``model_cubic_tripled``, caught by ``model_thd`` at
       every corner (7.2 to 8.7 and 6.6 to 7.7 dB in ``signoff run signoff/rolda.toml``).

Review of the first cut
-----------------------

The first cut was measured in its sign-off run, at the corner crossings and by second
methods for THD, settling, noise, loop gain and supply current, and a proposed change
to the wake hand-over (first-stage sources and the vcmfb line started at casc_on) was
reviewed with it. The proposal was dropped, and findings 10 to 15 became conditions
for a revised hand-over. The revision has not been reached: the attempts and what each
edge gave are in the design notes ("Wake and power-down hand-over"), and the first cut
stays in the product. The wake and enable testbenches print the excursion of each edge
(bias_on, casc_on, ota_on and, in the enable testbench, power-down), the least
saturation margin of the first-stage sources from t1 onwards and the range of every
internal node of the amplifier, at every corner, so each finding below has a figure of
its own.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - ss_cold, sources started while the cascode gates ramp: if the NMOS cascodes
       conduct first, 120 uA must leave vo1_rep, which the replica and the hold mirror
       supply only 45 uA of, and the shorted outputs rise at about 19 V/us.
     - blocker (proposal)
     - Proposal dropped. The sources still start at ota_on. Attempts 1, 2 and 5 of the
       design notes started them at casc_on with a 20 um hold, and the casc_on edge
       read 355 to 676 mV.
     - ``wake``: ``excursion_casc_on_mv`` and ``excursion_mv`` (row ``wake_excursion``,
       open).
   * - 11
     - The vcmfb line connected at a hand-over edge takes about 30 ns to charge from the
       10 uA diode, and the hold mirror on the same line stops meanwhile, moving the
       output common mode about 7.5 mV for each microampere it had drawn.
     - serious
     - Not fixed in the product, where vcmfb still connects at ota_on. Attempt 6 of the
       design notes connects it at bias_on, which removed the hold mirror's collapse at
       the later edge.
     - ``wake``: ``excursion_ota_on_mv`` (row ``wake_excursion``, open).
   * - 12
     - en low for 30 or 80 ns: o1 steps from about 1 V to vss while the drivers and
       loads are cut, so each output steps by 0.4 to 0.5 V through Cc.
     - serious
     - Not fixed in the product. Cutting the Miller capacitors at power-down with their
       inner plates held at ibias (attempts 1 and 5) brought the power-down edge to 10
       to 56 mV.
     - ``enable``: ``excursion_power_down_mv`` and ``excursion_2ns_mv``,
       ``excursion_30ns_mv``, ``excursion_80ns_mv`` (row ``enable_excursion``, open).
   * - 13
     - Proposal at ss_cold: first-stage sources started before the cascodes conduct
       face half their current, and the folding node and load sources sit near 0 V across
       them for about 0.3 us.
     - serious
     - The sources keep starting at ota_on into settled cascodes.
     - ``wake``: ``sat_margin_mv`` after ota_on (row ``wake_saturation``) and
       ``sat_margin_t1_mv`` from t1, reported; ``enable``: ``sat_margin_t1_mv``.
   * - 14
     - A 100 us supply ramp with en tied high: no falling en sets the off latch, so
       ota_on follows once the logic works near 1.6 V, and at ss_cold the outputs follow
       vdd up.
     - minor
     - A power-on detector (rolda_por, 17 to 63 nA) is designed but not yet placed,
       because its ok output rises twice on 1 and 10 us supply ramps (open item
       por_sequencer). The macro still ends at its operating point.
     - ``powerup``: ``cm_error_mv`` and ``ota_on_end`` (rows ``powerup_common_mode``
       and ``powerup_awake``) with en tied to a supply ramped over 10 us at every
       corner; ``por_block``: ``ok_rises_1us``, ``ok_rises_10us``, ``ok_rises_100us``.
   * - 15
     - ss_cold wake: the cascode-load sources fall to -0.8 V after casc_on, because the
       loads are off and the PMOS cascodes cut off, so the load device sees 3.8 V and
       the node must charge 3 V at ota_on.
     - serious
     - Not fixed in the product. With the gate lines live from bias_on (attempts 6 and
       7) lp and ln stay at the supply until the cascodes conduct.
     - ``wake`` and ``enable``: ``lp_min_v``, ``ln_min_v`` and the range of every other
       internal node.
   * - 16
     - An ASCII rawfile cut 7 bytes from its end loses the last value's exponent and
       was read without error, an order of magnitude off.
     - minor
     - The reader requires the newline of every value line, so a cut last line is a
       truncation.
     - ``tests/test_rawfile.py``, case ``truncated_last_value.raw``.
   * - 17
     - The disabled supply figure is mostly the simulator's shunt: 1.2 nA at tt with
       rshunt = 1e12 on about 300 nodes against 0.03 nA without it.
     - minor
     - The margin to the 1 uA limit is about 190 times either way. ``make leakage``
       runs the supply testbench in both views with and without rshunt. With the
       extracted core it reads 2.48 against 0.17 nA at tt and 5.15 against 2.64 nA at
       ff_hot, so rshunt carries most of the tt figure. An earlier form of the target
       gave a difference of only 3 pA, for a cause not found, and is replaced. The datasheet gives every figure once.
     - ``supply``: ``idd_off_ua`` (row ``idd_disabled``), and ``make leakage``.
   * - 18
     - The common-mode path through the gain network is positive feedback: a rise of
       the outputs raises the summing nodes, the single PMOS tail loses current, o1
       falls and the outputs rise further. The error amplifier's loop dominates it.
     - minor
     - None needed while the error amplifier dominates. The loop testbench reports the
       common-mode loop gain at 1 Hz, so a weakening shows.
     - ``loop``: ``lf_gain_cm_db`` (reported row ``cm_loop_gain_lf``) at every corner.

Checked and holding in the first cut: THD at tt is a property of the circuit (-108.5 dB
with backward Euler, trapezoidal and second-order gear integration at 5, 1 and 0.5 ns
steps, 11.5 dB higher at 200 kHz and 14 dB lower at half amplitude), settling (53.6 to
55.6 ns by every method), noise (48.5 uV, of which the gain network gives 25.1 uV),
both phase margins at a second break point, and the enabled current (0.817 mA).

Review of the hand-over revision and of the gain of -2
------------------------------------------------------

The wake and enable testbenches of the extracted core were rerun with the internal nodes
saved, and runs with ideal elements isolated each move of the outputs. The conditions
for the revised hand-over and the section on a gain of -2 were then reviewed against
the specification. Findings 24 and 25 belong to the gain of -2, and their figures come
from the whole sign-off run, at every corner, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - tt, wake at 0 V: o1 rises from vss to 0.67 V in about 100 ns at bias_on with the
       outputs undriven (+283 mV), en fall drops o1 0.9 V in 10 ns (-401 mV), and with
       ideal versions of the other fixes 320 mV remained at bias_on.
     - blocker
     - Not fixed in the product. Holding o1 at ibias in power-down, with the drivers
       switched at their sources, brought bias_on to 23 to 31 mV (design notes,
       attempts 6 and 7).
     - ``wake``: ``excursion_bias_on_mv``; ``enable``: ``excursion_power_down_mv``.
   * - 20
     - tt, enable at +1.5 V, en falls with the outputs at 0.65 and 2.15 V: the 500 Ohm
       short joins them in about 1.2 ns, which would need 1.3 mA a side through Cc.
     - serious
     - Not fixed in the product.
     - ``enable`` at +1.5 V: ``excursion_power_down_mv``.
   * - 21
     - tt, ota_on: a drain switch that held a vcmfb sink at zero drain voltage releases
       about 34 fC a side onto vcmfb, which jumps 0.14 V for about 7 ns.
     - serious
     - No series switch was placed on the sinks. Attempt 1 started the sources from
       casc_on with the gate lines biased, for 21 to 42 mV at ota_on.
     - ``wake``: ``excursion_ota_on_mv``.
   * - 22
     - ss_cold, en low for 2 ns: settling after the pulse is 3.15 us, and a power-down
       ramp sized at ff_hot would push it to 5.3 us.
     - serious
     - Power-down is still immediate, so the settling is that of a wake.
     - ``enable``: ``settle_2ns_us``, ``settle_30ns_us`` and ``settle_80ns_us`` at
       every corner (row ``enable_settling``).
   * - 23
     - ss_cold, vdd steady at 3.0 V: a detector set near 2.8 V at tt moves to about 3.5 V
       over the thresholds' spread, so the macro never wakes.
     - serious
     - rolda_por trips between 2.32 and 2.76 V rising on a 20 ms ramp at every corner
       and crossing, with about 0.1 V of hysteresis, above the 2.30 V (ss_cold) and
       1.95 V (ff_hot) at which a wake still completes. It is not yet in the macro
       (finding 14).
     - ``por_block``: ``headroom_v`` (row ``por_headroom``) and ``idd_full_ua`` (row
       ``por_current``) at every corner; ``powerup`` at ss_cold, 3.0 V, without the
       detector.
   * - 24
     - Gain of -2 at ff_hot: the OTA's flicker noise limits the dynamic range near
       83 dB, and larger vcmfb sinks would cut the common-mode margin to 51 degrees.
     - serious
     - The cascode loads are 126.88 um by 3 um (13 fingers) and the fixed sinks 36.5 um
       by 6 um (4 fingers), nine times their former gate area at the same overdrive;
       the vcmfb sinks are unchanged (design notes, "Dynamic range at gain -2").
     - ``noise`` (rows ``dynamic_range`` and ``dynamic_range_gain2``): 87.6, 88.6 and
       87.0 dB at gain -1, 84.6, 85.6 and 84.0 dB at gain -2 at tt, ss_cold and
       ff_hot; ``loop`` (rows ``pm_common_mode`` and ``pm_common_mode_gain2``): 69.6,
       74.2 and 64.0 degrees at gain -1, 69.8, 74.3 and 64.2 degrees at gain -2.
   * - 25
     - Gain of -2 at ff_hot: three transmission gates add 0.5 to 0.7 pF at each summing
       node and take the differential margin to about 59 degrees with Cf at 0.25 pF.
     - minor
     - Cf is 0.45 pF, sized for the switches' capacitance at the summing node and
       held at about three quarters of the full cancellation for settling; each switch
       unit is 15 um NMOS and 30 um PMOS (design notes, "Differential margin lost to
       the gain switches" and "Settling at gain -2 set by Rf Cf").
     - ``loop`` (rows ``pm_differential`` and ``pm_differential_gain2``): 74.5, 79.3
       and 70.2 degrees at gain -1, 85.2, 89.7 and 81.2 degrees at gain -2 at tt,
       ss_cold and ff_hot; ``step`` (row ``settling_gain2``): 95.9, 106.7 and 84.1 ns.
