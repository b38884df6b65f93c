Transconductor mismatch spread
==============================

What was seen
-------------

The rows ota_g_spread and ota_residual_spread ask for a sigma of 1.5 % or less over 20 mismatch samples at tt and slow_cold, for the cell's g over its mean and for its residual output conductance in % of g.
Every cell tried misses both.
The rows are out of reach with node 1 all parasitic, and both name the same three records of the ota bench, one for each cell below and in that order.

.. list-table:: ota bench, 20 samples, tt / slow_cold (schematic cell, qtune and erramp)
   :header-rows: 1

   * - Cell
     - target g (mS)
     - g sigma/mean (%)
     - residual sigma (% of g)
     - common part (% of g)
     - per cell (% of g)
   * - 1, g3 and g6 8.6 um, high-ohmic sensing string (commit e0fff3c)
     - 0.581
     - 2.70 / 3.16
     - 3.18 / 3.19
     - 2.02 / 1.64
     - 2.46 / 2.74
   * - 2, drawn cell on the first cut of the Q rail (commit 4859e9b)
     - 0.619
     - 1.60 / 1.89
     - 2.01 / 2.23
     - 1.09 / 0.96
     - 1.69 / 2.01
   * - 3, w14_ln045 of the sizing study, as a change on commit 4859e9b
     - 0.694
     - 1.39 / 1.68
     - 1.79 / 2.01
     - 0.99 / 0.85
     - 1.49 / 1.82

Each record is what ``signoff sim signoff/haalf.toml ota --corner tt,slow_cold -j 3`` printed at its commit, run in a worktree of its own.
The common part is the sigma of the residual that the mismatch-free probe cell reads on each sample's vregq, and the per-cell part is the root of the difference of the squares of the two.
The target g is the one that the ota bench of that commit sets for its eight reference cells.
Cell 3 is w14_ln045 as sweeps/sizing.py writes it (every NMOS at 0.45 um, g3 and g6 at 8.33 um), with the ota bench's target raised to 0.694 mS, the g that its node 1 of 423 fF per side gives, and qtune as drawn.
Its record gives the change in full.

Cell 3 meets 1.5 % for g at tt alone and reads 1.68 % at slow_cold.
Its residual spread misses at both corners, and its per-cell part alone, before qtune adds the common part, is 1.49 % of g at tt and 1.82 % at slow_cold.
qtune's sensing was not centred again for the new cell, and its nominal residual is +1.22 % of g at slow_cold against +1.05 % for the drawn cell.
Its common-mode conductance at slow_cold is 0.948 of g, under the 0.95 of the ota_common_mode_conductance row, so a change to this cell would have that row to meet again.

Cells 2 and 3 have the same netlist apart from the device sizes, and the ratio of their g spreads (0.87 at tt, 0.89 at slow_cold) agrees with that of the sizing study's 100 cells (0.84 and 0.86).
Cell 1 has the drawn signal inverters, which alone set g, so its larger g spread is mostly a matter of draws and not of the cell.
Its qtune holds other devices, so its 20 samples draw differently, and the same happened at commit 505eb78, whose cell is the drawn one and where the ota bench at the 0.619 mS target gave 2.79 % at tt (the note on Q rail sensing).
A sigma read from 20 samples carries about 16 % of sampling error, and the sizing study's 100 drawn cells give 2.06 % at tt, between the two readings.
Cell 1's higher common part comes from the lower sensing gain of its 300 ohm sensing resistors and 91 mV swing.

Before the Q rail, the sign-off run of the 14 um cell at the 0.581 mS target gave 2.28 % for g and 2.33 % of g for the residual at tt, and 2.61 % and 2.66 % at slow_cold (rows ota_g_spread and ota_residual_spread, schematic).
The earlier 36 um cell gave 1.52 % and 1.73 % for g, and 1.59 % and 1.82 % of g for the residual (same rows, earlier sign-off run, schematic).
In the bench the rail is set by the mean g of eight reference cells, so the DUT's spread is about 1.06 times that of one cell.

Cause
-----

The cell runs in moderate inversion, a few tens of millivolts above its threshold sum at the 100 MHz rail, where g rises steeply with the rail.
A threshold offset of a few millivolts, which the gate areas of g1 (4.9 um2 NMOS and 2.1 um2 PMOS) leave, is then enough for the spread seen.
The 14 um cell has 0.39 times the gate area of the 36 um cell, which raises the spread by the square root of 2.6, that is 1.6 times, against the 1.5 times seen.

Fix
---

None within the architecture.
Larger gate area at the same lengths lowers the spread by its square root but raises the cell capacitance, and node 1's capacitance is all parasitic, so g rises with it.
The 36 um cell, with 2.6 times the gate area, still missed the aim at both corners.
A longer NMOS helps more than a wider one, because the cell then needs a higher rail for the same g and runs further above its threshold sum.

The sizing study (the note "Transconductor sizing", ``python3 sweeps/sizing.py``, schematic cells) swept 15 cells of other widths, NMOS lengths and PMOS widths.
Of those that keep node 1 under 435 fF, 48 dB of dynamic range and the headroom, w14_ln045 (cell 3 above) spreads least, by 1.73 % for g at tt and 2.06 % at slow_cold (100 cells).
No cell that fits node 1 reaches 1.5 % at both corners, and the passband row would need 1.29 % per cell with qtune's common part at 0.5 % (ladder equations before Iout counted the next-stage load's capacitive current).
The drawn cell stays, and both spread rows stay on the pending list with their records and best figures, which are those of cell 3.

Runs
----

``signoff run signoff/haalf.toml`` (bench ota, 20 samples at tt and slow_cold), schematic cells/ota.spice.

The 100 MHz rails are those of ``signoff sim signoff/haalf.toml ota --corner CORNER`` (tt and slow_cold, schematic).
