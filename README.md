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

Every figure below comes from `signoff run signoff/haalf.toml` (`make signoff`, as `.ci/run` calls it, run on a clean clone of commit 150fcc4), with the kit's corners tt, slow_cold (ss, 1.71 V, -20 C), slow_hot (ss, 1.71 V, 85 C), fast_hot (ff, 1.89 V, 85 C) and fast_cold (ff, 1.89 V, -20 C).
The filter benches (func, tune, pass, thd, noise, startup, latch, power, qloop, model) and the cm bench run the extracted core from `make layout` and `signoff/lpf_core.toml`, with the other blocks as schematics, and the ota bench runs the schematic cell.
`signoff sim` labels every row "on the schematic" even where the core is extracted.
Rows marked pending are listed with their reasons in `signoff/pending`.
The model row compares the Python model with the extracted core, and every other figure is from transistors.
The datasheet (`doc/datasheet.md`, written by `make datasheet` from the same run) holds every row with its margin.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| 10 MHz gain, half scale (dB) | -1 to 1 | -0.02 | 0.09 | 0.06 | -0.10 | -0.18 | met |
| 400 MHz attenuation, half scale (dB) | 20 or more | 48.3 | 47.3 | 48.3 | 49.7 | 47.9 | met |
| fc at vtune 0.25 V, fast range (MHz) | 80 or less | 0.115 | 0.003 | 0.196 | 3.342 | 0.043 | met |
| fc at vtune 0.55 V, fast range (MHz) | 120 or more | 372.3 | 133.0 | 310.9 | 596.5 | 482.9 | met |
| fc at vtune 0.25 V, slow range (MHz) | 20 or less | 0.2766 | 0.0008 | 0.0527 | 0.9175 | 0.0115 | met |
| fc at vtune 0.55 V, slow range (MHz) | 30 or more | 97.8 | 35.7 | 79.2 | 154.7 | 129.0 | met |
| fc at vtune 0.55 V, stretch (MHz) | 140 or more | 372.3 | 133.0 | 310.9 | 596.5 | 482.9 | stretch, missed at slow_cold |
| passband error to 80 MHz, 20 samples, worst (dB) | 1 or less | 1.66 | 2.01 | 1.65 | 1.59 | 1.78 | out of reach |
| attenuation at 200 MHz (dB) | 20 or more | 25.1 | 24.7 | 24.7 | 25.7 | 25.7 | met |
| THD, full scale, 10 MHz (dBc) | -34 or less | -40.9 | -37.7 | -47.8 | -41.7 | -36.7 | met |
| dynamic range (dB) | 48 or more |  |  | 49.45 |  |  | met (stretch 52 missed) |
| regulator phase margin, worst of both tune ends and ranges (deg) | 45 or more | 89.5 | 77.6 | 92.4 | 93.7 | 81.2 | met |
| rail settling after the supply ramp (us) | 5 or less | 0.00 | 0.06 | 0.02 | 0.90 | 0.00 | met |
| node common-mode settling (us) | 5 or less | 0.58 | 0.16 | 0.14 | 0.96 | 0.80 | met |
| power, fast range at 100 MHz (mW) | 30 or less | 9.38 |  |  |  |  | met |
| model cutoff against the extracted core, tuned to 100 MHz (%) | 5 or less | 0.002 | 0.627 | 0.443 | 0.415 | 0.582 | met |
| Q loop phase margin, tuned to 80 and 120 MHz (deg) | 45 or more | 68.6, 64.8 | 63.9, 57.0 | 69.0, 68.0 | 78.3, 72.1 | 84.5, 75.0 | met |

The passband error without mismatch is 0.25, 0.25, 0.18, 0.30 and 0.37 dB at the five corners.
The row is missed under mismatch in every recorded attempt, and it stands as out of reach with the records of three of them (doc/records/passband_error_1.txt to _3.txt, each the pass bench at the four corners of the lock of that time with 20 samples on one design). The note on passband error under mismatch and the sizing study give the analysis.
All 100 samples tune to 100 MHz with the third Q rail attempt.
The model's run of 250 sets of 20 samples at each of the four earlier corners (`make model_mismatch`, on the cell before the pair was widened) puts the median worst of 20 at 1.57, 1.92, 1.41 and 1.18 dB, and 0.4 %, 0 %, 2.8 % and 16.4 % of the sets within 1 dB.

