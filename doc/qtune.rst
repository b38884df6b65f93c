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
Two averaging dividers form 0.4 (outp + refn) and 0.4 (outn + refp), which keeps the erramp inputs under 0.5 V for the PMOS input pair at slow_cold. They are 20 kohm seen from the erramp inputs, because at 40 kohm their pole with the input capacitance fell near the crossover at slow_cold.
Four erramp cells in parallel drive the gate of the series device.
The erramp's compensation node is named ``zero``, because ngspice treats a node named ``null`` as global, which once joined the compensation of every erramp on the chip.
When the replica is over-cancelled, the gate rises and ``vregq`` falls, which weakens g3 and g6 until the null is reached.

A fixed share of the string current (about 2.4 uA, 0.2375 of the reference) is sourced into ``outp`` and sunk from ``outn``, which shifts the null by about +0.55 % of g and centres the remaining error of the 80 mV split and the divider load between the corners.
Because it is a share of the string current, the shift scales with v.

The sensing resistors are chosen for gain, not stiffness.
With 16 cells over-cancelled by more than about 1/(16 g (R_sense + R_mid)), the replica's negative conductance outweighs the sensing network and it has a second, latched state, which the latch breaker below removes.

Latch breaker
-------------

With ``vregq`` near ``vreg`` the replica is over-cancelled, and at the larger drives its negative conductance outweighs the sensing path.
It then has three DC states: latched with ``outp`` high, which reads as over-cancelled, so the loop lowers ``vregq`` and leaves it by itself, latched with ``outn`` above ``outp``, which reads as under-cancelled and would hold the series device fully on, and an unstable middle state between, with the split a few millivolts negative, which ngspice's operating point finds.
Two stages on vdd remove the last two, and both stay off while the split is positive, as it is in every linear state:

* a clamp stage acts on the replica itself: once the split turns negative it drives up to 280 uA into ``outp`` and out of ``outn`` (a 40 uA pair whose excess current is mirrored seven times), about 3.5 mS of split, more than the replica's negative conductance at the top of the tune input,
* a strong stage fires once ``outn`` is above ``refp``, which happens only in the latched state, and lifts ``comparep`` to about two thirds of vdd through 10 kohm, so the erramps themselves turn the series device off.

The clamp moves only the replica, so its offset cannot hold the loop.
A comparator that steered current into the erramp inputs instead could not separate the two cases, because there the middle state sits only a few millivolts below a zero split, as close as a replica held far under-cancelled sits above it (the note on the replica resting in its unstable middle state).

Master's Q rail
---------------

The frequency-tuning master's four cells must not draw their update-rate current from the ladder's ``vregq``.
A copy of the series device scaled to four of the 28 cells on ``vregq`` (m = 386 of 2700) shares the gate node and feeds ``vregqm``, with the same bleed per cell (4.9 kohm) and 7.3 pF to ``vreg``, so its drop follows that of ``vregq`` for the same gate once the master loads it as four cells.
Until the master is built only its bleed loads ``vregqm``, which then sits at 0.7 to 0.8 of the ladder's drop (schematic runs of a copy of the ota bench that printed the master's drop).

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

The loop is the erramp bank, the series device, the 18 pF bypass from ``vregq`` to ``vreg`` with the bleed and the g3 and g6 load of the ladder and the replica as its load, and the replica's sensing path.
The qloop bench cuts the loop at the series gate and combines voltage and current injection.
It also prints min ``|1 + T|`` over 10 Hz to 1 GHz, which exists where the loop gain never reaches one, and the residual of a probe cell on the filter's own rails.
With the filter tuned to 80 MHz and 120 MHz the margin is 60.9 deg to 84.6 deg at every corner, with the series gate between 0.35 V and 0.74 V, so the loop keeps control across the span.
At the top of the tune input, where g is largest, the loop crosses at 2.2 MHz to 10.9 MHz with 52.8 deg (slow_hot) to 76.6 deg (fast_hot), and min ``|1 + T|`` is 0.599 to 0.878.
At vtune = 0.25 V the cells are below threshold except at fast_hot and slow_hot, and at tt, slow_cold and fast_cold the loop rests at its off end with a gain far under one (min ``|1 + T|`` 0.9990 to 0.9992).
These figures are from the qloop bench in the same ``make signoff`` run as the Results below.

Rail bypass and ripple
----------------------

The series device runs in triode with its gate bypassed to ``vreg`` (7.3 pF) and ``vregq`` bypassed to ``vreg`` (18 pF), so both rails carry the same ripple of the 20 MHz supply current.
The thd bench prints the 20 MHz tone of ``vreg - vregq`` as rail_difference_mv, held at 1 mV or less because 1 mV between the rails moves the residual by about 0.4 % of g.
The 20 MHz current of the pairs sees the series device's triode resistance, about the drop over the device current, which grows with the drop of the widened pair.
A 700 ohm bleed from ``vregq`` pulls about 2 mA more through a larger series device (m = 2700), which lowers that resistance for the same drop.
A larger bypass instead left 1.17 mV at slow_cold with 127 pF, and 218 pF held the rail difference only at the cost of the loop's margin at the top of the tune input (the note on Q rail sensing, third attempt).
At the bottom of the tune input the Q loop rests at its off end and the bleed leaves ``vreg``, so a 2.8 kohm load on ``vreg`` keeps the regulator's light-load margin.

Start-up and latched start
--------------------------

Start-up includes ``vregq`` and the replica outputs in op_settle_us.
The latch bench starts the filter from a replica latched either way by initial conditions, with ``vregq`` at ``vreg``, and records the time until the rails, the replica and the node common modes are within 1 % of their final values.
It runs tuned to 100 MHz at slow_cold and fast_hot, and at vtune 0.55 V at every corner, all at 1.71 V, because the replica's drive is largest at the top of the tune input.

Results
-------

The figures are from ``make signoff`` on the design of commit 28c7ecd (narrow PMOS fingers, NMOS at 0.46 um), with the ota bench on the schematic cell at the g of the drawn node 1 (0.663 mS) and the filter benches on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - residual_pct at 80 and 120 MHz (qloop, % of g)
     - +0.13, +0.10
     - +0.21, +0.18
     - +0.13, +0.09
     - +0.14, +0.04
     - +0.08, +0.03
   * - pm_deg at 80 and 120 MHz (qloop)
     - 70.9, 67.5
     - 66.4, 60.9
     - 70.6, 68.8
     - 83.3, 80.0
     - 84.6, 80.2
   * - pm_deg at vtune 0.25 and 0.55 (qloop)
     - none, 54.5
     - none, 58.7
     - 92.0, 52.8
     - 94.5, 76.6
     - none, 65.2
   * - min abs(1 + T) at vtune 0.25 and 0.55 (qloop)
     - 0.9992, 0.624
     - 0.9990, 0.607
     - 0.976, 0.599
     - 0.972, 0.878
     - 0.9991, 0.782
   * - common_pct, sigma of 20 samples (ota, % of g)
     - 0.80
     - 0.87
     -
     -
     -
   * - recover_us, latched start at 1.71 V, 100 MHz and vtune 0.55
     - -, 1.38
     - 2.02, 1.96
     - -, 1.72
     - 1.76, 1.25
     - -, 1.09
   * - rail_difference_mv, 20 MHz
     - 0.32
     - 0.63
     - 0.41
     - 0.10
     - 0.08
   * - vreg_ripple_mv, 20 MHz
     - 2.09
     - 1.65
     - 1.73
     - 2.39
     - 2.27

"none" means the loop gain reads a wrong sign at 10 Hz with a magnitude far under one, so there is no crossover.
