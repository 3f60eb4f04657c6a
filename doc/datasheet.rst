ROLDA datasheet
===============

ROLDA is a fully differential ADC driver macro for 3.3 V microcontrollers on IHP
SG13G2. It is an inverting stage with a gain of -1, or -2 when the gain2 pin is high,
built from sg13_hv MOS, rppd resistors and cap_cmim capacitors, that drives 3.0 Vpp
differential into 2 pF per side with a THD of -74 dB or better at 50 kHz, on under
1 mA. A power-down pin stops every bias current and shorts the two outputs together,
and on wake a sequencer raises the bias in a fixed order behind an RC-filtered cascode
bias.

Design
------

The amplifier (rolda_ota) is a folded cascode with a PMOS input pair and a class-A NMOS
second stage with a PMOS current-source load, Miller-compensated with cap_cmim and a
nulling rppd resistor per side. The gain network (rolda_gain) has 9 kOhm in series with
the 1 kOhm source and 10 kOhm of feedback on each side, for a feedback factor of 0.5.
With gain2 high a 4 kOhm branch replaces the 9 kOhm one, for a gain of -2 and a
feedback factor of 1/3. A cap_cmim of 0.45 pF across each feedback resistor cancels
most of the pole that the input pair and the switches make at the summing node.

Common-mode feedback senses the outputs through two 150 kOhm rppd resistors, each with
about 0.3 pF in parallel (rolda_cmsense), into a degenerated PMOS error pair
(rolda_cmfb) that compares vsense with vocm. Its diode loads are mirrored into the part
of the folding sinks that vcmfb sets. The common-mode loop runs through both stages and
is held to a crossover well below that of the differential loop, because the two loops
share the output pole.

::

            Rin 9k   switch, gain2 low
   inp ──┬──/\/\/────o/o──┐
         │  Rin 4k   2 switches, gain2 high     Rf 10k (Cf 0.45p)
         └──/\/\/────o/o──┼──o─o────────────────/\/\/──────────┐
                          │  switch, always on                 │
                          │ sumn  ┌──────────────────┐         │
                          └───────┤- rolda_ota    +o ├─────────┴──────┬── outp
                          ┌───────┤+              -o ├─────────┬──────│─┬ outn
   inn ── the same network┘ sump  └─┬──────┬───────┬─┘         │      │ │
          back to outn ◄────────────│──────│───────│───────────┘   rolda_outsw (short in power-down)
                                    │      │       │                  │ │
                  vbn vbp1 vbpo  vbnc vbpc         │ vcmfb     rolda_cmsense (2 x 150k || 0.3p)
                   rolda_bias ┘ rolda_cbias        └ rolda_cmfb ◄── vsense, vocm
   ibias ──► rolda_bias ◄── bias_on    rolda_cbias ◄── casc_on    ota_on ──► ota, cmfb, outsw
   en ─────► rolda_seq ──► bias_on, casc_on, ota_on (and complements)
   gain2 ──► rolda_gain's select buffer ──► the input switches

The cascode gate lines are the macro's distinguishing feature (rolda_cbias). Each one
reaches its cascodes through an rppd resistor into a cap_cmim to its own rail, a
low-pass of about 0.4 us that keeps supply noise and switching edges of the bias
generator off the cascode gates. The same low-pass orders the wake. The gates are held
at their rails while the mirrors settle, then rise through the filter, and the
amplifier's current sources start only after about three time constants, when each
source finds its drain at the cascode's operating point.

The bias generator (rolda_bias) mirrors the 10 uA bench current into five 10 uA
branches. The sequencer (rolda_seq) is a handful of hv CMOS gates with a Schmitt input,
an off latch and two rppd and cap_cmim delays. The output switch (rolda_outsw) is a
transmission gate of about 500 Ohm at 1.4 V. A power-on detector (rolda_por) is designed
and characterised on its own, but is not yet part of the macro (Open items).

Pins
----

The macro is the subcircuit ``rolda``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, and ground
   * - inp, inn
     - input
     - differential input through the internal 9 kOhm (gain -1) or 4 kOhm (gain -2)
       resistors
   * - outp, outn
     - output
     - differential output, outp - outn = -(inp - inn), or -2 (inp - inn) with gain2
       high
   * - vocm
     - input
     - output common mode, a MOS gate
   * - en
     - input
     - enable, active high, Schmitt input with CMOS levels referred to vdd
   * - ibias
     - input
     - 10 uA bench current into the pin, which keeps flowing in power-down
   * - gain2
     - input
     - gain -2 when high, -1 when low, CMOS levels referred to vdd, driven to a rail in
       every state, power-down included

