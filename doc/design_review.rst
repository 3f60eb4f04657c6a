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
reviewed with it. The proposal was dropped. Findings 10 to 15 are conditions of the
planned revision of the hand-over in the architecture ("Hand-over, planned revision"),
which waits for the drawn core and the model, so the wake and enable excursions stay
open until then.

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
     - Proposal dropped. The revision needs an o1 hold that sources and sinks 150 uA
       with under 20 mV of error.
     - ``wake``: ``excursion_mv`` from the enable edge (row ``wake_excursion``, open).
   * - 11
     - The vcmfb line connected at a hand-over edge takes about 30 ns to charge from the
       10 uA diode, and the hold mirror on the same line stops meanwhile, moving the
       output common mode about 7.5 mV for each microampere it had drawn.
     - serious
     - In the revision no gate line charges at a hand-over edge.
     - ``wake`` (row ``wake_excursion``, open).
   * - 12
     - en low for 30 or 80 ns: o1 steps from about 1 V to vss while the drivers and
       loads are cut, so each output steps by 0.4 to 0.5 V through Cc.
     - serious
     - In the revision power-down runs in the reverse order of wake.
     - ``enable``: ``excursion_mv`` after each low pulse (row ``enable_excursion``,
       open).
   * - 13
     - Proposal at ss_cold: first-stage sources started before the cascodes conduct
       face half their current, and the folding node and load sources sit near 0 V across
       them for about 0.3 us.
     - serious
     - The sources keep starting at ota_on into settled cascodes. The revision holds the
       internal nodes near their operating voltages.
     - ``wake``: ``sat_margin_mv`` (row ``wake_saturation``).
   * - 14
     - A 100 us supply ramp with en tied high: no falling en sets the off latch, so
       ota_on follows once the logic works near 1.6 V, and at ss_cold the outputs follow
       vdd up.
     - minor
     - The revision adds a power-on detector under 0.2 uA that holds the off latch. Today
       the macro still ends at its operating point.
     - ``powerup``: ``cm_error_mv`` (row ``powerup_common_mode``). The sequence order
       during the ramp has no row yet (design notes, "Sequence order during a supply
       ramp").
   * - 15
     - ss_cold wake: the cascode-load sources fall to -0.8 V after casc_on, because the
       loads are off and the PMOS cascodes cut off, so the load device sees 3.8 V and
       the node must charge 3 V at ota_on.
     - serious
     - The revision holds the internal nodes near their operating voltages.
     - ``wake``, with the range of every internal node of the amplifier, in the revision.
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
     - The margin to the 1 uA limit is over 200 times either way. With the extracted
       core, ``make leakage`` reruns the supply testbench without rshunt, and rshunt
       carries only about 3 pA (2.492 against 2.489 nA at tt, 5.164 against 5.161 nA at
       ff_hot), so the figure is now the macro's own leakage. The README and datasheet
       give that share.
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
