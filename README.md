# ROLDA

ROLDA is a fully differential, inverting ADC driver macro for 3.3 V microcontrollers
on IHP SG13G2, with a gain of -1, or -2 when the gain2 pin is high, built from sg13_hv
MOS, rppd resistors and cap_cmim capacitors. It runs from 3.0 to 3.6 V over -40 to
85 C on about 0.82 mA (extracted core, supply testbench at tt, see Results) and drives
3.0 Vpp differential into 2 pF per side. A power-down pin stops every bias current and
shorts the outputs together. On wake a sequencer raises the bias in a fixed order and
releases the cascode gates through an rppd and cap_cmim low-pass, so the amplifier's
sources start at their operating points.

```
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
```

The amplifier is a folded cascode with a PMOS input pair and a class-A NMOS second
stage, Miller-compensated with cap_cmim and a nulling rppd. Common-mode feedback
senses the outputs through 150 kOhm rppd resistors into a degenerated PMOS error pair
that sets part of the folding sinks. The gain network is 9 kOhm plus the 1 kOhm source
in, and 10 kOhm back, on each side. With gain2 high a 4 kOhm branch (5 kOhm with the
source) replaces the 9 kOhm one. Each branch reaches the summing node through
transmission gates, one unit for the 10 kOhm feedback and gain -1 branches and two in
parallel for the 5 kOhm gain -2 branch, so their on-resistance cancels in both ratios.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, and ground |
| inp, inn | input | differential input through the internal 9 kOhm (gain -1) or 4 kOhm (gain -2) resistors, each driven from 1 kOhm |
| outp, outn | output | outp - outn = -(inp - inn), or -2 (inp - inn) with gain2 high, 2 pF load each |
| vocm | input | output common mode, 1.4 V, a MOS gate |
| en | input | enable, active high, Schmitt input |
| ibias | input | 10 uA into the pin, also in power-down |
| gain2 | input | gain -2 when high, -1 when low, CMOS levels referred to vdd, driven to a rail in every state |

## Results

The amplifier (rolda_ota) and its error amplifier (rolda_cmfb) are drawn, and every
figure marked extracted comes from the run `signoff run signoff/rolda.toml` with both
cells extracted by Magic (wiring capacitance only) and the other blocks simulated from
their schematics. Its figures are in build/signoff/rolda/spec/values.csv, at the
corner named, and the datasheet's results table (doc/results.rst) is generated from
them. Figures marked model come from the Verilog-A model in the model testbench of the
same run, and the power-on detector, not yet part of the macro, is simulated alone from
its schematic. `make` reruns every testbench at tt, and `signoff sim signoff/rolda.toml
BENCH --corner CORNER` one of them. Rows marked gain -2 are run with gain2 high and
the input halved, and the gain change rows toggle gain2 while enabled. Rows marked open miss their limit and are listed in
`signoff/pending`, so `make` exits non-zero while they stay open.