Operating conditions
--------------------

Every testbench of the macro runs it under the conditions below, except that of the
sequencer, which runs rolda_seq alone. The figures are
judged at the three corners of the second table, with 10 fixed-seed mismatch samples
at tt where matching matters.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - supply
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 85 C
   * - vocm and input common mode
     - 1.4 V
   * - ibias
     - 10 uA from a current source at vdd with 100 MOhm in parallel
   * - input source
     - 1 kOhm per side, 5 ns edges
   * - en and gain2 drive
     - 0 V or vdd through 1 kOhm, 5 ns edges
   * - input level
     - scaled by 1/gain, so the outputs are the same at both gains (3.0 Vpp full scale,
       outputs held at 0 and +-1.5 V differential in wake, and for settling an output
       step from +0.75 to -0.75 V differential; a step from zero to full scale settles
       more slowly at tt, and no testbench runs it)
   * - load
     - 2 pF cap_cmim (36.5 um by 36.5 um) from each output to ground

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 85 C
     - bcs

The crossings of supply, temperature and passives outside these three corners are
covered in the corner crossings document.

Electrical characteristics
--------------------------

The table below is generated from the sign-off run. Each row is a row of the
specification or of the project, with its limit and its figure at each corner. The
source column gives the view that was simulated. The extracted core means that
rolda_ota and rolda_cmfb were extracted by Magic with their wiring capacitance, and
every other block was simulated from its schematic with estimated wire loads. The
sign-off tool labels every figure as schematic, so the view is taken from the cells
that each testbench simulated. A mismatch row gives its worst sample or its statistic
at tt. The 1.5 V step of the settling rows is the one under Operating conditions, an
output step from +0.75 to -0.75 V differential. A row that reads not measured has no
figure in the run, and an open row misses its limit and stands on the open list.

.. include:: results.rst

Curves
------

.. figure:: thd_record.png

   THD of the Verilog-A model against output amplitude at 50 kHz and against frequency
   at 3.0 Vpp differential, with the parameters that the model testbench fitted to the
   extracted core at each corner (model view, ``make thd-record``).

.. figure:: noise.png

   Differential output noise density at each corner (noise testbench, extracted core,
   ``signoff run signoff/rolda.toml``).

.. figure:: step.png

   Response to the output step from +0.75 to -0.75 V differential and its settling into
   the 0.5 mV band
   (step testbench, extracted core, ``signoff run signoff/rolda.toml``).

.. figure:: loop_gain.png

   Differential and common-mode loop gain at each corner (loop testbench, extracted core,
   ``signoff run signoff/rolda.toml``).

.. figure:: wake.png

   Outputs and cascode gates during wake for the input case with the largest excursion
   at each corner (wake testbench, extracted core, ``signoff run signoff/rolda.toml``).

.. figure:: rolda_ota_layout.png

   Layout of rolda_ota as checked for DRC and LVS by ``signoff run signoff/rolda_ota.toml``
   (drawn view, ``make pictures``).

.. figure:: rolda_cmfb_layout.png

   Layout of rolda_cmfb as checked for DRC and LVS by ``signoff run signoff/rolda_cmfb.toml``
   (drawn view, ``make pictures``).

Power-down and wake
-------------------

The sequencer drives three controls, each with its complement. On a rising en they
rise in the order below. The delays are set by rppd and cap_cmim, so they follow the
corner.

.. list-table::
   :header-rows: 1
   :widths: 12 24 64

   * - Control
     - Rises
     - Effect
   * - bias_on
     - at the en edge, once the off latch has cleared (t = 0)
     - The bias mirrors start and settle in under 0.3 us. The cascode gates stay held
       (vbnc at vss, vbpc at vdd) and the amplifier's first-stage sources stay off. The
       error amplifier runs with its vcmfb line held at vss, and closes a common-mode
       hold loop through the driver replica vo1_rep, at which o1p and o1n are held. The
       second-stage loads rise behind a 100 kOhm, 0.1 us low-pass. The outputs stay
       shorted near vocm.
   * - casc_on
     - t1, 0.35 to 0.9 us
     - The cascode gates are released and rise through the low-pass.
   * - ota_on
     - t2, at least 3 time constants after t1, 1.2 to 2.8 us
     - The first-stage sources start, the vcmfb line and the o1 hold are released, the
       replica is switched off and the output short opens, all in one step.

