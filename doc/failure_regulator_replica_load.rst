Pass device in dropout with the Q replica on vreg
=================================================

What was seen
-------------

At the crossing ff, 1.71 V, 85 C the loop bench at vtune = 0.55 V found no crossover, so its measures failed and the run was void.
The rail stood at 1.451 V against 1.54 V, with the error amplifier output at 0.150 V, against its rail.
At the locked corners with the 400 um pass device the rail was already short of 1.54 V at vtune = 0.55 V: 1.518 V at slow_hot (amplifier output 0.281 V) and 1.525 V at fast_hot (0.366 V).

Cause
-----

The Q rail put a replica of 16 cells and its trip-point cell on vreg, next to the eight ladder cells and the next-stage cell.
At the top of the tune input the chip now draws 30.9 mA at fast_hot and 13.8 mA at slow_hot, about three times the load that the 400 um device was sized for.
At a 1.71 V supply the 0.5 ohm feed drops about 15 mV, so a 1.54 V rail leaves the pass device about 155 mV, and at ff that was not enough for 400 um even with its gate at ground.

Fix
---

The pass device is 1 mm / 0.15 um (100 units of 10 um).
At the crossing the rail is 1.527 V with the amplifier output at 0.430 V, and the margin is 106.2 deg at 0.95 MHz.
The rail sits 13 mV under 2.8 vtune there, because the pass device is deep in triode and the loop has little gain left.
This costs only tuning range, and the fast range still reaches 532 MHz at that point.

The larger device raises the loop gain at heavy load, so the margin at vtune = 0.55 V falls, most at slow_cold (77.7 deg to 57.5 deg).
At vtune = 0.25 V the regulator with its divider alone is not changed.

Runs
----

- Before: ``signoff sim signoff/haalf.toml loop --corner fast_hot --at vdd=1.71 --at vtune=0.55 --at slow=0`` (``make crossings``), and the same at slow_hot and fast_hot without ``--at vdd``, 400 um device, extracted core.
- After: ``signoff sim signoff/haalf.toml loop --corner CORNER --at vtune=0.25,0.55 --at slow=0,1 -j 2`` at tt, slow_cold, slow_hot and fast_hot, and at fast_hot with ``--at vdd=1.71``, schematic regulator, extracted core.
