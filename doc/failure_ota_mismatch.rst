Transconductor mismatch spread
==============================

What was seen
-------------

With 20 mismatch samples (``signoff run signoff/haalf.toml``, rows ota_g_spread and ota_residual_spread, schematic) the cell's g at the 100 MHz rail spreads by 2.28 % (sigma over mean) at tt and 2.61 % at slow_cold.
The residual output conductance spreads by 2.33 % of g at tt and 2.66 % at slow_cold.
The aim is 1.5 % for both.
The earlier 36 um cell gave 1.52 % and 1.73 % for g, and 1.59 % and 1.82 % of g for the residual (same rows, earlier sign-off run, schematic).
In the bench the rail is set by the mean g of eight reference cells, so the DUT's spread is about 1.06 times that of one cell.

Cause
-----

The cell runs in moderate inversion, a few tens of millivolts above its threshold sum at the 100 MHz rail, where g rises steeply with the rail.
A threshold offset of a few millivolts, which the gate areas of g1 (4.9 um2 NMOS and 2.1 um2 PMOS) leave, is then enough for the spread seen.
The 14 um cell has 0.39 times the gate area of the 36 um cell, which raises the spread by the square root of 2.6, that is 1.6 times, against the 1.5 times seen.

Fix
---

Not yet made.
Larger gate area at the same lengths lowers the spread by its square root but raises the cell capacitance, and node 1's capacitance (C1 of 0.354 pF per side) is all parasitic, so g rises with it.
The 36 um cell, with 2.6 times the gate area, still missed the aim at both corners.
A cell twice as wide would also need the node capacitors doubled for the same cutoff, so the choice belongs to the ladder's sizing.

The sizing study (the note "Transconductor sizing", ``python3 sweeps/sizing.py``, schematic cells) swept 15 cells of other widths, NMOS lengths and PMOS widths.
Of those that keep node 1 under 435 fF, 48 dB of dynamic range and the headroom, w14_ln045 (NMOS L 0.45 um) spreads least, by 1.73 % for g at tt and 2.06 % at slow_cold (100 cells).
No cell that fits node 1 reaches 1.5 %, and the passband row would need 1.29 % per cell with qtune's common part at 0.5 % (ladder equations before Iout counted the next-stage load's capacitive current).
The state is unchanged: the drawn cell stays, and both spread rows and passband_error stay pending.

Runs
----

``signoff run signoff/haalf.toml`` (bench ota, 20 samples at tt and slow_cold), schematic cells/ota.spice.

The 100 MHz rails are those of ``signoff sim signoff/haalf.toml ota --corner CORNER`` (tt and slow_cold, schematic).
