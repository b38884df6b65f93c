Error amplifier input out of its common-mode range
==================================================

What was seen
-------------

With an input pair of pfet_01v8 8 um / 1 um, the tail source was left with almost no voltage across it at slow_cold and vtune = 0.55 V, and little more at tt and slow_hot.
The tail was in deep triode, so the input stage ran on a fraction of its 20 uA.
vreg still came within a few millivolts of its target, so the fault did not show in the regulated voltage.

Cause
-----

The pfet_01v8 threshold rises with channel length.
At 10 uA and slow_cold the source-gate voltage of the pair at 8 um / 1 um is well over 1.1 V, so with the gate at 0.55 V the source would have to sit above the 1.71 V supply.

Fix
---

The pair is 40 um / 0.18 um (body to source), which needs about 0.9 V at slow_cold.
The tail and its diode were doubled in width to lower their overdrive, and the tail is now out of triode at every corner and both tune ends.

Runs
----

The operating points behind this note came from one-off probe decks that were not kept in the project, so the note gives no figures from them.
The regulator's present operating point is printed by the loop bench (erramp_out_v, ``signoff sim signoff/haalf.toml loop --corner CORNER``).
