Coupling between the two sides of a MIM array
=============================================

What was seen
-------------

In the first drawing, metal 4 covered every active unit to reach its top plate through a full grid of via3.
The extraction (``signoff extract signoff/lpf_core.toml lpf_core``, then ``python3 layout/wire_caps.py``) gave 41.4 fF between n2p and n2n, 57.5 fF at node 3 and 57.3 fF at node 4.
A coupling between the two sides counts twice in the load per side, so node 2 carried about 83 fF per side from it alone, and node 2 as a whole 149 fF per side of wiring.

Cause
-----

Each unit's top plate in metal 4 lies over the bottom plate of the other side in metal 3.
Magic counts the overlap of metal 4 over metal 3 (84 aF/um2) over the whole unit, also where capm lies between, and the row's band runs over the gaps between units too.

Fix
---

The top plates are reached through two via3 rows along their upper edge, under a metal 4 band 1.72 um tall, so metal 4 no longer covers the units.
The dummies keep full via3 grids, because their plates are shorted and couple nothing.
The coupling fell to 25.8 fF, 32.2 fF and 31.3 fF at nodes 2 to 4 and to 20.8 fF to 38.9 fF at the range capacitors (same commands, tt, extracted).
DRC and LVS are clean with the change (``signoff run signoff/lpf_core.toml --only drc,lvs``).
