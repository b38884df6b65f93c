Replica resting in its unstable middle state
============================================

What was seen
-------------

With the third Q rail attempt (3 kohm sensing, string centred on the trip point, latch breaker with its graded stage at half the excess current), the first sign-off run on the extracted core could not tune the filter to 120 MHz at slow_hot, and the latch bench at vtune 0.55 V and 1.71 V stopped at tt, slow_hot and fast_hot on a replica that read as latched in the DC operating point.
Operating points of the filter, each printed beside the cutoff of an AC run at the same tune input, showed the state.

.. list-table:: Operating point, extracted core, commit 41c100e, vdd 1.71 V
   :header-rows: 1

   * - Corner, vtune
     - outp - outn
     - series gate
     - vreg - vregq
     - DC gain
     - cutoff
   * - slow_hot, 0.48 V
     - +79 mV
     - 0.743 V
     - 48.0 mV
     - +0.03 dB
     - 150.1 MHz
   * - slow_hot, 0.50 V
     - -7.8 mV
     - 0.067 V
     - 2.0 mV
     - +3.74 dB
     - 217.3 MHz
   * - tt, 0.55 V
     - -6.2 mV
     - 0.069 V
     - 2.9 mV
     - +3.09 dB
     - 414.7 MHz

Above about 0.49 V at slow_hot the cutoff jumped, so the tuning search lost its bracket, and at the top of the tune input the cells were over-cancelled by about 10 % of g.

Cause
-----

With vregq at vreg the replica is over-cancelled, and its 16 cells' negative conductance outweighs the 4 kohm sensing path, so it has three DC states for the same rails.
The middle one has its split at 2v / (1 + 16 e g R), a few millivolts negative when the drive 16 |e| g R is large, which it is at the top of the tune input.
Alone it is unstable, but a DC solution need not be stable, and ngspice's operating point found it.
The graded stage of the breaker sourced too little current into comparep at a split of -6 mV to -8 mV to outweigh the erramps' under-cancelled reading, so the series device stayed fully on and the middle state was a resting point of the whole loop.

Fix
---

A graded stage at more gain removed the middle state but made a second one.
At twice the excess current (280 uS of split) the operating points above became the linear ones (at slow_hot a split of 79 mV to 80 mV with the gate at 0.78 V to 0.89 V at vtune 0.50 V and 0.55 V, at tt a split of 77 mV at 0.55 V).
But a replica held far under-cancelled by a series device that is off also closes its split to a few millivolts, so the comparator's offset could then hold the series device off.
In the sign-off run at commit 6b262e5, 6 of the 100 samples of the passband row could not be tuned to 100 MHz, four of them reaching only 37 MHz to 47 MHz at vtune 0.55 V.
At 1.25 times the excess current (commit 51440e9) 3 of the 100 samples still failed.
A current into the erramp inputs cannot separate the two cases, because both sit within a few millivolts of a zero split.

The breaker now acts on the replica itself.
Its clamp stage drives up to 280 uA into outp and out of outn once the split turns negative, about 3.5 mS of split, more than the replica's negative conductance at the top of the tune input, so the middle state is no DC solution.
It only moves the replica, so its offset cannot hold the loop, and the strong stage into the erramp inputs still removes the latched state.
In the sign-off of ``.ci/run`` on a clean clone of commit 150fcc4 all 100 samples of the passband row tune to 100 MHz, the latch bench at vtune 0.55 V and 1.71 V recovers in 1.03 us to 2.03 us at every corner, and the qloop bench tunes to 120 MHz at slow_hot (68.0 deg).
