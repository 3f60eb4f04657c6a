Design notes
============

Each failure met while the macro was designed is kept here with its cause and fix.
Figures are from the schematic, in the testbench or the block run named.

Output common mode 80 to 145 mV off vocm
----------------------------------------

The first cut put the output common mode at 1.28 V (tt, operating point of the core).
The common-mode loop injects its correction at the folding node, where the first stage
must balance to the microampere because o1 is pinned by the second stage. The error
pair is degenerated to hold the common-mode crossover, so its transconductance into
the folding node is only about 90 uS, and every microampere of systematic imbalance
moves the output common mode by about 11 mV. The vcmfb sinks sat at 0.55 V while
their reference diode sat at 0.94 V, and the fixed sink part and the PMOS sources were
off by a few percent through channel-length modulation.

The CMFB diodes were given a cascode biased from vbnc_raw, so their drains sit at the
folding-node voltage, and the sinks were split 3.25 units fixed and 8 units from vcmfb.
The output common mode is now within 6 mV of 1.4 V at tt, ss_cold and ff_hot (2.5, 5.6
and 2.0 mV in the powerup testbench of `signoff run signoff/rolda.toml`).

Folding node too high at ff_hot
-------------------------------

With the vbnc_raw diode at w = 0.5 um, l = 2 um the folding node spread from 0.43 V
(ss_cold) to 0.64 V (ff_hot), leaving the NMOS cascode only 0.22 V at ff_hot. The
diode was widened to 0.8 um, which gives 0.35, 0.42 and 0.48 V at ss_cold, tt and
ff_hot.

Flicker noise of the folding sinks
----------------------------------

The first sinks (units of w = 2 um, l = 1 um) gave 63 uV rms of output noise and 84.5 dB
of dynamic range at tt, with 46 uV of it flicker noise from the sinks. The unit was
made w = 4 um, l = 2 um (four times the gate area at the same gm/Id), which brought the
total to 48.5 uV and 86.8 dB (noise testbench at tt, `signoff run`). The vcmfb mirror pole moved down with the larger gates
but stays above five times the common-mode crossover.

Outputs toward vdd at bias_on
-----------------------------

In the first wake run (tt) both outputs jumped to 2.25 V at bias_on and crept back
over a microsecond. The second-stage loads on vbp2 turned on within 0.1 us, while
the 10 uA vo1_rep replica needed about 0.4 us to charge o1 and its 2 pF Miller
capacitor. The replica was raised to 50 uA (five driver units) and is switched off at
ota_on, when it no longer holds o1. A series switch at its source first starved it to
36 uA and parked the outputs at 2.5 V, so the switch was moved to its drain. Channel-
length modulation then left the drivers 2.5% stronger than the replica at the output
voltage, a 124 mV common-mode offset during the hold. The replica diode was made 5%
wider, which holds the outputs at 1.39 to 1.43 V across the corners during the hold.

Cascode filter slower than planned
----------------------------------

With 200 kOhm and 1.5 pF the cascode gates rose with a 0.48 us time constant at tt,
because the weak diodes that make vbnc_raw and vbpc_raw add tens of kOhm of source
impedance. At wcs passives that approaches the 0.6 us limit. The resistors were cut to
160 kOhm, for 0.42 us at tt (wake testbench, `signoff run`).

Timestep too small at the switching edges
-----------------------------------------

ngspice stopped with "timestep too small" at casc_on and ota_on in several testbenches
and mismatch samples, always naming the node ibias, which was quiet at the time. With
rolda_seq replaced by ideal sources the same runs completed, and rolda_seq alone also
completed, so the failure needs the sequencer's regenerative edges and the analog load
together. Second-order gear failed in roughly one run of five, trapezoidal integration
about as often, and 2 to 20 fF wire loads on the sequencer nodes or 2 kOhm in the
control lines only moved the failures. First-order gear (``maxord=1``) with
``rshunt=1e12`` completed every testbench at the three corners and every mismatch
sample, so the configuration sets both. The THD at tt reads -108.5 dB with either
order (thd testbench). ``rshunt`` also cures the operating point at ss_cold with en low, where the
amplifier's internal nodes float between switched-off devices and gmin stepping failed.
The Schmitt triggers in rolda_seq pull their stack midpoints to the rails from the
buffered output, which failed less often than the source-follower feedback.

