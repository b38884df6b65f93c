Pass device in dropout with the Q replica on vreg
=================================================

What was seen
-------------

At the crossing ff, 1.71 V, 85 C the loop bench at vtune = 0.55 V found no crossover, so its measures failed and the run was void.
The rail stood at 1.451 V against 1.54 V, with the error amplifier output at 0.150 V, against its rail.
At the locked corners the 400 um pass device already left the rail short of 1.54 V at vtune = 0.55 V: 1.518 V at slow_hot (amplifier output 0.281 V) and 1.525 V at fast_hot (0.366 V).

Cause
-----

The Q rail put a replica of 16 cells and its trip-point cell on vreg, next to the eight ladder cells and the next-stage cell.
At the top of the tune input the chip now draws 30.7 mA at fast_hot and 13.7 mA at slow_hot, about three times the load that the 400 um device was sized for.
At a 1.71 V supply the 0.5 ohm feed drops about 15 mV, so a 1.54 V rail leaves the pass device about 155 mV, and at ff that was not enough for 400 um even with its gate at ground.

Fix
---

The pass device is 800 um / 0.15 um (80 units of 10 um).
At the crossing the rail is 1.520 V with the amplifier output at 0.320 V, and the margin is 124.2 deg at 0.67 MHz.
The rail sits 20 mV under 2.8 x vtune there, because the pass device is deep in triode and the loop has little gain left.
This costs only tuning range, at a point where the fast range reaches 594 MHz (tune at the same crossing, ``make crossings``).

A larger device raises the loop gain at heavy load, and it also loads the Q loop, which shares vreg.
With 1 mm the gate at the crossing rose to 0.430 V, but at slow_cold and vtune = 0.55 V the regulator margin fell to 57.5 deg and the Q loop margin from 88.2 deg to 54.1 deg.
800 um keeps 61.7 deg and 61.9 deg there, so we chose it.

Runs
----

- Before: ``signoff sim signoff/haalf.toml loop --corner fast_hot --at vdd=1.71 --at vtune=0.55 --at slow=0`` (``make crossings``), and the same at slow_hot and fast_hot without ``--at vdd``, 400 um device, extracted core.
  The Q loop before: ``signoff sim signoff/haalf.toml qloop --corner slow_cold --at vdd=1.71 --at vtune=0.55`` (``make crossings``).
- 1 mm: ``signoff sim signoff/haalf.toml loop --corner CORNER --at vtune=0.25,0.55 --at slow=0,1`` at each corner and at fast_hot with ``--at vdd=1.71`` (commit e135c65),
  and ``signoff sim signoff/haalf.toml qloop --corner CORNER --at vtune=0.25,0.55`` at each corner (commit b5f1edd).
- 800 um: the same runs, and the loop at fast_hot with ``--at vdd=1.71``, as listed in the regulator note.
