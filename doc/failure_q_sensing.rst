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

Third attempt
-------------

The third attempt (commits 41c100e to 150fcc4) follows the design review's findings on the Q control window.
The pair's PMOS halves are 10.1 um, so every corner is over-cancelled at vregq = vreg (2.2 % of g at fast_cold's 80 MHz rail, the least), and the sensing is rebuilt so that its common mode follows the trip point by construction.

- The string's centre is held at the trip point by two trip cells, and equal mirrored currents of 40 uA from vdd are sourced into ``refp`` and sunk from ``refn``, so 2v is 80 mV about the trip point at tt (73 mV at slow_cold, 88 mV at fast_hot).
- The split stays small on purpose. With the centred string and 2v = 200 mV slow_cold still read +1.7 % of g in a schematic run, because the large-signal conductance over the split bends away from the small-signal residual. At 80 mV this error spreads over about 0.4 % of g across the corners.
- The sensing resistors are 3 kohm and the string halves 1 kohm, chosen for sensing gain. The replica therefore has latched states at the larger drives, and a latch breaker removes them instead of stiffness.
- The breaker is a clamp stage on the replica's outputs and a strong stage into the erramp inputs (the note on the Q rail describes both).
- A null shift of 1.25 uA, a fixed share of the string current, centres the remaining chord error between the corners.
- A 2 mA bleed through a larger series device holds the rail difference, with the bypass at 18 pF, and a 2.8 kohm load on vreg keeps the regulator's light-load margin.
- The master's cells get their own series device and bleed on the same gate (``vregqm``).

.. list-table:: Third attempt, extracted core, ``signoff run signoff/haalf.toml`` in ``.ci/run`` on a clean clone of commit 150fcc4
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - residual_pct at 80 and 120 MHz (qloop, % of g)
     - -0.05, -0.02
     - +0.15, +0.18
     - -0.05, -0.03
     - -0.16, -0.17
     - -0.12, -0.06
   * - pm_deg at 80 and 120 MHz (qloop)
     - 68.6, 64.8
     - 63.9, 57.0
     - 69.0, 68.0
     - 78.3, 72.1
     - 84.5, 75.0
   * - min abs(1 + T) at vtune 0.55 (qloop)
     - 0.530
     - 0.547
     - 0.543
     - 0.556
     - 0.571
   * - gc_ratio (ota, schematic)
     - 1.008
     - 0.958
     - 0.952
     - 1.079
     - 1.104
   * - rail_difference_mv (thd)
     - 0.39
     - 0.73
     - 0.57
     - 0.20
     - 0.09
   * - thd_dbc (thd)
     - -40.9
     - -37.7
     - -47.8
     - -41.7
     - -36.7

The residual is within 0.5 % of g across the used span at every corner, the series device keeps control there, and the locked Q row is met at every corner.
All 100 samples of the passband row tune to 100 MHz.
The common part of the residual under mismatch fell from 1.09 % to 0.81 % of g at tt (ota, 20 samples, schematic), because the sensing gain rose.
It is still above the 0.5 % budget, because what is left is the replica's own mismatch and its cells' offset current over the split, which more sensing gain does not lower.
The costs are power, 9.38 mW at tt against 7.86 mW with the first cut, and THD at fast_cold, -36.7 dBc against -34 dBc.
At vtune 0.55 the phase margin at fast_hot is 45.7 deg, just above its 45 deg.

Two intermediate versions were signed off on the way and are kept here because each missed a row that the final one meets.

- Commit 51440e9 had a graded stage into the erramp inputs in place of the clamp, and 218 pF from ``vregq`` to ``vreg`` in place of the bleed. min ``|1 + T|`` at vtune 0.55 was 0.456 at slow_hot and 0.471 at tt, and 3 of the 100 passband samples did not tune to 100 MHz (the note on the replica resting in its unstable middle state).
- With that breaker, 127 pF gave 0.519 at slow_hot (57.4 deg) but 1.17 mV between the rails at slow_cold, and a 2 mA bleed with the graded stage's gain at twice the excess current gave 0.66 mV at slow_cold but only 38 deg at slow_hot's top. The final version also has 20 kohm erramp input dividers in place of 40 kohm, whose pole with the erramp inputs had sat near the crossover. These were one ``signoff sim signoff/haalf.toml qloop --corner slow_hot --at vtune=0.55`` and one ``thd --corner slow_cold`` each, extracted core, on copies of commit 6b262e5.
