Transconductor mismatch spread
==============================

What was seen
-------------

With 20 mismatch samples (``signoff run signoff/haalf.toml``, rows ota_g_spread and ota_residual_spread, schematic) the cell's g at the 100 MHz rail spreads by 1.52 % (sigma over mean) at tt and 1.73 % at slow_cold.
The residual output conductance spreads by 1.59 % of g at tt and 1.82 % at slow_cold.
The aim is 1.5 % for both.
In the bench the rail is set by the mean g of eight reference cells, so the DUT's spread is about 1.06 times that of one cell.

Cause
-----

The cell runs in moderate inversion, within about 20 mV of its threshold sum at tt and at slow_cold.
There g rises by 8.4 % per 10 mV of rail at tt and 9.6 % at slow_cold, so a threshold offset of about 2 mV, which the gate areas of g1 (12.6 um2 NMOS and 5.4 um2 PMOS) leave, is enough for the spread seen.

Fix
---

Not yet made.
Larger gate area at the same lengths lowers the spread by its square root but raises the cell capacitance, which node 1's budget (C1 of 0.71 pF per side) limits.
A cell twice as wide would also need the node capacitors doubled for the same cutoff, so the choice belongs to the ladder's sizing.

Runs
----

``signoff run signoff/haalf.toml`` (bench ota, 20 samples at tt and slow_cold), schematic cells/ota.spice.
