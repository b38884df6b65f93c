THD at the low end of the fast range
====================================

What was seen
-------------

With the fast range tuned to 80 MHz, full scale at 10 MHz, the thd bench gave -31.8 dBc at fast_cold and -32.5 dBc at slow_cold against -34 dBc (row thd_full_scale_tune_ends, ``signoff sim signoff/haalf.toml thd`` with the row's fc_mhz = 80, extracted core, design of commit 2cc1dd5).
Tuned to 100 MHz, where the thd bench had always run, the same cell gave -36.7 dBc at fast_cold.
The error was third order: HD3 -32.2 dBc and HD2 -75.7 dBc at fast_cold.

Cause
-----

At the 80 MHz rail of the cold corners the cell, 7 um PMOS fingers and NMOS at 0.35 um, ran its NMOS near weak inversion (gm/Id about 24 /V), because the rail sat close to the threshold sum.
The full-scale swing of nodes 2 and 4 (about 170 mV peak differential) then left the square-law region, and HD3 rose.

Fix
---

The cell runs at a higher overdrive for the same g: every PMOS is split into fingers of 0.8 um to 0.95 um, where the pfet_01v8 threshold is about 65 mV lower, and the NMOS go to 0.46 um, which lowers K at the same gate area (the transconductor note, section on linearity).
THD at 80 MHz and 120 MHz is then -34.07 dBc at worst (fast_cold, 80 MHz), and -38.9 dBc at worst tuned to 100 MHz (``make signoff`` on commit 28c7ecd, extracted core).
The thd bench takes its tune point from the row, and thd_full_scale_tune_ends holds THD at both ends of the fast range at every corner.