| row | limit | view | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|---|---|
| differential gain (V/V) | -1.03 to -0.97 | extracted | -0.9994 | -1.0076 | -0.9898 | func |
| THD at 3.0 Vpp, 50 kHz (dB) | -74 at most | extracted | -108.7 | -110.6 | -106.0 | thd |
| THD, 10 mismatch samples at tt, worst (dB) | -74 at most | extracted | -107.5 | | | thd |
| dynamic range, 10 Hz to 1 MHz (dB) | 82 at least | extracted | 87.6 | 88.6 | 87.0 | noise |
| settling of the step from +0.75 to -0.75 V differential to 0.5 mV (ns) | 250 at most | extracted | 53.3 | 70.6 | 60.9 | step |
| differential phase margin (deg) | 55 at least | extracted | 74.5 | 79.3 | 70.2 | loop |
| common-mode phase margin (deg) | 55 at least | extracted | 69.6 | 74.2 | 64.0 | loop |
| common-mode loop gain at 1 Hz (dB) | reported | extracted | 78.4 | 77.4 | 77.2 | loop |
| wake to 0.5 mV (us) | 5 at most | extracted | 2.99 | 3.59 | 2.73 | wake |
| cascode filter time constant (us) | 0.6 at most | extracted | 0.415 | 0.459 | 0.370 | wake |
| least saturation margin after ota_on of the tail, folding sinks and cascode-load sources, no other device (mV) | 0 at least | extracted | 108 | 61 | 105 | wake |
| wake to 0.5 mV, 10 mismatch samples at tt, worst (us) | 5 at most | extracted | 3.03 | | | wake |
| least saturation margin after ota_on of the same sources, 10 mismatch samples at tt, worst (mV) | 0 at least | extracted | 92.5 | | | wake |
| output excursion on wake (mV), open | 100 at most | extracted | 987 | 1072 | 861 | wake |
| output excursion after short en pulses (mV), open | 100 at most | extracted | 918 | 785 | 898 | enable |
| settling after short en pulses to 0.5 mV (us) | 5 at most | extracted | 2.98 | 3.61 | 2.73 | enable |
| output common mode after a 10 us supply ramp, error (mV) | 20 at most | extracted | 4.1 | 14.5 | 12.7 | powerup |
| ota_on at the end of the supply ramp run (V) | 2.7 at least | extracted | 3.3 | 3.0 | 3.6 | powerup |
| enabled supply current (mA) | 1.0 at most (tt) | extracted | 0.817 | | | supply |
| disabled supply current (uA) | 1 at most | extracted | 0.0030 | 0.0026 | 0.0064 | supply |
| input offset, sigma of 10 samples (mV) | reported | extracted | 3.04 | | | offset |
| gain -2: differential gain (V/V) | -2.06 to -1.94 | extracted | -1.9986 | -2.0316 | -1.9601 | func |
| gain -2: THD at 3.0 Vpp, 50 kHz (dB) | -74 at most | extracted | -105.3 | -105.8 | -103.0 | thd |
| gain -2: THD, 10 mismatch samples at tt, worst (dB) | -74 at most | extracted | -104.2 | | | thd |
| gain -2: dynamic range, 10 Hz to 1 MHz (dB) | 82 at least | extracted | 84.6 | 85.6 | 84.0 | noise |
| gain -2: settling of the step from +0.75 to -0.75 V differential to 0.5 mV (ns) | 250 at most | extracted | 95.9 | 106.7 | 84.1 | step |
| gain -2: differential phase margin (deg) | 55 at least | extracted | 85.2 | 89.7 | 81.2 | loop |
| gain -2: common-mode phase margin (deg) | 55 at least | extracted | 69.8 | 74.3 | 64.2 | loop |
| gain -2: wake to 0.5 mV (us) | 5 at most | extracted | 2.99 | 3.59 | 2.73 | wake |
| gain change, settling to 0.5 mV (us) | 1 at most | extracted | 0.102 | 0.114 | 0.091 | gainchange |
| gain change, excursion (mV) | 100 at most | extracted | 16.2 | 15.2 | 18.4 | gainchange |
| gain change settling, 10 mismatch samples at tt, worst (us) | 1 at most | extracted | 0.110 | | | gainchange |
| gain change excursion, 10 mismatch samples at tt, worst (mV) | 100 at most | extracted | 17.1 | | | gainchange |
| model THD against transistor THD, 3.0 Vpp, 50 kHz (dB) | 3 at most | model, extracted | 0.06 | 0.25 | 0.35 | model |
| model THD, 3.0 Vpp, 50 kHz (dB) | | model | -108.8 | -110.9 | -106.3 | model |
| model THD against transistor THD at gain -2 (dB) | 3 at most | model, extracted | 0.01 | 0.03 | 0.24 | model |
| model THD against transistor THD at 5.0 Vpp, overrange (dB) | 3 at most | model, extracted | 0.16 | 2.53 | 1.05 | model |
| model settling against the transistors' (%) | 15 at most | model, extracted | 8.6 | 3.8 | 1.2 | model |
| model differential margin against the transistors' (deg) | 5 at most | model, extracted | 0.81 | 0.76 | 0.86 | model |
| power-on detector, rising trip below 3.0 V less hysteresis (V) | 0 at least | schematic | 0.323 | 0.299 | 0.365 | por_block |
| power-on detector current (uA) | 0.2 at most | schematic | 0.038 | 0.017 | 0.063 | por_block |

