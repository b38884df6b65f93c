Transconductor sizing
=====================

Node 1 of the ladder has no capacitor of its own.
Its capacitance per side is made of the inputs and outputs of the three cells on it (xdamp, x21 and x12), the off range switches, the drawn wiring and the mixer pin, and C1 = 0.3827 g / (2 pi 100 MHz) then sets the g of every cell.
A larger ota cell lowers the mismatch spread of g and of the residual output conductance, but it raises node 1, so g, the output noise and the node-1 limit of 435 fF per side move with it.
A smaller cell does the opposite and loses headroom at the top of the rail.

We ran candidate cells of other gate areas, NMOS lengths and PMOS widths on transistors, took node 1, g, noise, distortion and spread from those runs, and carried the spread through the ladder equations (haalf/ladder.py) to the worst of 20 samples of passband error.
cells/ota.spice is not changed by this study.
The study's base cell is the drawn cell of that time, with two fingers a device, kept in sweeps/sizing_cell.spice.
The present cell splits its PMOS into narrow fingers (the transconductor note), and the study was not run again on it.

Candidates
----------

The drawn cell (g1 14 um, NMOS L 0.35 um, PMOS L 0.15 um, g3 and g6 8.1 um) comes first.
The other candidates scale g2, g4 and g5 with g1 and keep the drawn ratios.
A name gives the g1 NMOS width and length (w14_ln042 is 14 um at 0.42 um), and _p15 marks a PMOS 1.5 times as wide as the NMOS of its inverter.
The PMOS stays at 0.15 um, because a longer one puts the slow_cold threshold sum over the top rail.
Every device keeps nf=2 and the junction areas of two fingers with a shared drain.

g3 and g6 of a new candidate are sized from its own plain cancellation, the pair width at which the residuals at slow_cold and fast_hot with vregq = vreg centre on zero.
They are made 10 % wider than that, so the Q loop only ever lowers vregq.
For the drawn widths this rule gives 8.32 um against the 8.1 um drawn (plain cancellation at 7.57 um, 0.541 of g1), and the two cells give the same figures (rows drawn and w14_ln035).

Method
------

Every transistor figure comes from ``python3 sweeps/sizing.py`` (``make sizing``), which writes its own decks with the kit models and the schematic cell.

- Node 1 and g.
  Three cells wired as xdamp, x21 and x12 are driven at 100 MHz for their share of node 1 per side.
  The drawn wiring of 49.6 fF, the 100 fF mixer pin and 16.3 fF for each off switch unit are added, and g is the fixed point of C1 = 0.3827 g / (2 pi 100 MHz), with vreg searched for that g and vregq for a zero residual.
  One switch unit keeps its on-resistance up to a g of 0.634 mS, so a candidate that needs more g gets a second unit and 16.3 fF more.
  For the drawn cell the sum comes within 1.0 fF of the extracted node1 reading at tt (376.8 fF, which reads 2 fF low at 2 GHz).
- Spread.
  Twenty cells in one deck (seed 20261223) at tt and slow_cold, with vreg set for their mean g and vregq for their mean residual, give the sigma of g over its mean and the sigma of the residual in % of g.
  The Q rail is an ideal source here, so this is the spread of the cells alone, and the model adds the common part from qtune.
  A deck of 100 cells (seed 20261224) at the same rails gives the same figures with less sampling error.
- Headroom.
  This is g at vreg = 1.54 V at slow_cold over the tuned g at tt.
  We ask for 1.3 or more, because a ratio of 1.27 reached only 120.8 MHz at slow_cold (the note "Dynamic range short of 48 dB").
- Dynamic range.
  It is scaled from the noise bench of the drawn core by the cell's g and gamma at slow_hot, DR = 49.49 dB - 10 log10(g gamma / (g gamma of the drawn cell)).
  gamma comes from .noise of one cell at 10 MHz.
  The room for node-1 wiring is the capacitance per side that could still be added before the range falls to 48 dB.