The outputs must settle within 5 us of the en edge (wake row). The wake testbench
reports t1 and t2 at each corner beside its figures. The release order and the o1 hold
rest on matched devices, so the wake also runs over 10 fixed-seed mismatch samples at
tt, each with its own input offset (wake_mismatch and wake_saturation_mismatch rows).

Power-down is immediate. Any low level on en that the Schmitt input registers sets the
off latch, and all three controls fall together. The bias is cut (ibias keeps flowing
in its diode), the cascode and first-stage gate lines are tied to their rails, o1p and
o1n are held at vss, the second-stage loads are tied off and the outputs are shorted
together, near 1.4 V through the gain network. The off latch clears only when both
delay capacitors read reset, so a short low pulse on en never restarts the sequence
with the cascode gates still moving, and a high pulse shorter than t1 never starts the
amplifier.

With en tied to a supply that ramps up, casc_on rises together with bias_on, because
the sequencer has no supply detector yet. The macro still ends at its operating point
(powerup_common_mode and powerup_awake rows). The detector rolda_por, meant to hold the
off latch set until the supply is high enough, trips at 2.32 to 2.76 V rising on a
20 ms ramp at every corner and crossing, with about 0.1 V of hysteresis, and draws 17
to 63 nA (por_block testbench). On supply ramps of 1 and 10 us its ok output rises,
falls back and rises again up to 16.6 us (tt) and 24.4 us (ss_cold) after the start,
because its nA reference overshoots after the start-up and then settles slowly, so it
is not placed in the sequencer.

The outputs move by more than the project's bound of 100 mV during wake and after short
en pulses (wake_excursion and enable_excursion rows, open). The wake and enable
testbenches give the excursion of each edge. At bias_on o1 rises from vss to its
operating voltage in about 100 ns while the outputs are undriven, and the charge goes
through the Miller capacitors. At ota_on the vcmfb line charges from the error
amplifier's diode while the tail and loads are already on, and the loads and fixed
sinks draw their gate charge from the bias lines, so the output common mode dips and
then overshoots; this edge moves the outputs most, 861 to 1072 mV over the three
corners (results table). At power-down o1 falls to vss in about 10 ns, again through
the Miller capacitors. The design notes give the attempts at a cleaner hand-over and
what each edge reached.

Gain selection
--------------

gain2 selects the input branch of each side through transmission gates at the summing
node, where the gate drive is constant and only the branch current flows. The feedback
branch has a gate of the same kind that is always on, one unit like the 9 kOhm branch,
and the 4 kOhm branch has two units in parallel, so the on-resistance scales with each
branch and cancels in both gain ratios. The branch that is off floats at its input
pin's voltage and carries no current. The select buffer draws no static current, so
gain2 must be driven to a rail in every state, power-down included.

The gain at -2 depends on the 1 kOhm source, which is fixed, against the rppd
resistors, which follow the corner, so it moves by about -2 % at ff_hot and +1.5 % at
ss_cold (function_gain2 row). At gain -2 the two input units carry half the feedback
unit's current each, so the nonlinear part of their on-resistance no longer cancels.
The units are sized for that, and it sets the THD at gain -2 (thd_gain2 row).

A change of gain2 while enabled moves the outputs to the new final value. The gain
change testbench holds the inputs at +-0.75 V differential (full scale at gain -2) and
toggles gain2 in both directions. It reports the settling of both outputs to 0.5 mV
and their excursion beyond the start and final values (gain_change_settling and
gain_change_excursion rows, bounded by the project at 1 us and 100 mV). The same
testbench runs over 10 fixed-seed mismatch samples at tt, because the hand-over
between the branches rests on matched switches (the two rows with the suffix
_mismatch).

Verilog-A model
---------------

The model (rolda_ota_va, compiled by OpenVAF) stands for rolda_ota with its
common-mode loop. It is placed in the kit's gain network, select switches and sense
resistors and in the macro's estimated wire loads, so only the amplifier is modelled,
and it runs at either gain. It models the enabled state alone and has no supply, bias
or enable pins.

