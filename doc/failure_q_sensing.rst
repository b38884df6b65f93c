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

The attempt was reverted.
A string stiff enough in common mode to hold the replica out of its latched state pulls the common mode, and one loose enough not to pull it lets the replica latch.
A sensing network was needed whose common mode follows the trip point by construction rather than by stiffness.

Second attempt
--------------

The second attempt (commit 505eb78) built such a network.

- The string's centre is held at the trip point by a bank of four trip cells, and mirrors source and sink equal currents at its two ends, so the centre bank carries no current.
- The replica is 32 cells, the sensing resistors 238 ohm and the string halves 40 ohm, stiff enough for the replica at the top of the rail.
- Eight erramps compare ``outp`` with ``refp`` and ``refn`` with ``outn`` directly, without the 0.4 dividers.
- The series device is doubled (m=1200), a clamp holds its gate under the centre plus a threshold, the gate bypass is removed, and a resistor across the series device bounds ``vregq`` to within 40 mV of ``vreg`` when the cells are below threshold.

The same work found that the compensation node of the erramp was named ``null``, which ngspice treats as a global node, so the compensation of the regulator's erramp and of every Q erramp were joined.
The node is now named ``zero``, and that fix stands with the first cut.

.. list-table:: Second attempt, every figure at commit 505eb78 with the 0.619 mS ota target
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - residual_pct, nominal (ota, schematic)
     - -0.278
     - -0.231
     - -0.256
     - +0.154
   * - pass_gain_db (func, extracted core)
     - +0.01
     - +0.15
     - +0.08
     - -0.30
   * - err_db without mismatch (pass, extracted core)
     - 0.13
     - 0.18
     - 0.17
     - 0.48
   * - worst err_db of 20 samples (pass, extracted core)
     - 1.92
     - 2.29
     - 2.24
     - 2.66
   * - q loop pm_deg, vtune 0.55 (qloop)
     - 98.8
     - 95.5
     - latched, no figure
     - 92.4

The runs were ``signoff sim signoff/haalf.toml BENCH --corner C`` (ota with ``--samples 0 --schematic``).
With 20 samples at tt the ota bench gave 2.79 % for the g spread, 2.75 % of g for the residual spread and 1.50 % for the common part, against 1.63 %, 2.13 % and 1.31 % for the first cut.
The latched start recovered in 1.60 us at slow_cold and 2.49 us at fast_hot with 1.71 V (latch), and the thd bench at tt gave -41.0 dBc with 0.32 mV between the rails.

The nominal residual is within 0.5 % of g at every corner, and the function rows are met.
Two faults remain, and they decide against this attempt.

- At slow_hot with vtune 0.55 and vdd 1.71 V the operating point of the qloop bench has a latched replica (``outp`` 0.497 V, ``outn`` 0.813 V, gate 0.02 V, ``vregq`` 3 mV under ``vreg``), which is the second state of the design review's R21.
  The centred string keeps the common mode right but does not hold the replica linear once the series device is fully on at the top of the rail.
- At vtune 0.25 the bound resistor holds ``vregq`` so close to ``vreg`` that the Q loop gain stays under one at every frequency at every corner, and the qloop bench finds no crossover to judge.

Under mismatch the worst of 20 samples is also higher at every corner than with the first cut, because the common part rose with the lower sensing gain of the 238 ohm resistors.

Fix
---

The first cut stands, with the erramp node renamed.
With that fix the first cut's Q loop keeps 87.0 deg to 89.8 deg at vtune 0.55 at every corner, and at vtune 0.25 it has a crossover at slow_hot (110.4 deg at 12.6 kHz), while at tt and fast_hot its gain stays under one and at slow_cold the bench reads the wrong sign at its lowest frequency (qloop, extracted core).
Its residual at slow_cold remains +1.09 % of g, so ota_residual_conductance stays pending there.
A sensing network that both follows the trip point and holds the replica linear with the series device fully on is still needed; a clamp of the series gate that keeps ``vregq`` a few millivolts under ``vreg`` at the top of the rail is the next step to try.