- THD.
  The cell's HD3 comes from its DC transfer at fast_hot, read at plus and minus the full-scale input swing (50 uA over g per side) and at half of it.
  The filter's THD is the thd bench figure of the drawn core (-36.1 dBc at fast_hot) moved by the candidate's HD3 less that of the drawn cell, and the margin is taken against -34 dBc.
- Passband error.
  The ladder model is built from the candidate's tt figures: g, Cin and Cout of the cell, node 1 as found above, C2 to C4 sized for the tuned g, 28.1 fF of drawn wiring at the output and the nominal residual of -0.18 % of g common to every cell.
  Each cell draws its g and residual from the larger of the tt and slow_cold spreads, and each sample draws one common residual for all its cells, 1.31 % of g (qtune now) or 0.5 % (its budget).
  The table gives the median over 200 sets of the worst of 20 samples, every sample tuned to 100 MHz, and in parentheses the share of sets whose 20 samples all stay within 1 dB.

Every ladder prediction in this note was made before the ladder equations counted the capacitive current of the next-stage load cell (its Cin and Cout) in Iout, a change that came with the model of the note "Python model", and none has been run again since.
This covers the passband error table, the spread needed, the figures of the choice and the model figures under Drawn cell on its benches.
The transistor figures of each candidate that feed the ladder (g, Cin, Cout and node 1) were not kept, so a rerun of the predictions needs the transistor sweep again, and that was not done.

Results
-------

Each table gives tt / slow_cold where a cell holds two figures.

Generated by sweeps/sizing.py (schematic ota cells, kit models, 20 mismatch samples with seed 20261223, 100 cells with seed 20261224, 200 model sets of 20 samples).

Cell, node 1 and rail:

.. list-table::
   :header-rows: 1

   * - Cell
     - g1 NMOS / PMOS W (um)
     - NMOS L (um)
     - g1 gate area NMOS / PMOS (um2)
     - g3, g6 NMOS W (um)
     - node 1 per side, tt (fF)
     - node-1 switch units
     - tuned g, tt (mS)
     - vreg tt / slow_cold (V)
     - headroom at 1.54 V
   * - drawn
     - 14 / 14
     - 0.35
     - 4.9 / 2.1
     - 8.1
     - 378
     - 1
     - 0.621
     - 1.285 / 1.490
     - 1.51
   * - w14_ln035
     - 14 / 14
     - 0.35
     - 4.9 / 2.1
     - 8.32
     - 380
     - 1
     - 0.624
     - 1.286 / 1.491
     - 1.49
   * - w10_ln035
     - 10 / 10
     - 0.35
     - 3.5 / 1.5
     - 5.9
     - 319
     - 1
     - 0.525
     - 1.315 / 1.516
     - 1.21
   * - w16_ln035
     - 16 / 16
     - 0.35
     - 5.6 / 2.4
     - 9.5
     - 427
     - 2
     - 0.701
     - 1.285 / 1.490
     - 1.51
   * - w17_ln035
     - 17 / 17
     - 0.35
     - 5.9 / 2.5
     - 10.08
     - 442
     - 2
     - 0.725
     - 1.282 / 1.487
     - 1.54
   * - w20_ln035
     - 20 / 20
     - 0.35
     - 7.0 / 3.0
     - 11.72
     - 485
     - 2
     - 0.797
     - 1.275 / 1.481
     - 1.64
   * - w14_ln042
     - 14 / 14
     - 0.42
     - 5.9 / 2.1
     - 8.33
     - 415
     - 2
     - 0.681
     - 1.299 / 1.501
     - 1.36
   * - w12_ln050
     - 12 / 12
     - 0.5
     - 6.0 / 1.8
     - 7.15
     - 385
     - 1
     - 0.631
     - 1.320 / 1.518
     - 1.19
   * - w14_ln050
     - 14 / 14
     - 0.5
     - 7.0 / 2.1
     - 8.34
     - 437
     - 2
     - 0.716
     - 1.312 / 1.510
     - 1.25
   * - w10_ln070
     - 10 / 10
     - 0.7
     - 7.0 / 1.5
     - 5.98
     - 408
     - 2
     - 0.670
     - 1.378 / 1.565
     - 0.86
   * - w12_ln035_p15
     - 12 / 18
     - 0.35
     - 4.2 / 2.7
     - 7.28
     - 381
     - 1
     - 0.626
     - 1.283 / 1.488
     - 1.53
   * - w14_ln035_p15
     - 14 / 21
     - 0.35
     - 4.9 / 3.1
     - 8.24
     - 430
     - 2
     - 0.705
     - 1.277 / 1.483
     - 1.60
   * - w15_ln040
     - 15 / 15
     - 0.4
     - 6.0 / 2.2
     - 8.92
     - 426
     - 2
     - 0.699
     - 1.293 / 1.496
     - 1.42
   * - w14_ln045
     - 14 / 14
     - 0.45
     - 6.3 / 2.1
     - 8.33
     - 423
     - 2
     - 0.694
     - 1.304 / 1.504
     - 1.32
   * - w12_ln050_p15
     - 12 / 18
     - 0.5
     - 6.0 / 2.7
     - 7.31
     - 433
     - 2
     - 0.712
     - 1.308 / 1.507
     - 1.28

