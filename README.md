# ROLDA

ROLDA is a fully differential, inverting unity-gain ADC driver macro for 3.3 V
microcontrollers on IHP SG13G2, built from sg13_hv MOS, rppd resistors and cap_cmim
capacitors. It runs from 3.0 to 3.6 V over -40 to 85 C on about 0.82 mA (schematic,
supply testbench at tt, see Results) and drives 3.0 Vpp differential into 2 pF per
side. A power-down pin stops every bias current and shorts the outputs together. On
wake a sequencer raises the bias in a fixed order and releases the cascode gates
through an rppd and cap_cmim low-pass, so the amplifier's sources start at their
operating points.

```
            Rin 9k                      Rf 10k (Cf 0.25p)
 inp ──────/\/\/──┬───────────────────/\/\/──────────┐
                  │ sumn   ┌──────────────────┐      │
                  └────────┤- rolda_ota    +o ├──────┴──────┬── outp
                  ┌────────┤+              -o ├──────┬──────│─┬ outn
                  │ sump   └─┬──────┬───────┬─┘      │      │ │
 inn ──────/\/\/──┴──────────│──────│───────│──/\/\/─┘   rolda_outsw (short in power-down)
            Rin 9k           │      │       │   Rf 10k      │ │
                 vbn vbp1 vbpo  vbnc vbpc   │ vcmfb     rolda_cmsense (2 x 150k || 0.3p)
                  rolda_bias ┘ rolda_cbias  └ rolda_cmfb ◄── vsense, vocm
 ibias ──► rolda_bias ◄── bias_on    rolda_cbias ◄── casc_on    ota_on ──► ota, cmfb, outsw
 en ─────► rolda_seq ──► bias_on, casc_on, ota_on (and complements)
```

The amplifier is a folded cascode with a PMOS input pair and a class-A NMOS second
stage, Miller-compensated with cap_cmim and a nulling rppd. Common-mode feedback
senses the outputs through 150 kOhm rppd resistors into a degenerated PMOS error pair
that sets part of the folding sinks. The gain network is 9 kOhm plus the 1 kOhm source
in, and 10 kOhm back, on each side.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, and ground |
| inp, inn | input | differential input through the internal 9 kOhm resistors, each driven from 1 kOhm |
| outp, outn | output | outp - outn = -(inp - inn), 2 pF load each |
| vocm | input | output common mode, 1.4 V, a MOS gate |
| en | input | enable, active high, Schmitt input |
| ibias | input | 10 uA into the pin, also in power-down |

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire
loads), from the run `signoff run signoff/rolda.toml` on these sources (its figures are
in build/signoff/rolda/spec/values.csv), at the corner named. `make`, or
`signoff sim signoff/rolda.toml BENCH --corner CORNER`, reruns one testbench. Nothing
is extracted yet. Rows marked open miss their limit and are listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|---|
| differential gain (V/V) | -1.03 to -0.97 | -0.9994 | -1.0077 | -0.9896 | func |
| THD at 3.0 Vpp, 50 kHz (dB) | -74 at most | -108.5 | -110.9 | -105.4 | thd |
| THD, 10 mismatch samples at tt, worst (dB) | -74 at most | -107.2 | | | thd |
| dynamic range, 10 Hz to 1 MHz (dB) | 82 at least | 86.8 | 87.8 | 86.1 | noise |
| output noise (uV rms) | | 48.5 | 43.1 | 52.3 | noise |
| settling of a 1.5 V step to 0.5 mV (ns) | 250 at most | 55.6 | 65.8 | 55.4 | step |
| differential phase margin (deg) | 55 at least | 76.1 | 80.6 | 72.2 | loop |
| common-mode phase margin (deg) | 55 at least | 71.7 | 75.9 | 66.2 | loop |
| wake to 0.5 mV (us) | 5 at most | 2.47 | 3.04 | 2.17 | wake |
| cascode filter time constant (us) | 0.6 at most | 0.418 | 0.462 | 0.372 | wake |
| least saturation margin of the OTA sources after ota_on (mV) | 0 at least | 61 | 39 | 53 | wake |
| output excursion on wake (mV), open | 100 at most | 299 | 314 | 453 | wake |
| output excursion after short en pulses (mV), open | 100 at most | 405 | 433 | 382 | enable |
| settling after short en pulses to 0.5 mV (us) | 5 at most | 2.45 | 3.14 | 2.16 | enable |
| output common mode after a 10 us supply ramp, error (mV) | 20 at most | 2.5 | 5.6 | 2.0 | powerup |
| enabled supply current (mA) | 1.0 at most (tt) | 0.817 | 0.807 | 0.827 | supply |
| disabled supply current (uA) | 1 at most | 0.0012 | 0.0011 | 0.0044 | supply |
| input offset, sigma of 10 samples (mV) | reported | 3.23 | | | offset |

## Set-up

```
make          # the main testbenches at tt, with their table of results
make test     # pytest, then signoff run on every configuration in signoff/
```

The project needs `signoff`, the sign-off tool installed on the build machines, as
well as ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and scipy,
and pytest. Only a final line of `SIGNOFF PASS` from `signoff run` means the design is
signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in
`signoff/pending`.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews, with their fixes and tests.
- `doc/design_notes.rst`: the design failures met, with cause and fix.
