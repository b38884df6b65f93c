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

The erramp offset is the largest of the three.
Because the replica must stay stable against the sensing network, N times g times the sensing resistance is bounded, so a larger N lowers the first two sources but not the third.
A larger swing lowers the offset terms but makes the sensed large-signal conductance depart further from the small-signal residual, most at slow_cold.
We kept N = 16 and 2v = 0.11 vreg from the first cut.
The common part is 1.09 % of g at tt and 0.96 % at slow_cold (ota, 20 samples, schematic, Results below), against a budget of 0.5 %, and a lower-offset sensing amplifier is needed to reach the budget.

The output common mode of the replica is the other hazard.
The residual follows the cell's output common mode steeply, and a stiff string pulls the replica's common mode toward a fixed fraction of ``vreg`` while the trip point moves with process.
This sets the spread of the nominal residual across the corners, and the attempt to loosen the string is described in the failure note on Q rail sensing.

Loop and margin
---------------

The loop is the erramp bank, the series device, the 18 pF bypass from ``vregq`` to ``vreg`` with the g3 and g6 load of the ladder and the replica, and the replica's sensing path.
The qloop bench cuts the loop at the series gate and combines voltage and current injection.
At the top of the tune range the margin is 87.0 deg to 89.8 deg at every corner, with crossovers from 1.1 MHz to 2.9 MHz.
At vtune = 0.25 V the cells are below threshold except at fast_hot, and the loop runs towards its end.
At slow_hot the bench then finds 110.4 deg at 12.6 kHz, at tt and fast_hot the loop gain stays under one at every frequency, so there is no crossover to judge, and at slow_cold it reads the wrong sign at its lowest frequency.
The row is pending at the low tune end.

Rail bypass and ripple
----------------------

The series device runs in triode with its gate bypassed to ``vreg`` (7.3 pF) and ``vregq`` bypassed to ``vreg`` (18 pF), so both rails carry the same ripple of the 20 MHz supply current.
The thd bench prints the 20 MHz tone of ``vreg - vregq`` as rail_difference_mv, held at 1 mV or less because 1 mV between the rails moves the residual by about 0.4 % of g.

Start-up and latched start
--------------------------

Start-up includes ``vregq`` and the replica outputs in op_settle_us.
The latch bench starts the tuned filter from a replica latched either way by initial conditions, with ``vregq`` at ``vreg``, and records the time until the rails, the replica and the node common modes are within 1 % of their final values.

Results
-------

The figures are from the run of every row that ``signoff run signoff/haalf.toml --only faults`` makes on the unpatched design, with the ota bench on the schematic cell at the g of the drawn node 1 (0.619 mS) and the filter benches on the extracted core, except the Q loop margins, which are from ``signoff sim signoff/haalf.toml qloop --corner C``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - residual_pct, nominal (% of g)
     - -0.19
     - +1.05
     - -0.34
     - -0.19
   * - common_pct, sigma of 20 samples (% of g)
     - 1.09
     - 0.96
     -
     -
   * - residual_pct, sigma of 20 samples (% of g)
     - 2.01
     - 2.23
     -
     -
   * - q loop pm_deg, vtune 0.55
     - 87.0
     - 88.8
     - 89.8
     - 88.3
   * - q loop pm_deg, vtune 0.25
     - no crossover
     - wrong sign at 10 Hz
     - 110.4
     - no crossover
   * - recover_us, latched start at 1.71 V
     - -
     - 1.46
     - -
     - 1.85
   * - rail_difference_mv, 20 MHz
     - 0.39
     - 0.62
     - 0.61
     - 0.04
   * - vreg_ripple_mv, 20 MHz
     - 2.94
     - 2.17
     - 2.58
     - 3.32

At fast_hot the series device ends 1.6 mV under ``vreg`` at the 0.619 mS point, so that corner is at the edge of the loop's range.