Spread, tt / slow_cold:

.. list-table::
   :header-rows: 1

   * - Cell
     - g sigma, 20 samples (%)
     - residual sigma, 20 samples (% of g)
     - g sigma, 100 cells (%)
     - residual sigma, 100 cells (% of g)
   * - drawn
     - 2.30 / 2.72
     - 1.69 / 1.95
     - 2.06 / 2.40
     - 1.90 / 2.15
   * - w14_ln035
     - 2.29 / 2.72
     - 1.69 / 1.94
     - 2.05 / 2.39
     - 1.90 / 2.15
   * - w10_ln035
     - 2.54 / 2.99
     - 1.92 / 2.20
     - 2.28 / 2.64
     - 2.15 / 2.43
   * - w16_ln035
     - 2.15 / 2.56
     - 1.60 / 1.83
     - 1.92 / 2.25
     - 1.80 / 2.04
   * - w17_ln035
     - 2.11 / 2.51
     - 1.57 / 1.79
     - 1.88 / 2.20
     - 1.77 / 1.99
   * - w20_ln035
     - 1.99 / 2.37
     - 1.49 / 1.69
     - 1.77 / 2.07
     - 1.68 / 1.89
   * - w14_ln042
     - 2.04 / 2.45
     - 1.48 / 1.73
     - 1.80 / 2.14
     - 1.67 / 1.93
   * - w12_ln050
     - 1.97 / 2.40
     - 1.44 / 1.72
     - 1.72 / 2.07
     - 1.62 / 1.90
   * - w14_ln050
     - 1.85 / 2.26
     - 1.33 / 1.59
     - 1.62 / 1.96
     - 1.51 / 1.76
   * - w10_ln070
     - 1.66 / 2.08
     - 1.21 / 1.50
     - 1.43 / 1.78
     - 1.34 / 1.62
   * - w12_ln035_p15
     - 2.29 / 2.71
     - 1.69 / 1.92
     - 2.05 / 2.38
     - 1.90 / 2.14
   * - w14_ln035_p15
     - 2.14 / 2.54
     - 1.56 / 1.77
     - 1.92 / 2.24
     - 1.76 / 1.97
   * - w15_ln040
     - 2.05 / 2.46
     - 1.50 / 1.74
     - 1.81 / 2.14
     - 1.69 / 1.94
   * - w14_ln045
     - 1.96 / 2.37
     - 1.42 / 1.67
     - 1.73 / 2.06
     - 1.61 / 1.86
   * - w12_ln050_p15
     - 1.86 / 2.28
     - 1.34 / 1.59
     - 1.62 / 1.97
     - 1.52 / 1.77

Dynamic range at slow_hot, THD at fast_hot:

