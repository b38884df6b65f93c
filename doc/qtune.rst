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
   * - vdd
     - chip supply for the error amplifiers
   * - vss
     - ground

Replica and DC sensing
----------------------

The replica is 16 repeated ota instances with their inputs on a trip-point cell (one ota with every pin tied).
Their outputs ``outp`` and ``outn`` are joined and held through 500 ohm sensing resistors at the taps ``refp`` and ``refn`` of a res_high_po string from ``vreg``.
The taps sit about 2v = 0.11 vreg apart, around the trip point.

If the replica's differential output conductance is zero, no current flows in the sensing resistors and ``outp - outn`` equals ``refp - refn``.
A negative residual pushes the outputs apart and a positive one pulls them together.
Two averaging dividers form 0.4 (outp + refn) and 0.4 (outn + refp), which keeps the error amplifier inputs under 0.5 V for the PMOS input pair at slow_cold.
Four erramp cells in parallel drive the gate of the series device.
When the replica is over-cancelled, the gate rises and ``vregq`` falls, which weakens g3 and g6 until the null is reached.

Two resistors from ``vreg`` into ``outp`` and from ``outn`` to ground shift the null by about +0.55 % of g, which centres the systematic error of the DC sensing between tt and the slow and fast corners.

The string and sensing resistors together are about 0.15 of the replica g in conductance.
That is stiff enough that the replica, which is over-cancelled before the loop acts, cannot latch its outputs while ``vregq`` equals ``vreg``.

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
The common part is 1.31 % of g at tt, against a budget of 0.5 %, and a lower-offset sensing amplifier is needed to reach the budget.

The output common mode of the replica is the other hazard.
The residual follows the cell's output common mode steeply, and a stiff string pulls the replica's common mode toward a fixed fraction of ``vreg`` while the trip point moves with process.
This sets the spread of the nominal residual across the corners, and the attempt to loosen the string is described in the failure note on Q rail sensing.

Loop and margin
---------------

The loop is the erramp bank, the series device, the 18 pF bypass from ``vregq`` to ``vreg`` with the g3 and g6 load of the ladder and the replica, and the replica's sensing path.
The qloop bench cuts the loop at the series gate and combines voltage and current injection.
At the top of the tune range the margin is 81 deg to 101 deg at every corner, with crossovers from 1.2 MHz to 5.8 MHz.
At vtune = 0.25 V the cells are below threshold except at fast_hot, and the loop runs to its end (``vregq`` 362 mV under ``vreg`` at tt).
The measured margin is then negative at tt, and at slow_cold and slow_hot the bench finds no loop gain to judge (wrong sign, or no crossing).
Only fast_hot gives a margin at that end (113.8 deg at 93 kHz).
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

All figures are on the schematic, at commit 8ad8c31 unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - residual_pct, nominal
     - -0.180 % tt, +1.092 % slow_cold, -0.348 % slow_hot, -0.125 % fast_hot
     - ``signoff sim signoff/haalf.toml ota --corner C --samples 0``
   * - drop_mv, nominal
     - 10.0 tt, 18.1 slow_cold, 23.1 slow_hot, 1.6 fast_hot
     - same runs
   * - common_pct, sigma of 20 samples
     - 1.31 % of g
     - ``signoff sim signoff/haalf.toml ota --corner tt``
   * - residual_pct, sigma of 20 samples
     - 2.13 % of g
     - same run
   * - g_ms, sigma/mean of 20 samples
     - 1.63 %
     - same run
   * - q loop pm_deg, vtune 0.55
     - 81.5 deg tt, 88.2 deg slow_cold, 81.4 deg slow_hot, 101.0 deg fast_hot
     - ``signoff sim signoff/haalf.toml qloop --corner C --schematic``
   * - q loop pm_deg, vtune 0.25
     - -7.7 deg tt, no value at slow_cold and slow_hot, 113.8 deg fast_hot
     - same runs
   * - recover_us, latched start
     - 1.62 us slow_cold, 2.44 us fast_hot
     - ``signoff sim signoff/haalf.toml latch --corner C --at vdd=1.71 --schematic``
   * - thd_dbc
     - -38.1 dBc
     - ``signoff sim signoff/haalf.toml thd --corner tt --schematic``
   * - rail_difference_mv, 20 MHz
     - 0.28 mV
     - same run
   * - vreg_ripple_mv, 20 MHz
     - 4.95 mV
     - same run
   * - op_settle_us, start-up
     - 0 us (settled before the supply reaches 1.71 V)
     - ``signoff sim signoff/haalf.toml startup --corner tt --schematic``
   * - pass_gain_db, 10 MHz
     - -0.166 dB
     - ``signoff sim signoff/haalf.toml func --corner tt --schematic``
   * - p_mw
     - 7.51 mW
     - ``signoff sim signoff/haalf.toml power --corner tt --schematic``

Not yet run on this design: thd at the slow and fast corners, func and pass at the slow and fast corners, power at the other corners, and the ota mismatch run at slow_cold.
