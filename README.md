# HAALF

HAALF is a fourth-order Butterworth current-mode lowpass channel filter for the baseband of a wideband direct-conversion receiver on SKY130.
It takes a differential current from the mixer and delivers a differential current to the next stage.
Eight identical Nauta inverter transconductors form a leap-frog simulation of a singly terminated ladder, and their regulated supply tunes the cutoff, because an inverter's transconductance follows its rail.
The tune voltage sets vreg = 2.8 x vtune, which puts the cutoff at 100 MHz in the fast range, and the range pin adds capacitance through transmission gates for a 25 MHz range.

```
            vdd   vtune                         slow
             |      |                            |
        +----+------+-----+               +------+------+
        |  tunereg        |--- vreg ---+  |  rangebuf   |
        |  erramp, pass,  |            |  +------+------+
        |  divider, decap |            |         | en, en_n
        +-----------------+            v         v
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

Every figure below comes from `signoff run signoff/haalf.toml` on the schematic (transistors with junction areas and estimated wire loads, no layout yet), with the kit's corners tt, slow_cold (ss, 1.71 V, -20 C), slow_hot (ss, 1.71 V, 85 C) and fast_hot (ff, 1.89 V, 85 C).
Nothing here is extracted or from the model, which is not built yet.
Rows marked pending are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| 10 MHz gain, half scale (dB) | -1 to 1 | 0.17 | 1.36 | 1.24 | -1.75 | met at tt, pending at the others |
| 400 MHz attenuation, half scale (dB) | 20 or more | 47.8 | 47.4 | 48.8 | 47.7 | met |
| fc at vtune 0.25 V, fast range (MHz) | 80 or less | 0.01 | 0.0003 | 0.09 | 3.7 | met |
| fc at vtune 0.55 V, fast range (MHz) | 120 or more | 412 | 150.0 | 355 | 628 | met |
| fc at vtune 0.25 V, slow range (MHz) | 20 or less | 0.003 | 0.0001 | 0.02 | 0.96 | met |
| fc at vtune 0.55 V, slow range (MHz) | 30 or more | 103 | 38.7 | 87 | 154 | met |
| fc at vtune 0.55 V, stretch (MHz) | 140 or more | 412 | 150.0 | 355 | 628 | stretch, met |
| passband error to 80 MHz, 20 samples, worst (dB) | 1 or less | 1.64 | 3.74 | 3.11 | 2.85 | pending |
| attenuation at 200 MHz (dB) | 20 or more | 24.9 | 24.4 | 24.5 | 25.1 | met |
| THD, full scale, 10 MHz (dBc) | -34 or less | -36.0 | -37.0 | -35.6 | -35.5 | met |
| dynamic range (dB) | 48 or more | | | 48.9 | | met (stretch 52 missed) |
| regulator phase margin, worst of both tune ends and ranges (deg) | 45 or more | 77.0 | 80.3 | 73.5 | 81.6 | met |
| rail settling after the supply ramp (us) | 5 or less | 0 | 0 | 0.02 | 0.95 | met |
| node common-mode settling (us) | 5 or less | 0 | 0 | 0.02 | 0 | met |
| power, fast range at 100 MHz (mW) | 30 or less | 1.41 | | | | met |
| model cutoff agreement (%) | 5 or less | | | | | pending, no model yet |

![Tuned response at the four corners](doc/response.png)

The plot comes from `python3 sweeps/plot_response.py` (schematic, no mismatch, tuned to 100 MHz and to 25 MHz at each corner).
Its passband errors to 0.8 fc without mismatch are 0.46 dB at tt and 2.00 dB to 2.22 dB at the other corners in the fast range, and 0.36 dB at tt and 1.68 dB to 2.25 dB in the slow range.
The offsets in the passband are the residual output conductance of the cells, which moves with the process corner.

The project's own rows judge the transconductor and the common mode:

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| residual output conductance (% of g) | -0.5 to 0.5 | -1.03 | -4.31 | -3.88 | 4.21 | pending |
| g spread, 20 samples, sigma/mean (%) | 1.5 or less | 2.28 | 2.61 | | | pending |
| residual spread, 20 samples, sigma (% of g) | 1.5 or less | 2.33 | 2.66 | | | pending |
| common-mode conductance over g | 0.95 or more | 1.05 | 1.01 | 1.01 | 1.11 | met |
| common-mode loop gain through node 4 | 0.9 or less | 0.62 | 0.69 | 0.69 | 0.53 | met |
| vreg ripple at 20 MHz, full scale (mV) | 5 or less | 12.3 | 14.5 | 13.4 | 8.8 | pending |

The design notes are in `doc/`: the transconductor and its length table (`doc/ota.rst`), the range switch (`doc/switch.rst`), the regulator (`doc/regulator.rst`), the start-up and power benches (`doc/startup.rst`), the transconductor sizing study (`doc/sizing.rst`), the design review (`doc/design_review.rst`) and one note for each design failure met so far.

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
SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this first cut.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: ota, tgate, rangebuf, erramp, lpf_core, tunereg, haalf |
| benches | ngspice decks and the Python command benches that tune to 100 MHz first |
| haalf | measurement code: raw-file reader, cutoff, passband error, THD, noise, tuning search, testbench |
| sweeps | design sweeps that are run by hand (`make sweeps`, `make sizing`) and feed the notes in doc |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurement code, their inputs in tests/cases and the planted faults in tests/faults |