.. list-table::
   :header-rows: 1

   * - Cell
     - gamma
     - dynamic range (dB)
     - node-1 room at 48 dB (fF)
     - cell HD3, fast_hot (dBc)
     - THD margin (dB)
     - node 1, 48 dB, headroom
   * - drawn
     - 1.26
     - 49.49
     - 155
     - -31.1
     - 2.1
     - met
   * - w14_ln035
     - 1.26
     - 49.46
     - 152
     - -31.2
     - 2.3
     - met
   * - w10_ln035
     - 1.34
     - 49.96
     - 182
     - -30.3
     - 1.3
     - missed
   * - w16_ln035
     - 1.25
     - 48.98
     - 108
     - -32.9
     - 3.9
     - met
   * - w17_ln035
     - 1.25
     - 48.85
     - 96
     - -33.2
     - 4.2
     - missed
   * - w20_ln035
     - 1.23
     - 48.49
     - 58
     - -34.1
     - 5.1
     - missed
   * - w14_ln042
     - 1.31
     - 48.92
     - 98
     - -35.3
     - 6.3
     - met
   * - w12_ln050
     - 1.37
     - 49.06
     - 106
     - -37.1
     - 8.1
     - missed
   * - w14_ln050
     - 1.34
     - 48.59
     - 63
     - -38.6
     - 9.6
     - missed
   * - w10_ln070
     - 1.47
     - 48.50
     - 50
     - -51.0
     - 22.0
     - missed
   * - w12_ln035_p15
     - 1.25
     - 49.49
     - 157
     - -31.8
     - 2.9
     - met
   * - w14_ln035_p15
     - 1.22
     - 49.07
     - 121
     - -33.4
     - 4.4
     - met
   * - w15_ln040
     - 1.29
     - 48.87
     - 95
     - -34.7
     - 5.7
     - met
   * - w14_ln045
     - 1.32
     - 48.80
     - 86
     - -36.5
     - 7.6
     - met
   * - w12_ln050_p15
     - 1.33
     - 48.68
     - 73
     - -39.0
     - 10.0
     - missed

Passband error, median worst of 20 samples (share of sets within 1 dB):

.. list-table::
   :header-rows: 1

   * - Cell
     - no mismatch (dB)
     - 20 samples, common 1.31 %
     - 20 samples, common 0.5 %
     - 100 cells, common 1.31 %
     - 100 cells, common 0.5 %
   * - drawn
     - 0.25
     - 2.00 (0.00)
     - 1.55 (0.01)
     - 1.96 (0.00)
     - 1.52 (0.01)
   * - w14_ln035
     - 0.25
     - 2.00 (0.00)
     - 1.54 (0.01)
     - 1.95 (0.00)
     - 1.52 (0.02)
   * - w10_ln035
     - 0.29
     - 2.11 (0.00)
     - 1.71 (0.00)
     - 2.07 (0.00)
     - 1.67 (0.00)
   * - w16_ln035
     - 0.22
     - 1.93 (0.00)
     - 1.46 (0.02)
     - 1.89 (0.00)
     - 1.43 (0.04)
   * - w17_ln035
     - 0.22
     - 1.91 (0.00)
     - 1.44 (0.03)
     - 1.88 (0.00)
     - 1.41 (0.04)
   * - w20_ln035
     - 0.20
     - 1.85 (0.00)
     - 1.37 (0.06)
     - 1.83 (0.00)
     - 1.34 (0.06)
   * - w14_ln042
     - 0.23
     - 1.88 (0.00)
     - 1.42 (0.04)
     - 1.85 (0.00)
     - 1.37 (0.05)
   * - w12_ln050
     - 0.25
     - 1.87 (0.00)
     - 1.41 (0.04)
     - 1.82 (0.00)
     - 1.35 (0.05)
   * - w14_ln050
     - 0.22
     - 1.83 (0.00)
     - 1.32 (0.07)
     - 1.77 (0.00)
     - 1.27 (0.10)
   * - w10_ln070
     - 0.23
     - 1.78 (0.00)
     - 1.25 (0.12)
     - 1.73 (0.00)
     - 1.20 (0.15)
   * - w12_ln035_p15
     - 0.25
     - 1.99 (0.00)
     - 1.54 (0.01)
     - 1.95 (0.00)
     - 1.51 (0.02)
   * - w14_ln035_p15
     - 0.22
     - 1.91 (0.00)
     - 1.44 (0.03)
     - 1.88 (0.00)
     - 1.41 (0.04)
   * - w15_ln040
     - 0.22
     - 1.89 (0.00)
     - 1.42 (0.04)
     - 1.86 (0.00)
     - 1.38 (0.05)
   * - w14_ln045
     - 0.22
     - 1.85 (0.00)
     - 1.37 (0.06)
     - 1.82 (0.00)
     - 1.33 (0.07)
   * - w12_ln050_p15
     - 0.22
     - 1.83 (0.00)
     - 1.32 (0.07)
     - 1.77 (0.00)
     - 1.27 (0.10)