A 100 MOhm output resistance on the bench current source and a 2 pF cap_cmim on the
ibias reference were added while this was chased. The capacitor is kept, because it
holds the reference while the mirror gate lines connect at bias_on and ota_on.

Restart after a 2 ns en pulse began from a residual charge
----------------------------------------------------------

The off latch clears as soon as both delay detectors read below their low threshold,
and the 2 um clamps had not finished discharging the delay capacitors, so t1 after a
2 ns pulse came out 2% (tt) to 4% (ss_cold) short. The clamps were widened to 4 um,
which leaves under 9 mV and a restart within 0.1% of a clean wake (seq_block).

Output common mode lost during the hold
---------------------------------------

With o1 held at the vo1_rep replica the output common mode during bias_on and casc_on
is set only by how well the drivers match their loads. The outputs reach it through
the gain network alone, so every microampere of mismatch moves them by 20 mV, and no
open-loop replica holds the currents to 1% while vbp2 ramps. The error amplifier,
which runs from bias_on, now closes a hold loop: a short-channel mirror of its
sense-side diode draws about 85 uA from the replica node until ota_on, and the replica
source supplies 145 uA. The mirror's gate was first a copy of the 8-unit vcmfb sinks,
which doubled the capacitance at the diode and cut the common-mode margin at ff_hot
from 71 to 59 degrees, so it was made short-channel. The replica source was trimmed
to 14.5 units, which leaves the held common mode within about 50 mV of 1.4 V at the
three corners (operating point in the hold state).

The second-stage loads on vbp2 switched on within 0.1 us of bias_on, faster than the
held o1 could follow, and the outputs jumped by 0.6 V. Their gate line now comes
through a 100 kOhm, 0.1 us low-pass in rolda_bias, tied to vdd at once when bias_on
falls. Without that tie the filtered loads kept driving for 0.2 us after en fell and
the enable bench saw the outputs rise toward vdd at every low pulse.

At ota_on the first-stage gate lines are switched from their rails to the bias lines
and share their charge with them. The PMOS line drew vbp1 toward vdd and delayed the
tail and loads by about 40 ns, which sent both outputs 0.55 V up (tt). A 4 pF
cap_cmim on vbp1 cut that to the remaining transient described below.

Wake and enable excursions still too large
------------------------------------------

The project bounds the excursion at 100 mV. At tt the wake testbench reads about
300 mV and the enable testbench about 400 mV. Two events remain. At bias_on the
outputs move by up to 0.28 V while the held o1 catches up with the loads. At ota_on
the vcmfb line, held at vss until then, takes its charge from the error amplifier's
10 uA diode, the vcmfb sinks start about 25 ns late, and the output common mode dips
0.3 V and overshoots by 0.25 V before the common-mode loop recovers. Connecting the
vcmfb line from casc_on instead, so the sinks run through the cascodes during the
hold, made the hold itself fail (outputs at 0.5 V before casc_on, 1.26 V excursion),
and a stiffer 40 uA error amplifier made the excursion larger. Both were dropped.

A third attempt took the hand-over at ota_on apart with a wake run at tt (outputs,
o1, the gate lines and vcmfb saved). Within 10 ns of ota_on the tail, the loads and
the fixed sinks are on, while the vcmfb line, charged from vss by the error
amplifier's diode, needs about 30 ns; dsense drops from 0.93 V to 0.26 V as it shares
its charge with the sink gates. For those 30 ns each folding node lacks about 78 uA of
sink, o1 rises by 50 mV, and the drivers pull the output common mode down to 1.11 V;
the common-mode loop then overshoots to 1.64 V. Three changes were tried, each with
`signoff sim signoff/rolda.toml wake --corner tt` on the schematic:

