Design notes
============

Every failure met while the macro was designed is a row below, with its symptom, its
cause, the fix and the run that gave the figures. A run named ``signoff sim BENCH`` is
``signoff sim signoff/rolda.toml BENCH --corner CORNER --samples 0`` at the corner
given, and ``signoff run`` is the whole run of ``signoff/rolda.toml``. "Schematic"
means every block from its schematic, "extracted" means rolda_ota and rolda_cmfb
extracted by Magic.

The hand-over runs of the last table used a reduced wake testbench, which is the wake
testbench with only the 0 V and +1.5 V input cases, en rising at 1 us and falling at
6 us, run on the schematic with the change of each row. Neither that testbench nor the
changed circuits are kept in the project. The excursion of an edge is the largest move of either
output beyond its start, its final value and vocm, from that edge until the next one.

Bias and operating point
------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 24 14

   * - Failure
     - Symptom
     - Cause
     - Fix
     - Run
   * - Output common mode off vocm
     - 1.28 V at tt, 80 to 145 mV off vocm.
     - The degenerated error pair gives only about 90 uS into the folding node, so each
       microampere of first-stage imbalance moves the output common mode about 11 mV.
       The vcmfb sinks sat at 0.55 V against 0.94 V at their reference diode.
     - The error amplifier's diodes were cascoded from vbnc_raw so their drains sit at
       the folding-node voltage, and the sinks were split 3.25 units fixed and 8 units
       from vcmfb. The output common mode is 2.5, 5.7 and 2.1 mV from vocm at tt,
       ss_cold and ff_hot.
     - ``signoff run``, powerup, extracted.
   * - Folding node too high
     - 0.43 V (ss_cold) to 0.64 V (ff_hot), 0.22 V left across the NMOS cascode at
       ff_hot.
     - The vbnc_raw diode (w = 0.5 um, l = 2 um) was too weak.
     - The diode was widened to 0.8 um, for 0.35, 0.42 and 0.48 V at ss_cold, tt and
       ff_hot.
     - Operating point of the loop testbench, schematic.
   * - Flicker noise of the folding sinks
     - 63 uV rms and 84.5 dB of dynamic range at tt, 46 uV of it flicker from the sinks.
     - Sink units of w = 2 um, l = 1 um.
     - Units of w = 4 um, l = 2 um, four times the gate area at the same gm/Id, for
       48.5 uV and 86.8 dB. The vcmfb mirror pole stays above five times the
       common-mode crossover.
     - ``signoff run``, noise at tt.
   * - Cascode filter slower than planned
     - A 0.48 us time constant at tt with 200 kOhm and 1.5 pF.
     - The weak diodes that make vbnc_raw and vbpc_raw add tens of kOhm of source
       impedance.
     - 160 kOhm, for 0.42 us at tt.
     - ``signoff run``, wake.
   * - Model output stage limited with a tanh
     - The model's third harmonic far above the transistors'.
     - u_max tanh(u / u_max) at 0.3 V adds a cubic term of about 1.2 % of u at full
       scale, more than the stage's own curvature (1.9 %).
     - The limit was removed, and the fifth-order curve is used over the swing of the
       dc sweep (about +-0.8 V a side).
     - ``signoff sim model``, tt.
   * - Second-stage fit with one load
     - On the test circuit of tests/test_model.py the fit matched to 1e-16 with go2 5 %
       high and co three times too large.
     - u and vo are tied by one load, so the output node's parameters trade against
       each other. On the extracted amplifier the common-mode half does not fit the same
       output node (7.7 % rms error against 1.4e-5 for the differential half at tt).
     - The differential half alone is fitted. gm2 agrees with the dc sweep's slope to
       0.1 %. The common-mode loop is fitted above 100 kHz only.
     - ``signoff sim model``, tt.
   * - Dc sweep too slow
     - Over ten minutes for the first point at tt with reltol = 1e-7.
     - The first point is taken through the powering-up transient.
     - The sweep runs at the configuration's reltol of 1e-4, and the model's THD agrees
       with the transistors' to within 1 dB at every corner.
     - ``signoff sim model`` at every corner.
   * - THD record floor
     - About -125 dB at 50 kHz whatever the amplitude, rising 6 dB an octave.
     - Backward Euler (the configuration's gear with maxord=1) leaves a truncation error
       at the variable time step.
     - The record's model decks run maxord=2 at reltol 1e-6, for -152.5 dB at 0.3 Vpp.
       At 3.0 Vpp and 50 kHz the record gives -109.3 dB, the model testbench's figure.
     - ``make thd-record``.

Numerics and testbenches
------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 24 14

   * - Failure
     - Symptom
     - Cause
     - Fix
     - Run
   * - Timestep too small at the switching edges
     - ngspice stopped at casc_on and ota_on in several testbenches and mismatch
       samples, naming the quiet node ibias.
     - The sequencer's regenerative edges together with the analog load. Second-order
       gear and trapezoidal integration each failed in about one run of five.
     - First-order gear (maxord=1) with rshunt = 1e12, a 100 MOhm output resistance on
       the bench current source and a 2 pF cap_cmim on the ibias reference. Every
       testbench and sample completes. The THD at tt reads -108.5 dB with either order.
     - ``signoff run``, thd at tt.
   * - Restart after a 2 ns en pulse began from a residual charge
     - t1 after the pulse 2 % (tt) to 4 % (ss_cold) short.
     - The 2 um clamps had not finished discharging the delay capacitors when the off
       latch cleared.
     - Clamps of 4 um, which leave under 9 mV and a restart within 0.1 % of a clean
       wake.
     - ``signoff sim seq_block``.
   * - No operating point for the loop testbench at ff_hot
     - The dc iteration, gmin and source stepping failed, and a transient fallback found
       a state with the bias line at 0.47 V and a loop gain of 1e-9.
     - With en high at dc the off latch is bistable.
     - The loop and noise testbenches take their operating point as the macro powers up
       (optran, supplies ramped over 10 us, 10 ns steps). Steps of 2 ns gave the same
       margins to 0.001 degree. The margins read 72.2 and 66.2 degrees at ff_hot.
     - ``signoff sim loop``, ff_hot, schematic.
   * - Powerup testbench stopped with the cells extracted
     - Timestep too small at 5.7 us at tt, and at 3.0 us at the crossing of ff, 3.6 V,
       -40 C.
     - The supply ramp crossing the sequencer's thresholds.
     - Steps of 1 ns at most. All three corners complete (2.5, 5.7 and 2.1 mV), and
       7.9 mV at the crossing.
     - ``signoff run``, powerup, extracted, and ``make crossings``.
   * - Loop testbench stopped at the crossing of ff, 3.6 V, -40 C
     - Timestep too small in the optran operating point.
     - 10 ns steps too long there.
     - 5 ns steps, for 76.9 and 68.8 degrees.
     - ``make crossings``.
   * - rshunt's share of the disabled current misread
     - ``make leakage`` gave 2.489 nA without rshunt against 2.492 nA with it at tt,
       while a count of the nodes held at vdd gave about 1 nA through rshunt.
     - Not found. The present target, on the netlists of this release, reads 0.17 nA
       without rshunt at tt with a plain operating point and with one taken as the
       supplies ramp up alike.
     - The target was rewritten to run both views itself and to take the operating
       point as the supplies ramp up, which converged where a plain one failed on a
       netlist with more nA nodes: 0.17 nA without rshunt against 2.48 nA with it at tt
       (extracted core).
     - ``make leakage``.
   * - Saturation margin needs named devices
     - No value for wake, cascode_filter and wake_saturation with the core extracted.
     - The extracted netlist has one device a finger with names of Magic's choosing.
     - The wake and enable testbenches drive copies of the first-stage sources from the
       amplifier's own nodes and read vdss there. On the schematic the copies give
       61.0 mV against 61 mV from the devices at tt.
     - ``signoff sim wake``, tt.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 24 14

   * - Failure
     - Symptom
     - Cause
     - Fix
     - Run
   * - Miller capacitor larger than one cap_cmim
     - The kit's generator draws at most 30 um a side, against 36.5 um.
     - Size of the schematic's capacitor.
     - Four units of 17.2 um by 19.36 um a side, listed one by one in the schematic.
     - ``signoff run signoff/rolda_ota.toml``, lvs.
   * - Output common mode lost to the sink and diode geometry
     - 62.8 to 86.3 mV from vocm with both cells extracted, 79.7 mV at tt on the
       schematic.
     - The fixed sink part was drawn as 4 whole units and the diode loads as 2 um
       stacks. A 2 um finger does not mirror into the 4 um sink fingers in the same
       ratio at every corner (10.4 mV at tt and 33.5 mV at ss_cold with the fixed part
       restored).
     - The fixed part has 3.25 um fingers in the common-centroid row, and each diode
       load is one sink unit between dummies, mirrored about the centre but not in
       common centroid (open item cmfb_diode_centroid). 2.5, 5.7 and 2.1 mV.
     - ``signoff run``, powerup, extracted.
   * - Magic never finished extracting rolda_cmfb
     - Time-out of ``signoff extract`` after three minutes, with two coupling
       capacitances of value inf in the .ext file.
     - A metal2 stub ended 30 nm short of each reference-side diode's gate bar, leaving
       the gates on a net of their own.
     - The stubs were extended. The cell extracts in about a second.
     - ``signoff run signoff/rolda_cmfb.toml``.
   * - Rule errors in the first rolda_cmfb
     - Gat.b, NW.e1, EXTB.b, M2.d and V2.c1 from the kit's deck.
     - Gate ends 0.1 um apart, a well tie 0.3 um inside the NWell, 0.14 um gaps between
       EXTBlock shapes, metal2 squares under the minimum area.
     - Rows moved, ties shortened, layout/extblock.py fills EXTBlock gaps under 0.31 um,
       pads grown away from their devices.
     - ``signoff run signoff/rolda_cmfb.toml``, drc.
   * - Common-mode margin lost to the vcmfb wiring
     - 64.8 degrees at ff_hot extracted against 66.2 on the schematic.
     - 45.7 fF on vcmfb, 11.5 fF of it to the ngate line 0.3 um away along the sink row.
     - Both lines cut to the length of their taps and set 0.8 um apart, for 37.1 fF and
       65.0 degrees (64.98 at ff, 3.0 V, 85 C).
     - ``signoff run``, loop, extracted, and ``make crossings``.
   * - Cascode well tie left unwired
     - The N+ tie of the PMOS cascode wells in rolda_ota had no via to any metal, so the
       well reached vdd only through about 13 um of NWell, and the cascode P+ lay
       20.1 um from a wired tie.
     - The tie was drawn for LU.a and never strapped. Neither the kit's deck nor the
       project's rule script checked that a tie reaches its supply.
     - The tie is strapped to vdd through metal1, via1 and metal2. layout/rules.py now
       traces every well and substrate tie through contacts, vias and metal to the vdd
       or vss label, and fails an unwired one (test cases in tests/test_rules.py).
     - ``make rules``.
   * - Wide-line run measured piece by piece
     - A Metal2 neighbour 0.22 um from a wide line over 5 um passed when its edge stepped
       10 nm every 0.9 um.
     - layout/rules.py measured the run of each edge piece alone, and no piece reached
       1 um.
     - The run is the projected length of the merged facing edges.
     - ``python3 -m pytest tests/test_rules.py`` (cases m2e_jog and m2e_wide_jog).
   * - Input routing not symmetric
     - The vbpc line coupled 2.51 fF to inp and 0.41 fF to inn, the fold buses gave
       foldp 2.97 fF to ngate against 1.45 fF for foldn, and the ota_onb riser coupled
       only to outn.
     - Tracks of one net ran beside one side of a pair for their whole length.
     - inp and inn, and the two fold buses, swap tracks at the centre, a vss metal3
       shield runs between the fold buses and the gate lines, and the ota_onb riser is
       mirrored beside outp. The pairs now read 1.46 and 1.43 fF, 1.66 and 1.67 fF, and
       1.00 and 1.02 fF.
     - ``signoff extract`` on rolda_ota, coupling capacitances summed per pair.
   * - Degeneration resistor 2 % high
     - The ten drawn segments of rolda_cmfb's degeneration resistor read 59.80 kOhm at
       tt against 58.54 kOhm for the schematic's single resistor.
     - Each segment adds its contact ends. Shorter segments of the same total would
       match the value, but lvs holds the summed length to 1 % of the schematic's.
     - Four segments of 28.54 um, 58.53 kOhm at tt (63.75 and 53.29 kOhm at the wcs and
       bcs corners against 63.77 and 53.28 kOhm). rolda_cmfb shrinks to 864 um2.
     - The extracted segments and the schematic resistor simulated side by side at the
       three corners.
   * - Settling moved by the extraction
     - 55.6 to 60.3 ns at tt and 55.4 to 48.5 ns at ff_hot.
     - The last ripple of the tail crosses the 0.5 mV band, so the time moves both ways.
       The fold and tail nets account for 3 ns at ff_hot.
     - None needed against the 250 ns limit.
     - ``signoff run``, step, extracted, with chosen nets' wiring removed.
   * - Saturation margin after ota_on lower extracted
     - 25 mV at ss_cold against 39 mV on the schematic.
     - Read during the hand-over at ota_on, whose excursion also grew.
     - Not traced further, still above the 0 mV bound.
     - ``signoff run``, wake, extracted.
   * - Via rules at the longer loads' gate bar
     - DRC errors V1.a and V1.b at the upper load row of rolda_ota.
     - The 3 um transistor's gate pads already carry via1 and Metal2 from the kit's
       generator, and pgate landed another via1 on them.
     - pgate lands with via2 on the pad's Metal2.
     - ``signoff run signoff/rolda_ota.toml``, drc.
   * - vcmfb stub against the cascode's Metal2
     - DRC error M2.b beside the NMOS cascodes after the fixed sinks moved to a row of
       their own.
     - A vcmfb gate stub came within the Metal2 spacing of the cascode's source strap.
     - The vcmfb line moved to 10.9 um and cut to the length of its taps.
     - ``signoff run signoff/rolda_ota.toml``, drc.
   * - Layout fault patch stale after the capacitors moved
     - miller_via_missing no longer applied once the Miller capacitors were raised to
       make room for the upper load row.
     - The patch removes the top-plate via stack at its old coordinates.
     - The via stack stays at its old coordinates, with a TopMetal1 strip up to the
       raised capacitors, so the patch applies and LVS still fails with it.
     - ``signoff run signoff/rolda_ota.toml``, faults.

Wake and power-down hand-over
-----------------------------

The first cut holds o1p and o1n at vo1_rep from bias_on, starts the first-stage sources
at ota_on and cuts everything at once when en falls. The rows below are the attempts at
a glitch-free hand-over. The excursion of each edge is given as bias_on, casc_on,
ota_on and power-down, in mV, the worst of both input cases.

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 24 14

   * - Failure
     - Symptom
     - Cause
     - Fix
     - Run
   * - Outputs toward vdd at bias_on
     - Both outputs at 2.25 V at bias_on, back over 1 us (tt).
     - The loads on vbp2 turned on within 0.1 us, while the 10 uA replica needed 0.4 us
       to charge o1 and its Miller capacitor.
     - Replica of five driver units (50 uA), off at ota_on, switched at its drain, and
       5 % wider for the driver's higher drain voltage. The held outputs sit at 1.39 to
       1.43 V.
     - ``signoff sim wake``, schematic.
   * - Output common mode lost during the hold
     - 20 mV for each microampere of driver-load mismatch.
     - No open-loop replica holds the currents to 1 % while vbp2 ramps.
     - The error amplifier closes a hold loop through a short-channel mirror of its
       sense-side diode on vo1_rep, and the loads come through a 0.1 us low-pass (vbpo),
       tied to vdd at once when bias_on falls. The held common mode is within about
       50 mV of vocm.
     - Operating point in the hold state, schematic.
   * - First-stage gate lines charge at ota_on
     - Tail and loads about 40 ns late, both outputs 0.55 V up (tt).
     - The pgate line shares its charge with vbp1.
     - 4 pF cap_cmim on vbp1.
     - ``signoff sim wake``, schematic.
   * - Excursion at every edge of the first cut
     - 284, 69, 298, 400 (tt), 315, 130, 253, 429 (ss_cold), 272, 37, 451, 378
       (ff_hot).
     - bias_on: o1 rises from vss to 0.91 V in about 100 ns with the outputs undriven,
       and the charge goes through the Miller capacitors. ota_on: the vcmfb line charges
       from the 10 uA diode while the tail and loads are already on. Power-down: o1
       falls 0.9 V in 10 ns through the Miller capacitors.
     - Attempts below. The rows wake_excursion and enable_excursion stay open.
     - Reduced wake testbench, schematic.
   * - Earlier attempts at ota_on
     - 315 mV with vcmfb precharged and its sinks switched at their sources, 369 mV with
       the holds released 70 ns after ota_on, 486 to 507 mV with the gate lines ramped.
     - The sinks started before the tail, the 4 um hold switches did not hold o1, o1
       floated while the sources were weak.
     - None kept.
     - ``signoff sim wake``, tt, schematic.
   * - Attempt 1: Miller capacitors cut until casc_on
     - 1205, 472, 22, 27 (tt), 848, 587, 42, 32 (ss_cold), 1538, 980, 25, 29 (ff_hot).
     - A switch between each o1 and its nulling resistor, with the capacitor's inner
       plate held at ibias, which sits within 7 to 25 mV of o1's operating voltage at
       every corner, first-stage gate lines and vcmfb live from casc_on, 20 um hold
       switches. ota_on and power-down are clean, but without the Miller capacitors the
       hold loop through the error amplifier oscillates near 25 MHz.
     - Not kept.
     - Reduced wake testbench, schematic.
   * - Attempt 2: Miller capacitors back 0.1 us after bias_on
     - 799, 626, 21, 178 (tt), 877, 676, 42, 211 (ss_cold), 702, 544, 25, 158 (ff_hot).
     - A third sequencer delay reconnected the capacitors, with the replica on vbpo so
       that it tracks the loads. o1 then reached its hold only 0.2 to 0.5 us after
       bias_on, with the capacitors already back, and the first stage starting at
       casc_on pushed its imbalance into vo1_rep.
     - Not kept.
     - Reduced wake testbench, schematic.
   * - Attempt 3: a slow hold loop without the Miller capacitors
     - 1219, 1307, 30, 25 (tt), and 1234, 1231, 238, 18 with the first stage on a
       clamp of its own.
     - An 800 kHz low-pass at the hold mirror's gate keeps the hold loop stable, but the
       loop is too slow for the load ramp, and the outputs fall to 0.2 V during the hold.
     - Not kept.
     - Reduced wake testbench, tt, schematic.
   * - Attempt 4: o1 kept at its operating voltage, drivers started at their sources
     - 358, 228, 118, 200 (tt), 401, 163, 109, 303 (ss_cold), 274, 275, 143, 218
       (ff_hot).
     - Switches in the drivers' sources, ramped 0.1 us from bias_on, o1 held at ibias
       in power-down, the first stage on a driver-copy clamp until ota_on. The drivers
       start about 100 ns before the loads on vbpo, and the hold loop pulls o1 down to
       0.08 V and back through the Miller capacitors. The replica diode also loads the
       ibias node in power-down (o1 at 0.71 V instead of 0.92 V).
     - Not kept.
     - Reduced wake testbench, schematic.
   * - Attempt 5: drivers and loads started together at casc_on
     - 81, 355, 121, 30 (tt), 74, 377, 85, 28 (ss_cold), 87, 342, 144, 56 (ff_hot),
       the lowest largest excursion of all attempts.
     - o1 at ibias until casc_on and at the replica after it, the replica diode cut in
       power-down, the drivers' source switches closed and the loads released at casc_on,
       the first stage on its clamp. The switches start the drivers within a few ns while
       the loads follow vbpo's 0.1 us low-pass, and the hold mirror, switched in at the
       same edge, pulls o1 to 0.09 V. Releasing vbpo also drew current out of vbp2, which
       feeds the replica and the error amplifier. Earlier forms with load switches in the
       sources kicked vbpo by 0.13 V through the loads' gate capacitance (490 to 546 mV
       at casc_on).
     - Not kept.
     - Reduced wake testbench, schematic.
   * - Attempt 6: the second stage ramped, loads from a driver copy
     - 23, 414, 152, 1071 (tt), 31, 313, 105, 1257 (ss_cold), 25, 474, 174, 992
       (ff_hot).
     - As attempt 5 with the first-stage gate lines and vcmfb live from bias_on, a
       separate diode for vbpo, and the drivers' source switches ramped over 0.25 us. The
       loads take vbpo from one driver unit at ibias behind a copy of the source switch,
       so they ramp with the drivers by construction. bias_on is clean at every corner,
       but at small currents the copy's diode cannot move the 1 pF load gate line, so the
       drivers lead at casc_on, and when the ramp runs down at power-down the open-loop
       mismatch of drivers and loads drives both outputs toward vdd. A ramp matched by
       two time constants instead (0.7 us for the switches, 0.1 us for vbpo) gave 247 to
       990 mV at casc_on, because NMOS and PMOS thresholds move apart over the corners.
     - Not kept.
     - Reduced wake testbench, schematic.
   * - Attempt 7: the common-mode loop in place of the hold loop
     - 23, 3, 580, 168 (tt), 31, 2, 683, 167 (ss_cold), 26, 6, 527, 179 (ff_hot).
     - Summing nodes and outputs shorted until 0.3 us after ota_on, so the first stage
       runs balanced and the amplifier's own common-mode loop starts the second stage at
       ota_on, with no replica or hold mirror. The first stage's residual common-mode
       current (about 18 uA a side at the error amplifier's balanced current) charges o1
       while the drivers are still off, and the loop can act only once they conduct.
     - Not kept.
     - Reduced wake testbench, schematic.
   * - Attempt 8: power-down ramped in the schematic blocks alone
     - 272, 67, 298, 528 (tt), 301, 129, 253, 510 (ss_cold), 260, 35, 451, 501
       (ff_hot).
     - The bias kept for 1 us after en falls and the loads ramped down through vbpo,
       with o1 on the hold. The replica restarts from 0.31 V when ota_on falls, and o1
       follows it down at once through the Miller capacitors.
     - Not kept.
     - Reduced wake testbench, schematic.
   * - Where the hand-over stands
     - Each edge has been brought under 100 mV in some attempt (bias_on 23 to 31 mV in
       attempts 6 and 7, casc_on under 10 mV in attempt 7, ota_on 21 to 42 mV in
       attempt 1, power-down 10 to 56 mV in attempts 1 and 5), but never all four
       together.
     - o1 must not move with the Miller capacitors in place unless the second stage
       holds the output, and the hold loop needs those capacitors to be stable. Starting
       a class-A stage of 250 uA needs its driver and load currents matched to about 1 %
       while they ramp, which neither two time constants nor a copy of the driver
       achieve.
     - The next revision keeps o1 at ibias in power-down (attempt 6), starts the second
       stage with its load current mirrored from the driver's through a copy whose gate
       line is driven hard at small currents, and cuts the Miller capacitors at
       power-down (attempt 1). The first cut stays in the product until then, and the
       rows wake_excursion and enable_excursion stay open.
     - Reduced wake testbench, schematic.
   * - Sequence order during a supply ramp
     - With en tied to a supply rising over 10 us, casc_on rose with bias_on and the
       cascode gates were not released after the mirrors.
     - No falling en sets the off latch, and the delays are short against the ramp.
     - A power-on detector (rolda_por) is to hold the off latch set until the supply
       passes its rising trip. A plain stack of three thresholds spread by about 0.9 V between
       ss_cold and ff_hot, wider than the window between the lowest supply at which a
       wake completes (2.30 V at ss_cold, 1.95 V at ff_hot, output common mode within
       20 mV) and 3.0 V. The detector takes two PMOS and one NMOS threshold at currents
       from a MOS-only reference of a few nA, whose overdrives rise with temperature
       against the thresholds' fall, for a rising trip of 2.32 to 2.76 V over the
       corners and crossings. Placed in the sequencer, it failed on the testbenches'
       10 us supply ramp (next row), so the macro is still without it.
     - ``signoff sim por_block`` at the corners and crossings; the lowest wake supply
       from the supply testbench with the supply and vocm lowered (vocm at 1.4 V times
       vdd over 3.0 V), run outside the project.
   * - Power-on detector rises twice on a fast ramp
     - On supply ramps of 1 and 10 us ok rises, falls back and rises again, last at
       16.6 us (tt) and 24.4 us (ss_cold) on the 10 us ramp. In the macro the powerup
       testbench then measured a macro still off at 20 us at ss_cold, and at ff_hot the
       sequencer woke, shut down and woke again during the ramp.
     - The nA reference is still off near the end of a fast ramp. The start-up kicks it
       to about ten times its settled current, and the level-shift diodes are driven
       into strong inversion, so the effective trip rises above the supply until the
       reference relaxes 10 to 20 us later. Changes to the start-up strength and to
       the level-shift devices either left the double rise or moved the slow-ramp trip
       (1.03 V at ff_hot with the shift devices at 10 um).
     - Not fixed. The detector is kept out of the sequencer (open item por_sequencer).
       A fix should qualify ok with a settled reference, or clamp the overshoot so that
       the reference settles within about 2 us of the ramp's end at ss_cold.
     - ``signoff sim por_block`` at the corners and crossings (ok_rises_1us,
       ok_rises_10us and the times of the last rise); powerup and seq_block with the
       detector placed, run outside the project.

Gain of -2
----------

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 24 14

   * - Failure
     - Symptom
     - Cause
     - Fix
     - Run
   * - Differential margin lost to the gain switches
     - 67.4 degrees at ff_hot, gain -1, with Cf at 0.25 pF, against 73.3 degrees
       before the switches.
     - The feedback unit, the gain -1 unit and the two gain -2 units all load each
       summing node, on or off, and about double its capacitance, so Cf no longer
       cancels the summing-node pole.
     - Cf raised. With switch units of 10 um (NMOS) and 20 um (PMOS), 0.375 pF gave
       71.0 degrees, 0.5 pF, near the full cancellation, 73.8 degrees and 1.0 pF
       77.6 degrees.
     - ``signoff sim loop`` at ff_hot, gain 1, extracted.
   * - Settling at gain -2 set by Rf Cf
     - The 1.5 V step settled in 103.6 ns at tt and 114.8 ns at ss_cold at gain -2
       with Cf at 0.5 pF, against 84.1 ns with 0.25 pF and 94.0 ns with 0.375 pF (tt).
     - Rf Cf is the closed-loop pole of the signal path, 5 ns at 0.5 pF, and the step
       needs about eight time constants to reach 0.5 mV.
     - Cf kept at about three quarters of the full cancellation.
     - ``signoff sim step`` at tt and ss_cold, gain 2, extracted.
   * - THD at gain -2 from the switches
     - -99.4 dB at ss_cold, gain -2, against -110.3 dB at gain -1 (switch units of
       10 um and 20 um, Cf 0.375 pF).
     - At gain -1 the feedback and input units carry the same current, so the
       nonlinear part of their on-resistance cancels in the ratio. At gain -2 each of
       the two input units carries half the feedback unit's current, so it does not.
     - Units 1.5 times wider (15 um and 30 um) and Cf of 0.45 pF, for -105.9 dB at
       ss_cold, 96.3 ns of settling at tt and 70.6 degrees at ff_hot. Units twice as
       wide read -107.1 dB.
     - ``signoff sim thd`` at ss_cold, ``step`` at tt, gain 2, ``loop`` at ff_hot,
       gain 1, extracted.
   * - Gain at -2 off by up to 2 % at the corners
     - -2.032 at ss_cold and -1.960 at ff_hot, against -1.999 at tt (-1.008 and -0.990
       at gain -1).
     - The gain is Rf over the input branch plus the 1 kOhm source. The source is fixed
       while Rf and the branch follow the rppd corner, and the source is a fifth of the
       4 kOhm branch but only a ninth of the 9 kOhm one, so gain -2 moves about twice
       as far as gain -1.
     - None in the macro: the source is the specification's. The branch is sized so
       that tt reads -2.00, and the function_gain2 row (within 3 %) holds at every
       corner; 1 % would need a source that tracks rppd.
     - ``signoff run signoff/rolda.toml``, func at gain 1 and 2, extracted.
   * - Dynamic range at gain -2
     - 83.7 dB at tt and 83.1 dB at ff_hot at gain -2 (86.8 and 86.2 dB at gain -1),
       against the 84 dB aimed for.
     - The flicker noise of the amplifier. At ff_hot, gain -2, the input pair gives
       39.3 uV, the vcmfb sinks 35.4 uV, the cascode loads 33.8 uV and the fixed sinks
       21.7 uV of the 74.2 uV total, each mostly flicker. Four times the gate area on
       the loads and fixed sinks reached 83.9 dB at ff_hot (schematic).
     - Loads and fixed sinks three times longer and wider (nine times the gate area) at
       the same overdrive: loads of 126.88 um by 3 um (17 % wider than the scaled copy,
       because the longer PMOS carries less current from the 1 um diode), fixed sinks
       of 36.5 um by 6 um. The vcmfb sinks are kept, so the common-mode loop keeps its
       pole. The loads then give 7.9 uV of flicker and the fixed sinks 5.9 uV at tt,
       gain -2, and the pair and the vcmfb sinks dominate.
     - ``signoff sim noise`` at tt and ff_hot, gain 1 and 2, extracted; the breakdown
       with one group's gate area enlarged at a time, schematic.
   * - Output common mode moved by the longer loads and sinks
     - Up to 16 mV off vocm at ss_cold after a supply ramp, against 5.7 mV before.
     - The 6 um sinks and 3 um loads no longer track their 2 um and 1 um diodes over
       the corners (sinks about -2.9 % at ss_cold and +1.8 % at ff_hot).
     - Widths matched at tt, then the sink width set to split the error between
       ss_cold and ff_hot. The powerup_common_mode row reads the result (4.1, 14.5
       and 12.7 mV). Feeding the fixed sinks from a diode of their own 6 um length, 10
       uA from vbp1, gave 23.7, 14.6 and 27.4 mV at 32.5 uA and 13.9, 24.9 and 8.1 mV
       at 29.6 uA: the sinks' drift had been offsetting that of the 3 um loads, which
       share pgate with the 1 um tail. Tracking both needs a load gate line apart from
       the tail's, a new rolda_ota pin, and was not built.
     - ``signoff sim powerup`` at every corner, extracted; the 6 um diode on the
       schematic of rolda_bias.
   * - Wake excursion at ota_on tripled by the larger sources
     - The ota_on edge moved the outputs 987, 1071 and 860 mV at tt, ss_cold and
       ff_hot, against 404, 295 and 545 mV before. At the crossing ss, 3.0 V, -40 C
       with bcs passives the edge moves them 1417 mV, and the summing nodes rise
       with them until the tail source leaves saturation by 6.0 mV for 23 ns
       (wake_saturation, make crossings).
     - The new loads carry about ten times the gate charge (0.82 pC a side at ss_cold).
       At ota_on it comes out of the 4 pF on vbp1, which rises 0.26 V for about 0.3 us,
       and the larger fixed sinks pull vbn down 0.2 V the same way.
     - Not fixed. Capacitors from ota_onb to pgate and from ota_on to ngate (0.41 and
       0.19 pF) gave 495, 609 and 524 mV, and twice that gave 666, 361 and 955 mV with
       the loads starting ahead of the vcmfb sinks. The hand-over stays open
       (wake_excursion), and the gate-line charge belongs to its revision.
     - ``signoff sim wake`` at every corner, extracted; the capacitors on the
       schematic.
   * - Select buffer's first inverter half the second's
     - g2b, which drives as many switch gates as g2 (about 0.3 pF), came from a
       1 um inverter and g2 from a 2 um one.
     - The first inverter was sized as if it drove only the second.
     - Both inverters 2 um NMOS and 4 um PMOS, so that the two switch-gate lines
       have the same edges.
     - ``signoff run``, gainchange and the gain -2 rows at every corner, extracted.
