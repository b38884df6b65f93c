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

Every figure below comes from `signoff run signoff/haalf.toml` (`make signoff`, as `.ci/run` calls it) on the design of commit 28c7ecd, with the kit's corners tt, slow_cold (ss, 1.71 V, -20 C), slow_hot (ss, 1.71 V, 85 C), fast_hot (ff, 1.89 V, 85 C) and fast_cold (ff, 1.89 V, -20 C).
The filter benches (func, tune, pass, thd, noise, startup, latch, power, qloop, model) and the cm bench run the extracted core from `make layout` and `signoff/lpf_core.toml`, with the other blocks as schematics, and the ota bench runs the schematic cell.
`signoff sim` labels every row "on the schematic" even where the core is extracted.
Rows marked pending are listed with their reasons in `signoff/pending`.
The model row compares the Python model with the extracted core, and every other figure is from transistors.
The datasheet (`doc/datasheet.md`, written by `make datasheet` from the same run) holds every row with its margin.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| 10 MHz gain, half scale (dB) | -1 to 1 | -0.13 | -0.10 | -0.08 | -0.18 | -0.21 | met |
| 400 MHz attenuation, half scale (dB) | 20 or more | 48.9 | 48.0 | 48.6 | 50.2 | 48.9 | met |
| fc at vtune 0.25 V, fast range (MHz) | 80 or less | 0.164 | 0.004 | 8.383 | 8.099 | 0.059 | met |
| fc at vtune 0.55 V, fast range (MHz) | 120 or more | 293.1 | 129.6 | 238.7 | 441.8 | 377.1 | met |
| fc at vtune 0.25 V, slow range (MHz) | 20 or less | 0.0431 | 0.0011 | 2.220 | 2.138 | 0.0157 | met |
| fc at vtune 0.55 V, slow range (MHz) | 30 or more | 75.3 | 33.7 | 59.5 | 112.7 | 98.8 | met |
| fc at vtune 0.55 V, stretch (MHz) | 140 or more | 293.1 | 129.6 | 238.7 | 441.8 | 377.1 | stretch, missed at slow_cold |
| passband error to 80 MHz, 20 samples, worst (dB) | 1 or less | 1.67 | 1.95 | 1.53 | 1.34 | 1.52 | out of reach |
| attenuation at 200 MHz, without mismatch (dB) | 20 or more | 25.1 | 24.6 | 24.6 | 25.7 | 25.7 | met |
| attenuation at 200 MHz, 20 samples, worst (dB) | 20 or more | 23.1 | 22.7 | 23.3 | 23.7 | 22.7 | met |
| THD, full scale, 10 MHz, tuned to 100 MHz (dBc) | -34 or less | -44.5 | -46.5 | -47.5 | -40.6 | -38.9 | met |
| THD, full scale, 10 MHz, tuned to 80 and 120 MHz (dBc) | -34 or less | -39.2, -47.4 | -38.9, -50.1 | -44.8, -49.7 | -37.8, -42.9 | -34.07, -42.6 | met |
| dynamic range (dB) | 48 or more |  |  | 48.73 |  |  | met (stretch 52 missed) |
| regulator phase margin, worst of both tune ends and ranges (deg) | 45 or more | 73.4 | 73.8 | 92.7 | 95.2 | 78.4 | met |
| rail settling after the supply ramp (us) | 5 or less | 0.00 | 0.04 | 0.02 | 0.88 | 0.00 | met |
| node common-mode settling (us) | 5 or less | 0.56 | 0.13 | 0.13 | 0.96 | 0.80 | met |
| power, fast range at 100 MHz (mW) | 30 or less | 10.06 |  |  |  |  | met |
| model cutoff against the extracted core, tuned to 100 MHz (%) | 5 or less | 0.101 | 0.316 | 0.251 | 0.039 | 0.120 | met |
| Q loop phase margin, tuned to 80 and 120 MHz (deg) | 45 or more | 70.9, 67.5 | 66.4, 60.9 | 70.6, 68.8 | 83.3, 80.0 | 84.6, 80.2 | met |

The attenuation at 200 MHz is judged both without mismatch (the row stopband_200mhz) and over the 20-sample mismatch run of the passband row, each sample tuned to 100 MHz on its own (our row stopband_200mhz_mismatch), because the specification states it with the mismatch run.
THD is judged without mismatch.
Cell mismatch leaves the second harmonic uncancelled, so on a mismatched sample THD at full scale can be worse than -34 dBc.
The THD row is held at 100 MHz (thd_full_scale) and, by our row thd_full_scale_tune_ends, at 80 MHz and 120 MHz, because the specification names no tune point for it.
It is met at fast_cold's 80 MHz point with 0.07 dB to spare.
The cells there run close to weak inversion, and THD, the fast range at slow_cold's top and the dynamic range at slow_hot trade against each other through the cell's K and the node capacitance (the transconductor note), so all three now sit near their limits.

The passband error without mismatch is 0.28, 0.28, 0.25, 0.34 and 0.33 dB at the five corners.
The row is missed under mismatch in every recorded attempt, and it stands as out of reach with the records of three of them (doc/records/passband_error_1.txt to _3.txt, each the pass bench at the four corners of the lock of that time with 20 samples on one design). The note on passband error under mismatch and the sizing study give the analysis.
All 100 samples tune to 100 MHz.
The model's run of 250 sets of 20 samples at each of the four earlier corners (`make model_mismatch`, on the cell before the pair was widened) puts the median worst of 20 at 1.57, 1.92, 1.41 and 1.18 dB, and 0.4 %, 0 %, 2.8 % and 16.4 % of the sets within 1 dB.