- vcmfb precharged from bias_on and the vcmfb sinks switched at their sources at
  ota_on: the sinks now start before the tail, the common mode rises to 1.59 V, and the
  excursion reads 315 mV; the final common mode also settled 97 mV low, not explained.
- the o1 hold, the common-mode hold and the output short released about 70 ns after
  ota_on (an rppd and cap_cmim delay and a NAND gate): the 4 um hold switches do not
  hold o1 against the sources' turn-on, the common mode falls to 1.14 V at once, and
  the excursion reads 369 mV.
- the tail, load and fixed-sink gate lines ramped through rppd resistors (time
  constants near 60 ns and 180 ns): o1 floats after the release while the sources are
  still weak, the common mode falls to 0.92 V, and the excursion reads 486 to 507 mV.

None was kept. The likely cure is a hand-over with the sources already balanced: all
OTA sources running from casc_on into folding nodes whose net current the
common-mode hold loop nulls, with o1 held by switches stiff enough to take the
remaining error, so that ota_on only opens the holds. That changes the wake sequence
of the architecture, and it is left for the next step. The rows stay open in
signoff/pending with the figures of the run named there.

Sequence order during a supply ramp
-----------------------------------

With en tied to a supply that rises over 10 us, casc_on rises together with bias_on,
because the RC delays are short against the ramp and the sequencer has no supply
detector (which would draw static current). The macro still ends in its operating
point at every corner, with the output common mode within 6 mV of vocm (powerup), but
the cascode gates are not released after the mirrors there. This is not covered by a
row yet.

No operating point for the loop-gain testbench at ff_hot
-------------------------------------------------------

With en high at dc the off latch is bistable. At ff_hot the plain dc iteration, gmin
stepping and source stepping all failed, and ngspice's default transient fallback
(100 ns steps, no supply ramp) stopped with timestep too small, so the loop testbench
gave no phase margin there. A transient fallback after gmin stepping with a 5 us ramp
found a false state: bias line at 0.47 V instead of 0.85 V, folding nodes at 0.15 V,
and a loop gain of 1e-9. The circuit does not hold that state: a copy of the powerup
testbench with the supply, the ibias supply, vocm and the inputs all ramped over 5 us
(run once at ff_hot, not kept) powered up with ota_on high and the output common mode
2.0 mV from vocm, so the false state is left over from the failed gmin stepping. The
loop and noise testbenches now take their operating point as the macro powers up:
ngspice's optran with no dc iteration and no gmin stepping, the supplies ramped over
10 us and held to 30 us, in 10 ns steps. Steps of 2 ns gave the same phase margins to
0.001 degree at ff_hot and took 2.5 times as long, since every ac analysis repeats the
operating point. The phase margins are those of the earlier runs (72.2 and 66.2
degrees at ff_hot, from `signoff sim signoff/rolda.toml loop --corner ff_hot`,
schematic), and the noise figures did not move.

Miller capacitor larger than one cap_cmim
-----------------------------------------

The schematic's Miller capacitor of 36.5 um by 36.5 um is above the largest cap_cmim
that the kit's generator draws (30 um a side). Each side is drawn as four units of
17.2 um by 19.36 um in parallel, the same area, and the schematic lists the four units
so that lvs compares them one by one.

Output common mode lost to the sink and diode geometry
------------------------------------------------------

The first drawing changed two geometries that the common-mode loop depends on. The
fixed sink part became 4 whole units (w = 16 um) so that it shared the 4 um fingers of
the vcmfb part, and the error amplifier's diode loads became two stacks a side of half
width (w = 2 um), so that they could be drawn in common centroid. With both changes
the output common mode read 62.8 to 86.3 mV from vocm (powerup, `signoff run
signoff/rolda.toml`, both cells extracted) and 79.7 mV at tt on the schematic, against
20 mV. The degenerated error pair has about 33 uS, so the 7 uA less that the vcmfb
sinks had to carry took about 80 mV at its input. With the fixed part back at 3.25
units the 2 um diodes still gave
10.4 mV at tt and 33.5 mV at ss_cold (schematic), because a 2 um finger does not
mirror into the 4 um sink fingers in the same ratio at every corner. Stacks of 4 um by
4 um, the same ratio at the sink width, gave 24 to 51 mV.