The differential input, with an input-referred noise source of white and flicker
density added, drives a pair current of islew times tanh(gm1 vid / (2 islew)). That
current is gm1 vid / 2 for small signals and is limited to the slew current. It passes
through one pole at fold_hz and flows into o1p and, inverted, into o1n. Each input
carries the pair's capacitance cin, and each o1 node is loaded by g1 and c1 and held
between its rails. The common-mode error, vsense less vocm, passes through one pole at
cm_hz and draws gmc times that error from both o1 nodes. Each o1 node reaches its
output through cc in series with rz and through cgd directly.

Each output is a class-A stage. The driver draws iload plus gm2 times a fifth-order
curve of its o1 voltage (u + a2 u^2 + a3 u^3 + a4 u^4 + a5 u^5) between ulo and uhi,
the ends of the fitted range. Beyond them the curve is continued by the square law from
its level and slope at each end, towards zero below, where the load's current iload
alone pulls up, and towards the driver's largest current imax above. The driver leaves
saturation near the bottom of the swing (vdsat, vknee) and the load near vdd
(vdsat_load), so the model clips as the transistors do. Each output is loaded by go2 to
vocm and by co to ground.

The model testbench takes the parameters at each corner from its own decks of the
whole macro with the extracted core, which start from one operating point taken as the
macro powers up. The amplifier's output nets are opened through zero-volt sources so
that its output current can be read. The parameters come from three sources.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Parameters
   * - the block's operating point and extracted netlist
     - cin, c1 and co (wiring, junction and gate capacitance on each node), iload (the
       load's drain current), imax (the driver's current with its gate at vdd), the o1
       limits and vdd
   * - ac analysis, fitted
     - gm2, go2, cc, rz and cgd at the output node from 1 kHz to 100 MHz, gm1, g1 and
       fold_hz at the o1 node, gmc and cm_hz on the common-mode half from 100 kHz to
       30 MHz
   * - dc sweep, fitted
     - gm2 and a2 to a5 over +-1.6 V of differential input in 80 mV steps on both
       sides along the real load line, and vdsat, vdsat_exponent, vdsat_load and vknee
       from the sweep beyond that, to +-2.64 V
   * - step and noise, fitted
     - islew from the 20 to 80 % slope of a 1.5 V differential step, scaled once so
       that the model's step has the same slope, and the white and flicker noise from
       the transistors' output noise above that of the gain network, 10 Hz to 1 MHz

The model is not fitted at 50 kHz. Its curve comes from dc and its dynamics from ac,
and the step slope and the integrated noise are fitted, so they are not checks. What is
compared is run on the transistors and on the model by the same decks at the same
corner and bounded by rows.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Row
     - Comparison
     - Bound
   * - model_thd
     - THD at 3.0 Vpp differential, 50 kHz, gain -1 (the thd testbench)
     - 3 dB
   * - model_thd_gain2
     - THD at 3.0 Vpp differential, 50 kHz, gain -2
     - 3 dB
   * - model_thd_overrange
     - THD at 5.0 Vpp differential, 50 kHz, gain -1, where the transistors clip
     - 3 dB
   * - model_settling
     - settling of a 1.5 V differential step to 0.5 mV
     - 15 %
   * - model_pm
     - differential phase margin, loop broken at the outputs
     - 5 degrees

Each bound is taken on the absolute difference, so a model that is too optimistic
fails as well as one that is too pessimistic. The results table gives every parameter
and comparison at each corner.

Above 200 kHz the model reads less distortion than the transistors. ``make
thd-record`` also runs the thd testbench on the transistors at tt and 3.0 Vpp at
500 kHz and 1 MHz, at both gains, and the THD record gives both beside the model's.
The loop gain is lower there, so the input pair carries a larger error signal, and the
model's first stage is a tanh rather than the curve of a MOS pair, which is the likely
cause. The record above 200 kHz is therefore an estimate. The common-mode part is
fitted above 100 kHz only, because below that the folded cascode's common-mode output
conductance hides the error amplifier's transconductance.

Layout
------

