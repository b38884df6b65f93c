Q rail sensing: common-mode pull against latch immunity
=======================================================

What was seen
-------------

With the first cut of qtune, the residual output conductance of a ladder cell with the Q loop closed is within 0.5 % of g at tt, slow_hot and fast_hot, and +1.09 % at slow_cold.
At fast_hot the series device sits at the end of its range (gate 0.19 V, vregq only 1.6 mV under vreg), so the null there is at the edge and a sample whose replica needs more over-cancellation cannot be reached.

.. list-table::
   :header-rows: 1

   * - Corner
     - residual_pct, first cut
     - drop_mv, first cut
     - residual_pct, attempt
     - drop_mv, attempt
   * - tt
     - -0.180
     - 10.0
     - -0.153
     - 19.0
   * - slow_cold
     - +1.092
     - 18.1
     - +0.414
     - 23.7
   * - slow_hot
     - -0.348
     - 23.1
     - -0.243
     - 34.7
   * - fast_hot
     - -0.125
     - 1.6
     - -0.383
     - 12.2

Every figure is from ``signoff sim signoff/haalf.toml ota --corner C --samples 0`` on the schematic, the first cut at commit 8ad8c31 and the attempt at commit e0fff3c.

Cause
-----

The loop nulls the replica, whose outputs are held by the sensing string, while a ladder cell sits at its own trip point.
The differential output conductance of the cell follows its output common mode steeply.
The stiff string of the first cut centres its taps at a fixed fraction of vreg, but the trip point over vreg moves across the corners, so the string pulls the replica's common mode off the trip point by a different amount at each corner.
A second, smaller part comes from the swing 2v, because the large-signal conductance over plus and minus v bends away from the small-signal residual, most at slow_cold.
Widening g3 and g6 to move fast_hot off the edge makes the spread larger with the first cut's string.

The attempt (g3 and g6 8.6 um, a high-ohmic string of 4.5 kohm, 600 ohm and 3.5 kohm, 300 ohm sensing resistors, 2v of 91 mV, the null shift recentred and eight erramps) lets the replica set its own common mode.
It brings every corner within 0.5 % of g, but the replica then has a second, latched DC state (outp 0.46 V under outn, series device fully on), and the tuned filter is caught in it at tt.
``signoff sim signoff/haalf.toml func --corner tt --schematic`` could not tune to 100 MHz (no cutoff within 0.2 % after 12 runs), and the qloop bench found no loop at either tune end.
The smaller sensing resistors and swing also lowered the sensing gain, and the common part of the residual under mismatch rose from 1.31 % to 2.02 % of g (``ota --corner tt``, 20 samples).

Fix
---

The attempt is reverted, and the first cut stands with ota_residual_conductance pending at slow_cold.
A string stiff enough in common mode to hold the replica out of its latched state pulls the common mode, and one loose enough not to pull it lets the replica latch.
A sensing network is needed whose common mode follows the trip point by construction rather than by stiffness, for example a string whose centre is driven by its own bank of trip cells with balanced end currents, and it must be shown free of a second DC state by a sweep of vtune in both directions before the corner runs.