Spread needed
-------------

The ladder model of the drawn cell, with the same sigma for g and for the residual of each cell, gives the per-cell spread at which the worst of 20 samples stays within 1 dB.

Generated by sweeps/sizing.py (ladder model of the drawn cell, 100 model sets of 20 samples).

.. list-table::
   :header-rows: 1

   * - common residual sigma (% of g)
     - per-cell sigma for 0.5 of sets within 1 dB (%)
     - per-cell sigma for 0.9 of sets within 1 dB (%)
   * - 0
     - 1.57
     - 1.17
   * - 1.31
     - none
     - none
   * - 0.5
     - 1.29
     - 0.77

With the common part at 1.31 % no per-cell spread is small enough.
The worst of 20 common draws lies 2 to 2.5 sigma out, about 3 % of g, and a common residual e moves the DC gain by 1/(1 + 4e), which alone is about 1 dB.
With qtune at its 0.5 % budget the cells must spread by 1.29 % or less for the median set to pass, and by 0.77 % for nine sets in ten.
The cells that fit node 1 spread by 1.6 % to 2.6 % (100 cells, tt and slow_cold), and the model takes the slow_cold figure.
Their g spread would have to fall by 1.5 times or more, which at the square root of gate area needs about 2.5 times the area and takes node 1 far over 435 fF.

Choice
------

Among the cells that keep node 1 under 435 fF, the dynamic range at 48 dB or more and the headroom at 1.3 or more, w14_ln045 gives the lowest passband error under mismatch.
It has g1 of 14 um at an NMOS length of 0.45 um, the PMOS of 14 um at 0.15 um, g2, g4 and g5 as drawn, and g3 and g6 of 8.33 um, every device with two fingers.
None of the candidates meets the 1 dB row.

- With qtune's common part at 1.31 %, w14_ln045 gives a median worst of 20 of 1.85 dB, 0.85 dB over, and no set of 20 passes. The drawn cell gives 2.00 dB.
- With the common part at 0.5 %, it gives 1.37 dB, 0.37 dB over, and 6 % of the sets pass. The drawn cell gives 1.55 dB.

w14_ln045 keeps 48.80 dB of dynamic range with 86 fF per side of node-1 room, node 1 at 423 fF and 7.6 dB of THD margin, but its headroom of 1.32 is only just over 1.3.
The cells that spread less (w14_ln050, w12_ln050_p15 and w10_ln070) miss the headroom or node 1, and even w10_ln070 gives 1.78 dB and 1.25 dB.

The longer NMOS is what helps.
At the same gate area a longer NMOS spreads less than a wider one (w10_ln070 against w20_ln035, both 7.0 um2), because the cell then needs a higher rail for the same g and runs further above its threshold sum.
It also lowers HD3.
A wider PMOS alone changes little (w12_ln035_p15 against the drawn cell), so the NMOS sets most of the spread.

We recommend keeping the drawn cell for now.
w14_ln045 gains 0.15 dB at 1.31 % common and 0.18 dB at 0.5 %, against 0.85 dB and 0.37 dB still missing, and the change costs what the next section lists.
The row first needs qtune's common part at 0.5 % or less and then a per-cell spread of 1.29 % or less, and no cell that fits node 1 comes near that (w14_ln045 spreads by 1.73 % and 2.06 % at tt and slow_cold, 100 cells).
The passband_error row therefore stays pending as out of reach, with the records of three attempts on the filter (the note on passband error under mismatch).
w14_ln045 is also the third cell in the records of the two spread rows (the note "Transconductor mismatch spread").

