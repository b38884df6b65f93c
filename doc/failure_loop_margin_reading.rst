Loop margin read past a half turn
=================================

What was seen
-------------

With qtune on vreg, the loop bench at vtune = 0.25 V printed a phase margin of 356.0 deg at tt (crossover 12.3 MHz) and 350.9 deg at slow_cold (11.4 MHz), and the regulator_phase_margin row was met.
With the divider alone the same regulator crosses over near 2 MHz (Stand-in loads in the regulator note).

Cause
-----

The bench read the margin as 180 degrees plus the unwrapped phase of T.
With the Q loop closed the phase of T rises from 0 towards +180 degrees instead of falling, so at the crossover T was 176 degrees from its DC phase and only 4 degrees from -1.
The Python reading in haalf/measure.py, which the qloop bench uses, had the same form.

Fix
---

Both readings now fold the phase into -180 to 180 degrees and print the angle between T and -1 at the crossover.
The tt run then gives 4.0 deg with the 400 um pass device, and with the 800 um device tt and slow_cold give 3.9 deg and 9.5 deg.
At slow_hot and fast_hot T has the wrong sign at DC, and the bench already refused those runs.
The small margins at vtune = 0.25 V had a second cause in the circuit.
The erramp's compensation node was named ``null``, which ngspice treats as a global node, so the compensation of the regulator's erramp and of the four Q erramps were joined.
With the node renamed ``zero``, the regulator keeps 103.2 deg to 108.0 deg at vtune = 0.25 V and 92.1 deg to 100.0 deg at 0.55 V at every corner and in both ranges (``signoff run signoff/haalf.toml --only faults``, run of every row on the unpatched design), and the row is met.

A test in tests/test_measure.py feeds loops whose phase rises to +176, +184 and +237.5 degrees or falls to -187.7 degrees at the crossover.

Runs
----

- Before the fold: ``signoff sim signoff/haalf.toml loop --corner CORNER --at vtune=0.25,0.55 --at slow=0`` at tt, slow_cold, slow_hot and fast_hot, 400 um pass device, extracted core.
- After the fold, 400 um: the same at tt (commit e6d8e2a).
- With the 800 um device: the loop runs listed in the regulator note.
