Pass device in dropout at the top of the tune range
===================================================

What was seen
-------------

The first pass device (pfet_01v8 200 um / 0.15 um) was sized for a 4 mA filter load.
With the filter in place the loop bench at fast_hot and vtune = 0.55 V found no crossover, so its measures failed and the run was void.
The same point with nine self-biased cells as the load gave vreg = 1.477 V with the error amplifier output at 0.15 V, against its rail.
At slow_hot the amplifier output was 0.19 V.

Cause
-----

At vreg = 1.485 V the filter and the next-stage cell draw 20.5 mA at fast_hot, 8.3 mA at slow_hot and 7.3 mA at tt, far above the 4 mA first assumed.
The cells draw more as vreg rises above the threshold sum, and fast_hot has the lowest thresholds.

Fix
---

The pass device is 400 um / 0.15 um (40 units of 10 um).
At vtune = 0.55 V the amplifier output was then 0.64 V at fast_hot and 0.55 V at slow_hot, and the dropout at slow_hot with the filter load was 96 mV.
The larger device raised the loop gain at heavy load, which is covered in the note on the current-sink load.

With the present 14 um cell and vreg = 1.54 V at vtune = 0.55 V, the amplifier output is 0.89 V at fast_hot and 0.69 V at slow_hot, and the dropout at slow_hot with the filter load is 48 mV against a budget of 150 mV.

Runs
----

- Loop bench benches/loop.sp, fast_hot and slow_hot, vtune = 0.55 V, slow = 0 and 1, schematics of cells/tunereg.spice, cells/lpf_core.spice and the cells below it.
- Load current: ``python3 sweeps/regulator_loop.py``, nine self-biased ota cells on vreg, all four corners.
- Present figures: ``signoff sim signoff/haalf.toml loop --schematic --corner CORNER --at vtune=0.55 --at slow=SLOW``, all four corners and both ranges, and the dropout from ``python3 sweeps/regulator_loop.py --cload 0.5p``, schematics of cells/tunereg.spice (28-unit divider), cells/erramp.spice, cells/lpf_core.spice and cells/ota.spice (14 um cell).