Both stretch rows are missed.
The fast range reaches 133.0 MHz at slow_cold against 140 MHz. Two higher tune laws (17/6 and 31/11 of vtune) reached 154.4 MHz and 145.7 MHz there on the earlier cell, but both put the regulator into dropout at the crossing ff, 1.71 V, 85 C at the top of the tune input, so the law stays 2.8 x vtune (the note "Fast-range stretch against regulator dropout").
The dynamic range is 49.45 dB at slow_hot against the 52 dB stretch, and it is out of reach by the same node-1 analysis as the passband row: the output noise current at a fixed cutoff rises as the square root of g, so 52 dB would need g 1.8 times lower, and g is set by C1, which is all parasitic already.

![Tuned response at the five corners, fast range](doc/response_fast.png)

The plot is drawn by `make datasheet_plots` from the pass bench's nominal runs of the sign-off run (extracted core, no mismatch, tuned to 100 MHz).

The Python model (`haalf/model.py`, the note on the Python model in `doc/model.rst`) agrees with the extracted core on the tuned cutoff to 0.63 % at worst in this run. Its records of passband error, noise and the whole tune input (`make model_parameters`, `make model_tuning`) were made on the cell before the pair was widened and are not rerun.

The project's own rows judge the transconductor, the common mode and the Q rail:

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| residual output conductance, Q loop closed, tuned to 80 and 120 MHz (% of g) | -0.5 to 0.5 | -0.05, -0.02 | 0.15, 0.18 | -0.05, -0.03 | -0.16, -0.17 | -0.12, -0.06 | met |
| g spread, 20 samples, sigma/mean (%) | 1.5 or less | 1.82 | 2.09 |  |  |  | out of reach |
| residual spread, 20 samples, sigma (% of g) | 1.5 or less | 2.80 | 3.17 |  |  |  | out of reach |
| common part of the residual, 20 samples, sigma (% of g) | printed | 0.81 | 0.89 |  |  |  | printed |
| common-mode conductance over g | 0.95 or more | 1.008 | 0.958 | 0.952 | 1.079 | 1.104 | met |
| common-mode loop gain through node 4 | 0.9 or less | 0.70 | 0.83 | 0.85 | 0.56 | 0.53 | met |
| vreg ripple at 20 MHz, full scale (mV) | 5 or less | 2.62 | 2.20 | 2.34 | 2.89 | 2.65 | met |
| vreg minus vregq at 20 MHz, full scale (mV) | 1 or less | 0.39 | 0.73 | 0.57 | 0.20 | 0.09 | met |
| recovery from a latched replica at 1.71 V, tuned to 100 MHz (us) | 5 or less |  | 2.07 |  | 1.71 |  | met |
| recovery from a latched replica at 1.71 V, vtune 0.55 V (us) | 5 or less | 1.39 | 2.03 | 1.73 | 1.03 | 1.03 | met |
| Q loop phase margin at the tune ends, vtune 0.25 and 0.55 (deg) | 45 or more | none, 48.6 | none, 53.8 | 96.2, 49.7 | 109.8, 45.7 | none, 49.8 | pending at vtune 0.25 |
| Q loop min abs(1 + T) at the tune ends, vtune 0.25 and 0.55 | 0.5 or more | 1.000, 0.530 | 1.000, 0.547 | 0.983, 0.543 | 0.983, 0.556 | 1.000, 0.571 | met |

"none" means that the bench found no crossover or a wrong sign at its lowest frequency.
The Q rail's third attempt (the note on Q rail sensing, and the design review's findings on the Q control window) widens the PMOS halves of the cross-coupled pair to 10.1 um, holds the sensing string's centre at the trip point, removes the replica's latched and middle states with a latch breaker, holds the rail difference with a 2 mA bleed through the series device, and gives the frequency-tuning master its own Q rail (`vregqm`, not loaded yet). Power at tt rose from 7.86 mW to 9.38 mW with it.
The drawn core (`signoff run signoff/lpf_core.toml`) is DRC and LVS clean, 326.8 um x 129.0 um, with 384.1 fF per side at node 1 at tt against 435 fF.

The design notes are in `doc/`: the transconductor and its length table (`doc/ota.rst`), the range switch (`doc/switch.rst`), the regulator (`doc/regulator.rst`), the start-up and power benches (`doc/startup.rst`), the Q rail (`doc/qtune.rst`), the drawn core (`doc/layout.rst`), the transconductor sizing study (`doc/sizing.rst`), the runs at the crossings of the corners (`doc/crossings.rst`), the Python model and its records (`doc/model.rst`), the datasheet (`doc/datasheet.md`), the design review (`doc/design_review.rst`), the out-of-reach records (`doc/records`) and one note for each design failure met so far, among them the Q loop at its off end in the middle of the tune input at slow_cold (`doc/failure_slow_cold_mid_tune.rst`) the stretch attempts (`doc/failure_stretch_dropout.rst`) and the replica resting in its unstable middle state (`doc/failure_replica_middle_state.rst`).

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