Cost of a change of cell
------------------------

A change to w14_ln045 would cost the following.

- Layout. Every NMOS of the eight core cells goes from 0.35 um to 0.45 um and g3 and g6 from 8.1 um to 8.33 um, so lpf_core is drawn, checked and extracted again, and the node1 reading and the wire capacitances are taken again. The 16 replica cells and the trip-point cell of qtune use the same subcircuit and change with it.
- Node 1. It rises from 378 fF to 423 fF per side at tt, and g from 0.621 mS to 0.694 mS. That is over the 0.634 mS that one range switch unit carries, so node 1 needs a second unit (counted in the 423 fF).
- Node capacitors. C2 to C4 follow g and grow by 12 % in total per side. In the model, their capacitance per side less the cells and the drawn wiring goes from 721 fF, 1185 fF and 1224 fF to 817 fF, 1339 fF and 1381 fF (13 %), so the MIM arrays gain units, and the range capacitors, which divide the cutoff by four, grow with them.
- Rails and targets. The ota bench's gtarget goes from 0.619 mS, set from the drawn node 1, to 0.694 mS. vreg at 100 MHz rises from 1.285 V to 1.304 V at tt and from 1.490 V to 1.504 V at slow_cold, the headroom falls from 1.51 to 1.32, and vregq sits 15.8 mV under vreg at tt instead of 11.1 mV.
- qtune. Its sensing is centred again for the new cell, and its common part is measured again, because the replica's own spread changes with the cell. On the ota bench with qtune as drawn, the cell's nominal residual and its common-mode conductance at slow_cold fall outside their rows (the note "Transconductor mismatch spread").
- Power. It rises with g, by about 12 %.

Drawn cell on its benches
-------------------------

The ota bench gives a g spread of 1.63 % at tt, and a residual spread of 2.13 % of g of which 1.31 % is common to the cells of a sample, which leaves 1.68 % per cell.
The sweep's own 20 cells give 2.30 % and 1.69 % at tt, and its 100 cells give 2.06 % and 1.90 %.
The residual agrees, and the bench's g figure comes from its own 20 draws.
A sigma read from 20 samples carries about 16 % of sampling error, so the bench's 1.63 % lies at the low end of what this cell gives, and the ota_g_spread row (1.5 %) is missed by every one of these figures.

With the bench's figures the model gives a median worst of 20 of 1.73 dB, against the 1.53 dB that the pass bench reads over its 20 samples at tt on the extracted core.
With the sweep's 20-sample figures, which the tables use, it gives 2.00 dB, and with the 100-cell figures 1.96 dB.
The tables therefore read 0.3 dB to 0.5 dB higher than the sign-off draws would.
Every candidate draws with the same seed, so their differences carry less sampling error than their levels.

Without mismatch the model gives 0.25 dB for the drawn cell at tt against 0.30 dB from the pass bench.
Node 1 by parts comes within 1.0 fF of the extracted reading, and the noise formula lies 0.54 dB over the noise bench, which the scaling of the dynamic range takes out.

Runs
----

.. list-table::
   :header-rows: 1

   * - Command
     - Corners
     - Netlist
     - Figures
   * - ``python3 sweeps/sizing.py``
     - tt, slow_cold, slow_hot, fast_hot
     - schematic ota cells
     - every table above
   * - ``signoff sim signoff/haalf.toml noise --corner slow_hot -j 1``
     - slow_hot
     - extracted lpf_core
     - dynamic range 49.49 dB
   * - ``signoff sim signoff/haalf.toml thd --corner fast_hot -j 1``
     - fast_hot
     - extracted lpf_core
     - THD -36.11 dBc
   * - ``signoff sim signoff/haalf.toml ota --corner tt -j 2 --samples 20``
     - tt
     - schematic ota and qtune
     - g spread 1.63 %, residual spread 2.13 % of g, common part 1.31 % of g

The worst passband error of 1.53 dB over 20 samples at tt on the extracted core and the node1 reading of 376.8 fF are taken from the earlier pass and nodes runs, and were not run again for this study.
No candidate other than the drawn cell was drawn, extracted or run on the filter benches.
