Fast-range stretch against regulator dropout
============================================

What was seen
-------------

The stretch row tune_fast_high_stretch asks for 140 MHz at vtune 0.55 V in the fast range at every corner.
With vreg = 2.8 x vtune the top of the input is 1.54 V, and slow_cold reaches 135.2 MHz there.
Near the top the cutoff at slow_cold rises by about 3 MHz per mV of vtune (135.2, 164.9 and 197.5 MHz at 0.55, 0.56 and 0.57 V), so only about 5 mV more of vreg is needed.

Attempts
--------

We raised the top of the tune law in two steps, changing the divider alone, and ran the tune and loop benches on each.

.. list-table:: Extracted core, other blocks as schematics
   :header-rows: 1

   * - Figure
     - 2.8 x vtune (28 units)
     - 17/6 x vtune (22 over 12), commit d47c115
     - 31/11 x vtune (20 over 11), commit d0610d8
   * - vreg at vtune 0.55 V
     - 1.540 V
     - 1.558 V
     - 1.550 V
   * - fc at vtune 0.55 V, slow_cold, fast range
     - 135.2 MHz
     - 154.4 MHz
     - 145.7 MHz
   * - regulator margin, both tune ends and ranges, four corners
     - 92.1 to 108.0 deg
     - 91.9 to 107.4 deg
     - not run
   * - Q loop margin at vtune 0.55 V, four corners
     - 87.0 to 89.8 deg
     - 87.4 to 90.0 deg
     - not run
   * - ff, 1.71 V, 85 C, vtune 0.55 V: vreg, erramp output
     - 1.538 V, 0.196 V
     - 1.546 V, 0.121 V
     - 1.543 V, 0.148 V
   * - ff, 1.71 V, 85 C, vtune 0.55 V: regulator margin
     - 113.9 deg at 0.24 MHz
     - no crossover
     - no crossover

The runs were ``signoff sim signoff/haalf.toml tune --corner C --at vtune=0.25,0.55``, ``signoff sim signoff/haalf.toml loop`` (every row's points), ``signoff sim signoff/haalf.toml qloop --at vtune=0.55`` with the bench of commit 4859e9b, and ``signoff sim signoff/haalf.toml loop --corner fast_hot --at vdd=1.71 --at vtune=0.55`` for the crossing.
The figures of the present law are from the sign-off run and the crossings note.

Cause
-----

At the crossing ff, 1.71 V, 85 C the chip draws about 31 mA at the top of the tune input, and the 0.5 ohm feed leaves the pass device about 150 mV.
With the present law the 800 um pass device already sits at the edge there, 2.2 mV short of 1.54 V with its gate at 0.196 V.
Both higher laws drive the erramp output to its floor, the rail falls 7 mV to 12 mV short of its target, and the loop gain stays under one, so the regulator no longer regulates at that point.
Every locked corner keeps its margin, because slow_hot, the one with the least headroom among them, still has the gate at 0.46 V.
A larger pass device would hold the crossing, but 1 mm cost the regulator and the Q loop their margins at slow_cold (the note "Pass device in dropout with the Q replica on vreg").

Fix
---

None.
Both attempts reach the stretch, but each loses the regulator's margin at the ff, 1.71 V crossing, so the law stays 2.8 x vtune and the stretch row stays missed at 135.2 MHz at slow_cold.
The design review's reading of the change (Design review, Review of the tune-law change) pointed at the same crossing before it was run.
