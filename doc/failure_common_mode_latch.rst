Ladder common mode latched
==========================

What was seen
-------------

The first ladder used cells whose cross-coupled and diode inverters were 0.41 and 0.30 of g1 (9.8 um and 7.2 um against 24 um).
A scratch AC deck with the rail from a source converged on the symmetric point and showed a 104 MHz Butterworth response.
The same core inside the whole filter, run by the tune bench at tt with vtune = 0.46 V, settled with node 1 at 0.58 V, node 2 at 0.37 V and node 4 at 0.31 V instead of one trip point near 0.53 V, and it reported a cutoff of 284 MHz.

Cause
-----

Every cell inverts the common mode, so every two-cell loop of the ladder is positive common-mode feedback.
With the common-mode output conductance Gc of each cell and the common-mode transconductance g, the DC node equations of the four nodes are

.. code-block:: text

   (g + 2 Gc) v1 + g v2           = 0
   g v1 + 2 Gc v2 + g v3          = 0
   g v2 + 2 Gc v3 + g v4          = 0
   g v3 + Gc v4                   = 0

The measured cell had Gc = 0.83 g at tt (outputs held at the trip point, 100 MHz).
The matrix then has a negative eigenvalue, so the symmetric point is unstable and the common mode latches.
Driving the input of x43 and solving the rest gives the loop gain through node 4, which is 1.40 at Gc = 0.83 g.
The loop through nodes 3 and 4 alone would be 0.72, which is why a two-node estimate misses the fault: the chain through nodes 1 and 2 adds to it.

.. list-table::
   :header-rows: 1

   * - Gc / g
     - 0.83
     - 0.90
     - 1.00
     - 1.10
     - 1.20
   * - loop gain through node 4
     - 1.40
     - 1.00
     - 0.71
     - 0.54
     - 0.43

Fix
---

The cross-coupled and diode inverters were widened to 0.54 and 0.41 of g1, which gave Gc = 1.04 g to 1.13 g over the four corners and a loop gain of 0.51 to 0.63 in a 36 um cell.
The present 14 um cell keeps the ratios (0.53 and 0.41), with Gc = 1.01 g to 1.11 g and a loop gain of 0.53 to 0.69 (cm bench, ``signoff run signoff/haalf.toml``, schematic).
The wider inverters add capacitance at every node and noise at the output, which costs dynamic range.
The common-mode bench (cm) measures the loop gain of the real ladder at every corner.
