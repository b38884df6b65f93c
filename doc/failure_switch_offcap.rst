Range switch off capacitance over budget
========================================

What was seen
-------------

The tgate unit was sized for a Ron of 120 ohm or less at slow_hot and 0.75 V (nfet_01v8_lvt, 28 um / 0.15 um).
As a single finger, it loaded the node side with well over the budget of 3 % of the node capacitance per side.
Folded into two fingers it gives 16.3 fF, which is still 4.3 % to 4.7 % of Ci at nodes 1 to 4 with 1, 3, 4 and 4 units.

Cause
-----

The two limits fix the product of Ron and off capacitance per side.
That product is 124 ohm x 10.95 fF at node 1 and 30 ohm x 45.2 fF at node 3, about 1.36 ps at every node.
The unit has 116.1 ohm and 16.3 fF at their worst, which gives 1.89 ps.
The product does not depend on width or unit count.
The gate overlap and fringe alone take most of the budget before any junction is added, because the NMOS has little overdrive at the highest common mode with its body at vss.

Fix
---

In cells/tgate.spice, the NMOS is drawn as two fingers with the node side on the shared inner diffusion, so that side has half the junction.
This is in place and is the most the device allows.
The rest needs a decision above this block:

- Accept about 4.7 % per side.
  The off load is a parasitic that is absorbed into the MIM value, so the cost is node 1's parasitic budget and a spread of 13.0 fF to 16.3 fF per unit over the corners.
- Relax the phase-lead budget from 0.02 rad to about 0.03 rad at 30 MHz.
  This raises the allowed product to about 2.0 ps, just above the unit's 1.89 ps, so it leaves little margin.
- Bound the common mode in the 25 MHz range to 0.55 V.
  At 0.55 V, slow_hot gives 65.1 ohm for the present unit.
  Scaled by width, not simulated, a 15 um unit would give about 120 ohm and 8.8 fF (2.4 % of node 1).

Runs
----

- Final figures: ``python3 sweeps/switch.py`` from the repository root, corners tt, slow_cold, slow_hot and fast_hot, schematic cells/tgate.spice.
- The single-finger, overlap-only and threshold comparisons came from one-off probe decks that were not kept in the project, so the note gives no figures from them.