Both stretch rows are missed.
The fast range reaches 129.6 MHz at slow_cold against 140 MHz. Two higher tune laws (17/6 and 31/11 of vtune) reached 154.4 MHz and 145.7 MHz there on an earlier cell, but both put the regulator into dropout at the crossing ff, 1.71 V, 85 C at the top of the tune input, so the law stays 2.8 x vtune (the note "Fast-range stretch against regulator dropout").
The dynamic range is 48.73 dB at slow_hot against the 52 dB stretch, and it is out of reach by the same node-1 analysis as the passband row: the output noise current at a fixed cutoff rises as the square root of g, so 52 dB would need g 2.1 times lower, and g is set by C1, which is all parasitic already.

![Tuned response at the five corners, fast range](doc/response_fast.png)

The plot is drawn by `make datasheet_plots` from the pass bench's nominal runs of the sign-off run (extracted core, no mismatch, tuned to 100 MHz).

The Python model (`haalf/model.py`, the note on the Python model in `doc/model.rst`) agrees with the extracted core on the tuned cutoff to 0.32 % at worst in this run. Its records of passband error, noise and the whole tune input (`make model_parameters`, `make model_tuning`) were made on an earlier cell and are not rerun.

The project's own rows judge the transconductor, the common mode and the Q rail:

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| residual output conductance, Q loop closed, tuned to 80 and 120 MHz (% of g) | -0.5 to 0.5 | 0.13, 0.10 | 0.21, 0.18 | 0.13, 0.09 | 0.14, 0.04 | 0.08, 0.03 | met |
| g spread, 20 samples, sigma/mean (%) | 1.5 or less | 1.43 | 1.65 |  |  |  | out of reach |
| residual spread, 20 samples, sigma (% of g) | 1.5 or less | 2.47 | 2.76 |  |  |  | out of reach |
| common part of the residual, 20 samples, sigma (% of g) | printed | 0.80 | 0.87 |  |  |  | printed |
| common-mode conductance over g | 0.95 or more | 1.063 | 1.000 | 1.000 | 1.144 | 1.166 | met |
| common-mode loop gain through node 4 | 0.9 or less | 0.60 | 0.72 | 0.72 | 0.49 | 0.46 | met |
| vreg ripple at 20 MHz, full scale (mV) | 5 or less | 2.09 | 1.65 | 1.73 | 2.39 | 2.27 | met |
| vreg minus vregq at 20 MHz, full scale (mV) | 1 or less | 0.32 | 0.63 | 0.41 | 0.10 | 0.08 | met |
| recovery from a latched replica at 1.71 V, tuned to 100 MHz (us) | 5 or less |  | 2.02 |  | 1.76 |  | met |
| recovery from a latched replica at 1.71 V, vtune 0.55 V (us) | 5 or less | 1.38 | 1.96 | 1.72 | 1.25 | 1.09 | met |
| Q loop phase margin at the tune ends, vtune 0.25 and 0.55 (deg) | 45 or more | none, 54.5 | none, 58.7 | 92.0, 52.8 | 94.5, 76.6 | none, 65.2 | pending at vtune 0.25 |
| Q loop min abs(1 + T) at the tune ends, vtune 0.25 and 0.55 | 0.5 or more | 0.999, 0.624 | 0.999, 0.607 | 0.976, 0.599 | 0.972, 0.878 | 0.999, 0.782 | met |

"none" means that the bench found no crossover or a wrong sign at its lowest frequency.
The g spread meets 1.5 % at tt and misses it at slow_cold, so the row stays out of reach.
The cell runs every PMOS in fingers of 0.8 um to 0.95 um, where the kit's pfet_01v8 has a lower threshold, and its NMOS at 0.46 um, which lowers K at the same gate area (the transconductor note). Power at tt is 10.06 mW.
The drawn core (`signoff run signoff/lpf_core.toml`) is DRC and LVS clean, 466.7 um x 124.3 um, with 404.6 fF per side at node 1 at tt against 435 fF.

The design notes are in `doc/`: the transconductor and its length table (`doc/ota.rst`), the range switch (`doc/switch.rst`), the regulator (`doc/regulator.rst`), the start-up and power benches (`doc/startup.rst`), the Q rail (`doc/qtune.rst`), the drawn core (`doc/layout.rst`), the transconductor sizing study (`doc/sizing.rst`), the runs at the crossings of the corners, made on the design of commit fe39a78 and not run again (`doc/crossings.rst`), the Python model and its records (`doc/model.rst`), the datasheet (`doc/datasheet.md`), the design review (`doc/design_review.rst`), the out-of-reach records (`doc/records`) and one note for each design failure met so far, among them THD at the low end of the fast range (`doc/failure_thd_low_rail.rst`), the attenuation at 200 MHz under mismatch (`doc/failure_stopband_mismatch.rst`), the Q loop at its off end in the middle of the tune input at slow_cold (`doc/failure_slow_cold_mid_tune.rst`), the stretch attempts (`doc/failure_stretch_dropout.rst`) and the replica resting in its unstable middle state (`doc/failure_replica_middle_state.rst`).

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
