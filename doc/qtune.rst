Q rail (qtune)
==============

qtune sets the second rail ``vregq`` that feeds the cross-coupled pair (g3, g6) of every ladder cell, so that the residual differential output conductance of the cells stays near zero at every corner (Nauta's Q tuning).
A replica of 16 ota cells runs on the same ``vreg`` and ``vregq`` as the ladder, its output conductance is sensed at DC, and an error amplifier drives a PMOS in series from ``vreg`` to ``vregq``.
Because that device can only drop voltage, ``vregq`` never rises above ``vreg``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - vreg
     - regulated rail from tunereg, which also feeds the replica
   * - vregq
     - Q rail to the g3 and g6 sources of every ladder cell and the replica
   * - vregqm
     - Q rail of the frequency-tuning master's four cells, from its own series device on the same gate (not loaded until the master is built)
   * - vdd
     - chip supply for the error amplifiers, the string current and the latch breaker
   * - vss
     - ground

Replica and DC sensing
----------------------

The replica is 16 repeated ota instances with their inputs on a trip-point cell (one ota with every pin tied).
Their outputs ``outp`` and ``outn`` are joined and held through 3 kohm sensing resistors at the taps ``refp`` and ``refn`` of a string whose centre is held at the trip point by two more trip cells.
Equal currents of 40 uA, mirrored from one reference on vdd, are sourced into ``refp`` and sunk from ``refn``, so the taps sit 2v = 80 mV apart around the trip point whatever the process, and the centre cells carry only the mismatch of the two currents.
The replica's output common mode therefore follows the trip point by construction, which removes the common-mode pull of the first cut's fixed string.

If the replica's differential output conductance is zero, no current flows in the sensing resistors and ``outp - outn`` equals ``refp - refn``.
A negative residual pushes the outputs apart and a positive one pulls them together.
Two averaging dividers form 0.4 (outp + refn) and 0.4 (outn + refp), which keeps the erramp inputs under 0.5 V for the PMOS input pair at slow_cold.
Four erramp cells in parallel drive the gate of the series device.
The erramp's compensation node is named ``zero``, because ngspice treats a node named ``null`` as global, which once joined the compensation of every erramp on the chip.
When the replica is over-cancelled, the gate rises and ``vregq`` falls, which weakens g3 and g6 until the null is reached.

A fixed share of the string current (0.9 uA) is sourced into ``outp`` and sunk from ``outn``, which shifts the null by about +0.26 % of g and centres the remaining error of the 80 mV split and the divider load between the corners.
Because it is a share of the string current, the shift scales with v.

The sensing resistors are chosen for gain, not stiffness.
With 16 cells over-cancelled by more than about 1/(16 g (R_sense + R_mid)), the replica's negative conductance outweighs the sensing network and it has a second, latched state, which the latch breaker below removes.

Latch breaker
-------------

A replica latched with ``outp`` high reads as over-cancelled, so the loop lowers ``vregq`` and leaves that state by itself.
One latched with ``outn`` above ``outp`` reads as under-cancelled and would hold the series device fully on.
Two small comparators on vdd watch the replica's output split and steer current into ``comparep``, so that the erramps themselves drive the gate high and turn the series device off until only the linear state is left:

* a graded stage sources half of the excess of the ``outn`` side over the ``outp`` side of a 10 uA pair, about 70 uS of split, which removes the replica's unstable middle state (split a few tens of millivolts negative) as a resting point,
* a strong stage fires once ``outn`` is above ``refp``, which happens only in the latched state, and lifts ``comparep`` to about two thirds of vdd through 20 kohm.

Both stay off while the split is positive, which it is in every linear state, so they cannot hold the loop away from the null.

Master's Q rail
---------------

The frequency-tuning master's four cells must not draw their update-rate current from the ladder's ``vregq``.
A copy of the series device scaled to four of the 28 cells on ``vregq`` (m = 86 of 600) shares the gate node and feeds ``vregqm``, bypassed to ``vreg`` by 7.3 pF, so its DC level tracks ``vregq`` when the master loads it as four cells.
Until the master is built ``vregqm`` has no load and sits at ``vreg``.

Choice of N and the swing
-------------------------

Every ladder cell of a sample inherits minus the replica's own residual and the sensing error, so this part is common to the eight cells.
It has three sources:

* the replica's mismatch of residual conductance, averaged over N cells,
* the replica's input offset over the swing 2v, also averaged over N,
* the erramp offset, divided by the sensing gain, which is set by the swing and by the ratio of sensing resistance to the replica's conductance.

The erramp offset is the largest of the three, so the sensing resistors are made large for gain, and the latched state that this allows is removed by the breaker.
We kept N = 16.
The common part is 0.81 % of g at tt and 0.89 % at slow_cold (ota, 20 samples, schematic), against a budget of 0.5 % and against 1.09 % and 0.96 % with the first cut's 500 ohm sensing.

Loop and margin
---------------

The loop is the erramp bank, the series device, the 218 pF bypass from ``vregq`` to ``vreg`` with the g3 and g6 load of the ladder and the replica, and the replica's sensing path.
The qloop bench cuts the loop at the series gate and combines voltage and current injection.
It also prints min ``|1 + T|`` over 10 Hz to 1 GHz, which exists where the loop gain never reaches one, and the residual of a probe cell on the filter's own rails.
With the filter tuned to 80 MHz and 120 MHz the margin is 69.6 deg to 86.3 deg at every corner, with the series gate between 0.38 V and 0.70 V, so the loop keeps control across the span.
At the top of the tune input, where g is largest, the loop crosses at 6.7 MHz to 14.3 MHz with 49.3 deg to 68.6 deg, and min ``|1 + T|`` falls to 0.456 at slow_hot and 0.471 at tt, under the 0.5 of its row.
At vtune = 0.25 V the cells are below threshold except at fast_hot and slow_hot, and at tt, slow_cold and fast_cold the loop rests at its off end with a gain far under one (min ``|1 + T|`` 0.9993 to 0.9996).

Rail bypass and ripple
----------------------

The series device runs in triode with its gate bypassed to ``vreg`` (7.3 pF) and ``vregq`` bypassed to ``vreg`` (218 pF), so both rails carry the same ripple of the 20 MHz supply current.
The thd bench prints the 20 MHz tone of ``vreg - vregq`` as rail_difference_mv, held at 1 mV or less because 1 mV between the rails moves the residual by about 0.4 % of g.
The 20 MHz current of the pairs sees the series device's triode resistance, about the drop over the pair current (near 20 ohm at slow_cold), so the bypass must be comparable at 20 MHz, and 127 pF left 1.17 mV at slow_cold.
The larger bypass costs margin at the top of the tune input (the note on Q rail sensing, third attempt).

Start-up and latched start
--------------------------

Start-up includes ``vregq`` and the replica outputs in op_settle_us.
The latch bench starts the filter from a replica latched either way by initial conditions, with ``vregq`` at ``vreg``, and records the time until the rails, the replica and the node common modes are within 1 % of their final values.
It runs tuned to 100 MHz at slow_cold and fast_hot, and at vtune 0.55 V at every corner, all at 1.71 V, because the replica's drive is largest at the top of the tune input.

Results
-------

The figures are from ``signoff run signoff/haalf.toml`` in ``.ci/run`` on a clean clone of commit 51440e9, with the ota bench on the schematic cell at the g of the drawn node 1 (0.631 mS) and the filter benches on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - residual_pct at 80 and 120 MHz (qloop, % of g)
     - +0.01, +0.03
     - +0.21, +0.22
     - -0.00, +0.00
     - -0.09, -0.12
     - -0.06, -0.01
   * - pm_deg at 80 and 120 MHz (qloop)
     - 75.8, 73.3
     - 71.9, 69.6
     - 73.1, 71.9
     - 82.8, 79.6
     - 86.3, 81.4
   * - pm_deg at vtune 0.25 and 0.55 (qloop)
     - none, 52.6
     - none, 68.6
     - 48.7, 51.2
     - 91.0, 49.3
     - none, 56.6
   * - min abs(1 + T) at vtune 0.25 and 0.55 (qloop)
     - 0.9996, 0.471
     - 0.9994, 0.558
     - 0.648, 0.456
     - 0.944, 0.506
     - 0.9993, 0.552
   * - common_pct, sigma of 20 samples (ota, % of g)
     - 0.81
     - 0.89
     -
     -
     -
   * - recover_us, latched start at 1.71 V, 100 MHz and vtune 0.55
     - -, 1.82
     - 2.38, 2.34
     - -, 2.46
     - 1.72, 1.57
     - -, 1.32
   * - rail_difference_mv, 20 MHz
     - 0.72
     - 0.98
     - 0.59
     - 0.45
     - 0.27
   * - vreg_ripple_mv, 20 MHz
     - 3.50
     - 3.53
     - 3.11
     - 3.67
     - 3.67

"none" means the loop gain reads a wrong sign at 10 Hz with a magnitude far under one, so there is no crossover.
