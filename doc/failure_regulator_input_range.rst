Error amplifier input out of its common-mode range
==================================================

What was seen
-------------

With an input pair of pfet_01v8 8 um / 1 um, the tail source had 0.02 V across it at slow_cold and vtune = 0.55 V, and 0.10 V at tt and slow_hot.
The tail was in deep triode, so the input stage ran on a fraction of its 20 uA.
vreg still came within 3 mV of 1.485 V, so the fault did not show in the regulated voltage.

Cause
-----

The pfet_01v8 threshold rises with channel length.
At 10 uA and slow_cold the source-gate voltage of the pair is 1.27 V at 8 um / 1 um.
With the gate at 0.55 V the source sits at 1.82 V, above the 1.71 V supply.

Fix
---

The pair is 40 um / 0.18 um (body to source), which needs about 0.9 V at slow_cold.
The tail and its diode were doubled in width to lower their overdrive.
The tail now has 0.27 V at slow_cold and vtune = 0.55 V, and 0.50 V at tt.

Runs
----

- Operating point: build/regulator/opcheck.py (``python3 opcheck.py`` in that folder), all four corners at vtune 0.25 V and 0.55 V, schematics cells/erramp.spice and cells/tunereg.spice, divider-only load.
- Source-gate voltage against size: build/regulator/pin_char.py, slow_cold, tt and fast_hot, single pfet_01v8 at 10 uA with gate and drain at vss.
- Present figures: the same operating point run again from a copy in build/refresh/opcheck on the 28-unit divider, which gives the same tail voltages (0.27 V at slow_cold and 0.50 V at tt).