The disabled current is taken with the simulator's rshunt (1e12 Ohm from every node to
ground, set in the configuration to help convergence). `make leakage` runs the supply
testbench in both views again without it: the extracted core then reads 0.34 nA at tt
and 3.43 nA at ff_hot, so most of the tt figure is rshunt's (datasheet, "Disabled
current").

The model rows come from the model testbench, which characterises the extracted core in
the macro at each corner, fits the Verilog-A model `model/rolda_ota.va` to it, and runs
both through the thd testbench. The datasheet, [doc/datasheet.rst](doc/datasheet.rst),
gives every row with its source, the model's parameters and the main curves, and
[doc/thd_record.rst](doc/thd_record.rst) gives the model's THD over amplitude (0.3 to
3.0 Vpp) and frequency (10 kHz to 1 MHz) at every corner.

The drawn cells, each a Magic Tcl script in `layout/` built into build/gds by
`make gds`, pass the kit's DRC and LVS (`signoff run signoff/rolda_ota.toml` and
`signoff run signoff/rolda_cmfb.toml`), which also print their areas and the phase
margin of the loop that each one closes.

| cell | size (um) | area (um2) | layout |
|---|---|---|---|
| rolda_ota | 75.80 x 126.39 | 9580 | [doc/rolda_ota_layout.png](doc/rolda_ota_layout.png) |
| rolda_cmfb | 24.92 x 34.67 | 864 | [doc/rolda_cmfb_layout.png](doc/rolda_cmfb_layout.png) |

The core is 10444 um2, over the 0.01 mm2 that the architecture's budget gives it since
the loads and fixed sinks grew for the dynamic range at gain -2 (area is reported, not
bound). The input pair, the folding sinks and the error pair are in
common centroid with dummies at both ends. The error amplifier's diode loads are one
sink unit a side between dummies, because halving them broke their ratio to the sinks
(see the design notes). `layout/rules.py` checks LU.b, that every well and substrate
tie is wired to its supply, and the wide-line spacing rules on both cells. The corner
crossings of supply, temperature and passives are in `doc/crossings.rst`.

## Set-up

```
make            # the GDS, then every testbench at tt with its table; exits non-zero if a run fails, a figure is missing or a row misses, open rows included
make gds        # the drawn cells, from layout/*.tcl into build/gds
make test       # GDS, the layout rule script, pytest, then signoff run on every configuration
make crossings  # the testbenches at the corner crossings, judged by signoff run and written to doc/crossings.rst
make pictures   # the layout pictures in doc/
make thd-record # the model's THD over amplitude and frequency, written to doc/thd_record.*
make figures    # the datasheet's curves in doc/, from the last sign-off run
make results    # the datasheet's table of results, doc/results.rst, from the last sign-off run
make leakage    # the disabled current at tt and ff_hot in both views, with and without the simulator's rshunt
make xschem-netlist  # the xschem top level as a netlist in build/xschem
```

The top level is also drawn in xschem (`xschem/rolda.sch`, with a symbol for each
block, whose SPICE stays hand-written). `tests/test_xschem.py` netlists it in batch
and compares it with `spice/rolda.spice` using netgen.

The project needs `signoff`, the sign-off tool installed on the build machines, as
well as ngspice 45, Magic, OpenVAF, xschem, netgen, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy and the klayout module, and pytest. The plots
(`make thd-record` and `make figures`, outside CI) also need matplotlib. Only a final line of `SIGNOFF PASS` from
`signoff run` means the design is signed off. `SIGNOFF OPEN` means that everything
that failed is on the open list in `signoff/pending`.

## Documents

- `doc/datasheet.rst`: the datasheet, with every row at tt, ss_cold and ff_hot and its source.
- `doc/thd_record.rst`: the model's THD against amplitude and frequency.
- `doc/design_review.rst`: the findings of the design reviews, with their fixes and tests.
- `doc/design_notes.rst`: the design failures met, with cause and fix.
- `doc/crossings.rst`: every row's testbench (all but the model and sequencer testbenches) at the crossings of supply, temperature and passives.
