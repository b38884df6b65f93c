# HAALF

HAALF is a fourth-order Butterworth current-mode lowpass channel filter for the baseband of a wideband direct-conversion receiver on SKY130.
It takes a differential current from the mixer and delivers a differential current to the next stage.
Eight identical Nauta inverter transconductors form a leap-frog simulation of a singly terminated ladder, and their regulated supply tunes the cutoff, because an inverter's transconductance follows its rail.
The tune voltage sets vreg = 2.8 x vtune, which puts the cutoff at 100 MHz in the fast range, and the range pin adds capacitance through transmission gates for a 25 MHz range.
A second rail, vregq, feeds the cross-coupled inverters of every cell. qtune sets it from a replica of 16 cells so that the residual output conductance of the cells stays near zero (Nauta's Q tuning).

```
            vdd   vtune                         slow
             |      |                            |
        +----+------+-----+               +------+------+
        |  tunereg        |--- vreg --+   |  rangebuf   |
        |  erramp, pass,  |           |   +------+------+
        |  divider, decap |           v          | en, en_n
        +-----------------+   +---------------+  |
                              | qtune: 16-cell|  |
                              | replica, four |  |
                              | erramps       |  |
                              +-------+-------+  |
                                vreg, | vregq    |
                                      v          v
   iinp  ------>+------------------------------------------+-----> ioutp
   iinn  ------>|  lpf_core: 8 x ota, node capacitors,     |-----> ioutn
                |  range capacitors behind tgate switches  |
                +------------------------------------------+
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V |
| iinp, iinn | input | signal current, full scale 100 uA peak of iinp minus iinn |
| ioutp, ioutn | output | signal current into the next stage |
| slow | input | range bit at vdd level, high selects the 25 MHz range |
| vtune | input | 0.25 V to 0.55 V, vreg = 2.8 x vtune |
| vreg | output | regulated rail, also feeds the next stage's input cell |

## Results

Every figure below comes from `signoff run signoff/haalf.toml` (`make signoff`, and the same figures from its `--release` run) on the design as it stands, with the kit's corners tt, slow_cold (ss, 1.71 V, -20 C), slow_hot (ss, 1.71 V, 85 C) and fast_hot (ff, 1.89 V, 85 C).
The filter benches (func, tune, pass, thd, noise, startup, latch, power, qloop, model) and the cm bench run the extracted core from `make layout` and `signoff/lpf_core.toml`, with the other blocks as schematics, and the ota bench runs the schematic cell.
`signoff sim` labels every row "on the schematic" even where the core is extracted.
Rows marked pending are listed with their reasons in `signoff/pending`.
The model row compares the Python model with the extracted core, and every other figure is from transistors.
The datasheet (`doc/datasheet.md`, written by `make datasheet` from the same run) holds every row with its margin.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| 10 MHz gain, half scale (dB) | -1 to 1 | -0.02 | -0.27 | 0.11 | -0.19 | met |
| 400 MHz attenuation, half scale (dB) | 20 or more | 48.3 | 47.1 | 48.3 | 49.6 | met |
| fc at vtune 0.25 V, fast range (MHz) | 80 or less | 0.10 | 0.003 | 0.15 | 3.3 | met |
| fc at vtune 0.55 V, fast range (MHz) | 120 or more | 383 | 135.2 | 320 | 614 | met |
| fc at vtune 0.25 V, slow range (MHz) | 20 or less | 0.007 | 0.0008 | 0.04 | 0.89 | met |
| fc at vtune 0.55 V, slow range (MHz) | 30 or more | 99.4 | 35.7 | 80.0 | 156.8 | met |
| fc at vtune 0.55 V, stretch (MHz) | 140 or more | 383 | 135.2 | 320 | 614 | stretch, missed at slow_cold |
| passband error to 80 MHz, 20 samples, worst (dB) | 1 or less | 1.70 | 2.08 | 1.74 | 1.44 | out of reach |
| attenuation at 200 MHz (dB) | 20 or more | 25.1 | 24.7 | 24.7 | 25.7 | met |
| THD, full scale, 10 MHz (dBc) | -34 or less | -42.4 | -44.6 | -51.0 | -40.4 | met |
| dynamic range (dB) | 48 or more | | | 49.5 | | met (stretch 52 missed) |
| regulator phase margin, worst of both tune ends and ranges (deg) | 45 or more | 95.2 | 100.0 | 92.1 | 94.1 | met |
| rail settling after the supply ramp (us) | 5 or less | 0 | 0.05 | 0.02 | 0.95 | met |
| node common-mode settling (us) | 5 or less | 0.24 | 0.14 | 0.05 | 0.86 | met |
| power, fast range at 100 MHz (mW) | 30 or less | 7.86 | | | | met |
| model cutoff against the extracted core, tuned to 100 MHz (%) | 5 or less | 0.002 | 0.67 | 0.48 | 0.45 | met |
| Q loop phase margin, tuned to 80 and 120 MHz (deg) | 45 or more | 90.3, 89.5 | 89.3, 88.6 | 89.2, 88.2 | none, none | pending at fast_hot |

The passband error without mismatch is 0.17, 0.61, 0.21 and 0.34 dB at the four corners.
The row is missed under mismatch in every recorded attempt, and it stands as out of reach with the records of three of them (doc/records/passband_error_1.txt to _3.txt, each the pass bench at the four corners with 20 samples on one design). The note on passband error under mismatch and the sizing study give the analysis.
The model's run of 250 sets of 20 samples at each corner (`make model_mismatch`) puts the median worst of 20 at 1.57, 1.92, 1.41 and 1.18 dB, and 0.4 %, 0 %, 2.8 % and 16.4 % of the sets within 1 dB.

Both stretch rows are missed.
The fast range reaches 135.2 MHz at slow_cold against 140 MHz. Two higher tune laws (17/6 and 31/11 of vtune) reached 154.4 MHz and 145.7 MHz there, but both put the regulator into dropout at the crossing ff, 1.71 V, 85 C at the top of the tune input, so the law stays 2.8 x vtune (the note "Fast-range stretch against regulator dropout").
The dynamic range is 49.46 dB at slow_hot against the 52 dB stretch, and it is out of reach by the same node-1 analysis as the passband row: the output noise current at a fixed cutoff rises as the square root of g, so 52 dB would need g 1.8 times lower, and g is set by C1, which is all parasitic already.

![Tuned response at the four corners, fast range](doc/response_fast.png)

The plot is drawn by `make datasheet_plots` from the pass bench's nominal runs of the sign-off run (extracted core, no mismatch, tuned to 100 MHz).

The Python model (`haalf/model.py`, the note on the Python model in `doc/model.rst`) agrees with the extracted core on the tuned cutoff to 0.67 % at worst, on the passband error without mismatch to 0.07 dB and on the output noise to 0.3 %, and over the whole tune input in both ranges at the four corners to 3.9 % (`make model_tuning`).

The project's own rows judge the transconductor, the common mode and the Q rail:

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| residual output conductance, Q loop closed (% of g) | -0.5 to 0.5 | -0.19 | 1.05 | -0.34 | -0.19 | pending at slow_cold |
| g spread, 20 samples, sigma/mean (%) | 1.5 or less | 1.60 | 1.89 | | | pending |
| residual spread, 20 samples, sigma (% of g) | 1.5 or less | 2.01 | 2.23 | | | pending |
| common part of the residual, 20 samples, sigma (% of g) | printed | 1.09 | 0.96 | | | printed |
| common-mode conductance over g | 0.95 or more | 1.01 | 0.950 | 0.955 | 1.08 | met |
| common-mode loop gain through node 4 | 0.9 or less | 0.69 | 0.86 | 0.84 | 0.57 | met |
| vreg ripple at 20 MHz, full scale (mV) | 5 or less | 2.94 | 2.17 | 2.58 | 3.32 | met |
| vreg minus vregq at 20 MHz, full scale (mV) | 1 or less | 0.39 | 0.62 | 0.61 | 0.04 | met |
| recovery from a latched replica at 1.71 V (us) | 5 or less | | 1.46 | | 1.85 | met |
| Q loop phase margin at the tune ends, vtune 0.55 and 0.25 (deg) | 45 or more | 87.0, none | 88.8, none | 89.8, 110.4 | 88.3, none | pending at vtune 0.25 |

The Q loop margins come from the qloop bench in the release run (`signoff run signoff/haalf.toml --release`, extracted core). "none" means that the bench found no crossover or a wrong sign at its lowest frequency. At fast_hot the Q loop is at its fully-on end at the filter's 80 MHz and 120 MHz rails, so its gain stays under one there.
The drawn core (`signoff run signoff/lpf_core.toml`) is DRC and LVS clean, 326.1 um x 129.0 um, with 376.8 fF per side at node 1 at tt against 435 fF.

The design notes are in `doc/`: the transconductor and its length table (`doc/ota.rst`), the range switch (`doc/switch.rst`), the regulator (`doc/regulator.rst`), the start-up and power benches (`doc/startup.rst`), the Q rail (`doc/qtune.rst`), the drawn core (`doc/layout.rst`), the transconductor sizing study (`doc/sizing.rst`), the runs at the crossings of the corners (`doc/crossings.rst`), the Python model and its records (`doc/model.rst`), the datasheet (`doc/datasheet.md`), the design review (`doc/design_review.rst`), the out-of-reach records (`doc/records`) and one note for each design failure met so far, among them the Q loop at its off end in the middle of the tune input at slow_cold (`doc/failure_slow_cold_mid_tune.rst`) and the stretch attempts (`doc/failure_stretch_dropout.rst`).

## Set up and run

On a fresh machine with the tools below, from the project's root:

```
make setup
make signoff
```

`make setup` installs the Python packages of `requirements.txt`, and `make signoff` runs `signoff run` on each configuration in `signoff/`.
The tests of the measurement code run with `make test`.
`bash .ci/run` does all three in the order CI uses, installs the system packages it needs, and prints the pending list and the time of the run.

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3.11 with numpy, scipy, control, matplotlib and pytest, and the sign-off command `signoff`.
`signoff` judges every row of the specification at every corner, with mismatch samples where the row asks for them, and plants the faults listed in the configuration.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: ota, tgate, rangebuf, erramp, qtune, lpf_core, tunereg, haalf |
| benches | ngspice decks and the Python command benches that tune to 100 MHz first |
| haalf | measurement code (raw-file reader, cutoff, passband error, THD, noise, tuning search, testbench), the ladder's node equations, the Python model and the block readings that feed it |
| sweeps | design sweeps and records that are run by hand (`make sweeps`, `make sizing`, `make node_caps`, `make crossings`, `make model_parameters`, `make model_spreads`, `make model_mismatch`, `make model_tuning`, `make datasheet_plots`, `make datasheet`) and feed the notes in doc |
| layout | the drawing script of lpf_core (`make layout`), which writes build/gds/lpf_core.gds for DRC, LVS and extraction |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, the datasheet and its plots, and the model's parameter sets, spreads and tuning record in doc/model (generated by sweeps/model_records.py) |
| tests | tests of the measurement code and the model, their inputs in tests/cases and the planted faults in tests/faults (range enables crossed, diode loads at the pair's size) |