The fixed part is drawn with 3.25 um fingers in the same common-centroid row as the
vcmfb units, its bottom edge level with theirs, as in the schematic. Each diode load is
one sink unit (w = 4 um, l = 2 um) under a 3.4 um cascode, placed between dummies
and mirrored about the centre of the cell, so the diode loads are symmetric but not in
common centroid; the error pair above them is. The output common mode is then 2.5,
5.7 and 2.1 mV from vocm at tt, ss_cold and ff_hot (powerup, both cells extracted).

Magic never finished extracting rolda_cmfb
------------------------------------------

The first extraction of rolda_cmfb stopped after the three-minute time-out of
`signoff extract`. Magic's .ext file held two coupling capacitances of value inf,
between the gates of the reference-side diodes and the drains of their cascodes, and
ext2spice never got past them. Both nets were meant to be one (dref): a metal2 stub
ended 30 nm short of each diode's gate bar, so the gates were left on a net of their
own. Why Magic gave that net an infinite coupling was not found. With the stubs
extended the .ext file holds no inf and the cell extracts in about a second.

Rule errors in the first rolda_cmfb drawing
-------------------------------------------

The kit's deck found six kinds of error, each mended in the layout script:

- Gat.b: the diodes' gate ends came 0.1 um from the cascodes' gate ends above them.
  The cascode row was moved up 0.1 um.
- NW.e1: the well tie of the error pair ended 0.3 um inside the NWell, and a
  thick-oxide tie needs 0.62 um. The tie was shortened at both ends.
- EXTB.b: the EXTBlock of the ten degeneration segments, each grown 0.18 um around
  its poly at a 1 um pitch, left 0.14 um gaps. layout/extblock.py now fills gaps under
  the 0.31 um EXTBlock space.
- M2.d and V2.c1: the generators' gate pads and resistor heads carry small metal2
  squares, under the 0.144 um2 area, and some via2 landed at their edge. The pads were
  grown away from their devices.

Powerup testbench stopped at tt with the cells extracted
--------------------------------------------------------

With both cells extracted the powerup testbench stopped at tt with "timestep too
small" at 5.7 us, naming ibias again, while the supply ramp passed the sequencer's
thresholds. The schematic and the other corners completed. The largest step was cut
from 5 ns to 2 ns, and all three corners then completed with the output common mode
2.5, 5.7 and 2.1 mV from vocm (`signoff sim signoff/rolda.toml powerup`, extracted).
At the crossing of ff, 3.6 V and -40 C (`make crossings`) it stopped again, at 3.0 us,
and with steps of 1 ns at most it completed there with 7.9 mV.

The loop testbench failed at the same crossing: its operating point, taken by optran
in 10 ns steps, stopped with timestep too small. With 5 ns steps it completed, with
phase margins of 76.9 degrees (differential) and 68.8 degrees (common mode).

Saturation margin needs named devices
-------------------------------------

The wake testbench read vdss from the OTA's own devices by name, and an extracted
netlist has one device a finger with names of Magic's choosing, so the first extracted
run gave no value for wake, cascode_filter and wake_saturation. The testbench now
drives a copy of each first-stage source from the amplifier's own gate and drain
voltages through unity-gain controlled sources and reads vdss there. On the
schematic the copies give the same margin as the devices themselves (61.0 mV against
61 mV at tt).

Extracted figures against the schematic
---------------------------------------

With both cells extracted, most rows moved by under 2% (THD, dynamic range, wake,
cascode filter, supply current). Three moved by more, and each was traced with
`signoff sim` on a copy of the extracted amplifier with the wiring capacitance of
chosen nets removed:

- The common-mode phase margin at ff_hot fell from 66.2 to 64.8 degrees. The vcmfb
  net carried 45.7 fF of wiring, 11.5 fF of it to the ngate line that ran beside it
  0.3 um away along the whole 72 um sink row, and lowers the pole of the vcmfb mirror.
  Without it the margin reads 66.4 degrees. Both lines were cut to the length of
  their taps and set 0.8 um apart, which leaves 37.1 fF on vcmfb (26.1 fF of it to vss)
  and the margin at 65.0 degrees (`signoff run signoff/rolda.toml`), and 64.98
  degrees at ff, 3.0 V, 85 C (`make crossings`).
- The step settling moved from 55.6 to 60.3 ns at tt and from 55.4 to 48.5 ns at
  ff_hot (60.2 and 48.5 ns before the gate lines were shortened, when the nets below
  were traced). The time is set by the last ripple of the tail crossing the 0.5 mV band, so
  it moves both ways. The fold and tail nets (48, 47 and 68 fF) account for 3 ns at
  ff_hot (51.5 ns without them) and move tt the other way (62.2 ns without them). The
  o1, zp, zn, output and gate-line nets move it by under 0.5 ns. The rest was not
  traced to one net.
- The least saturation margin after ota_on fell from 39 to 25 mV at ss_cold and from
  61 to 49 mV at tt. It is read during the hand-over at ota_on, whose excursion also
  grew (wake_excursion, still open), and was not traced further.

Model output stage limited with a tanh
--------------------------------------

The first Verilog-A model held the second stage's gate voltage to its fitted range with
u_max tanh(u / u_max) at u_max = 0.3 V. The tanh adds a cubic term of u^3 / (3 u_max^2),
about 1.2 % of u at full scale, which is more than the whole curvature of the real
stage (about 1.9 % of u). The limit was removed, and the fifth-order curve is used
as fitted, over the swing of the dc sweep (about +-0.8 V a side).

Second-stage fit with one load
------------------------------

Fitted to the differential half alone, the output node's parameters can trade against
each other: on the test circuit of tests/test_model.py the fit reproduced the data to
1e-16 and still returned go2 5 % high and co three times too large, because u and vo
are tied by the one load. A second load, the common-mode half, removes that freedom
on a synthetic circuit. On the extracted amplifier the common-mode half does not fit
the same output node (7.7 % rms error against 1.4e-5 for the differential half at tt,
model testbench), because the folded cascode's conductances differ between the two
modes. The differential half alone is therefore used, and gm2 from the ac fit agrees
with the dc sweep's slope to 0.1 %. The common-mode loop is fitted above 100 kHz only,
where the error amplifier's transconductance is not hidden by that difference.

Dc sweep at tight tolerance
---------------------------

The nonlinearity sweep was first run at reltol = 1e-7 to resolve the second stage's
curvature. ngspice takes the sweep's first point through the powering-up transient
(optran), and at that tolerance the transient ran for over ten minutes at tt. The sweep
now runs at the configuration's reltol of 1e-4, because Newton's last step leaves an
error far below the tolerance, and the model's THD agrees with the transistors' to
within 1 dB at every corner (model testbench, `signoff sim signoff/rolda.toml model`).

THD record floor from backward Euler
------------------------------------

The first THD record of the model read about -125 dB at 50 kHz whatever the amplitude
(-125.2 dB at 0.3 Vpp and -122.7 dB at 1.0 Vpp at tt), and the floor rose by about
6 dB an octave. The configuration's method (gear, maxord=1) is backward Euler, which
the transistors need, and its truncation error at the variable time step reads as
harmonics. The record's model decks now run second order (maxord=2) at reltol 1e-6,
and 0.3 Vpp reads -152.5 dB at 50 kHz. At 3.0 Vpp and 50 kHz the record gives
-109.3 dB, the model testbench's figure, so the configuration's method is accurate
enough there. The record also runs the transistors at 500 kHz and 1 MHz. There the
model is 3 to 5 dB optimistic (`make thd-record`), and the datasheet says so.