rolda_ota and rolda_cmfb are drawn by Magic Tcl scripts. Their areas and the results of
the kit's DRC and LVS in their own sign-off runs are in the results table. The input
pair (ABBA), the folding sinks (the fixed and the vcmfb part in one row) and the error
pair are placed in common centroid with a dummy at each end. Each Miller capacitor is
drawn as four cap_cmim units in parallel, because it is larger than the biggest unit
that the kit's generator draws. The error amplifier's diode loads are one sink unit a
side between dummies, mirrored about the centre of the cell, and are not in common
centroid (see Open items). The inputs, the folding buses and the ota_onb line cross
over at the centre of rolda_ota, so each net of a pair sees the same coupling, and the
degeneration resistor of rolda_cmfb is four segments whose contact ends add up to the
schematic's value. A rule script of the project checks latch-up tie distance (LU.b),
that every well and substrate tie is wired by metal to its supply, and the wide-line
spacing rules, on both cells.

Reliability
-----------

The hv devices are rated for 3.3 V across the gate oxide. Above 3.3 V of supply the
gates of the power-down switches and of the sequencer's logic see the full supply, up
to 3.6 V at the top of the range. No device in the signal path sees more than about
2.5 V in operation. During the wake hand-over at ss_cold, the cascode-load sources fall
below vss after casc_on (lp_min_v and ln_min_v of the wake testbench), so the load
devices briefly see more than the supply from drain to source (design review, finding
15).

Untrimmed offset
----------------

The macro has no trim. The offset row of the results table gives the sigma of the
input-referred offset over 10 fixed-seed mismatch samples at tt (offset testbench,
extracted core). The testbench runs at gain -1, where the output offset equals the
input-referred one. The offset is reported and not bound.

Disabled current
----------------

The disabled current (idd_disabled row) is taken with the simulator's rshunt of
1e12 Ohm from every node to ground, which the configuration sets for convergence.
``make leakage`` runs the supply testbench at tt and ff_hot in both views, and then
each run once more without rshunt, with its operating point taken as the supplies ramp
up. Most of the figure at tt is
rshunt's, which carries about 3.3 pA from every node held at vdd.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - View
     - Corner
     - With rshunt (nA)
     - Without rshunt (nA)
   * - extracted core
     - tt
     - 3.05
     - 0.34
   * - extracted core
     - ff_hot
     - 6.38
     - 3.43
   * - schematic
     - tt
     - 1.65
     - 0.46
   * - schematic
     - ff_hot
     - 5.38
     - 4.08

The limit is 1 uA at ff_hot, about 160 times the largest figure. The power-on detector,
not yet in the macro, would add 17 to 63 nA.

Open items
----------

The open list (signoff/pending) holds these items:

- The wake excursion (wake_excursion) misses the project's 100 mV bound at every
  corner, with the figures in the results table, and so does the excursion after short
  en pulses (enable_excursion). Eight recorded attempts at the hand-over brought each
  edge under the bound in some attempt but never all four together (design notes,
  "Wake and power-down hand-over"). The larger OTA loads and fixed sinks, which the
  dynamic range at gain -2 needed, about tripled the ota_on edge's excursion (design
  notes, "Wake excursion at ota_on tripled by the larger sources").
- The specification's "on wake no device enters triode" is not met by the present
  hand-over (handover_revision). During the excursion at ota_on the NMOS cascodes
  leave saturation at every corner, the PMOS cascodes and the input pair at tt and
  ss_cold, and an output load source at ss_cold with +1.5 V held. The wake_saturation
  rows read only the tail, the folding sinks and the cascode-load sources, through
  copies driven from the amplifier's nodes, and so do not show the others.
- The error amplifier's diode loads (cmfb_diode_centroid) are not in common centroid.
  Split into half-width stacks they no longer mirror into the 4 um sink fingers in the
  same ratio at every corner, which put the output common mode 10.4 mV (tt) and 33.5 mV
  (ss_cold) off vocm (powerup testbench, schematic, design notes, "Output common mode
  lost to the sink and diode geometry"). Common centroid needs two full units a side,
  twice the error amplifier's current.
- The power-on detector (por_sequencer) is not in the sequencer, because of its double
  rise on fast supply ramps (Power-down and wake).

Outside that list, which holds rows and parts: rolda_ota grew to 9580 um2 with the
larger loads and sinks, so the drawn core, 10444 um2, is over the 0.01 mm2 that the
architecture's budget gives it. Area is reported, not bound (Layout).
