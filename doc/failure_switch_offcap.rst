Range switch off capacitance over budget
========================================

What was seen
-------------

The tgate unit was sized for a Ron of 120 ohm or less at slow_hot and 0.75 V (nfet_01v8_lvt, 28 um / 0.15 um).
As a single finger, it loaded the node side with 22.3 fF when off (slow_hot, 0.35 V), which is 6.1 % of node 1.
The budget is 3 % of the node capacitance per side.
Folding it into two fingers brought the figure to 16.3 fF, which is still 4.3 % to 4.7 % of Ci at nodes 1 to 4 with 1, 3, 4 and 4 units.

Cause
-----

The two limits fix the product of Ron and off capacitance per side.
That product is 124 ohm x 10.95 fF at node 1 and 30 ohm x 45.2 fF at node 3, about 1.36 ps at every node.
The unit has 116.1 ohm and 16.3 fF at their worst, which gives 1.89 ps.
At the same point (slow_hot, 0.75 V) it has 116.1 ohm and 14.65 fF, which gives 1.70 ps.
The product does not depend on width or unit count.
With the junction areas set to zero, the gate overlap and fringe alone came to 10.5 fF for 28 um (slow_hot, 0.55 V), or 1.22 ps.
So the overlap uses about 90 % of the budget before any junction is added.
The cause is the small NMOS overdrive at the highest common mode with the body at vss (threshold 0.65 V at slow_hot and 0.76 V at slow_cold, source at 0.75 V).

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
- Single finger: probe deck build/switch/scratch/c_slow_hot.cir (``ngspice -b`` in that folder), slow_hot, with a 28 um single-finger NMOS in place of cells/tgate.spice.
- Overlap alone: build/switch/scratch/d_slow_hot.cir, slow_hot, 28 um two-finger NMOS with and without junction areas.
- Threshold: build/switch/scratch/vth_slow_hot.cir and vth_slow_cold.cir, schematic cells/tgate.spice.
