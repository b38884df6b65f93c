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

The graded stage now sources 1.25 times the excess of the outn side (xpgraded 5/4 um, 2.5 times the current), about 175 uS of split.
At the same points the operating point is the linear one: at slow_hot the split is 79 mV to 80 mV with the gate at 0.78 V to 0.89 V at vtune 0.50 V and 0.55 V (DC gain +0.02 dB to +0.03 dB), and at tt at 0.55 V the split is 77 mV with the gate at 0.79 V (DC gain +0.01 dB), from the same operating-point runs.

The gain has a ceiling too.
A replica held far under-cancelled by a series device that is off closes its split to a few millivolts, so a graded stage with much gain lets the comparator's offset hold the series device off.
With the stage at twice the excess current (280 uS), the sign-off run at commit 6b262e5 had 6 of the 100 samples of the passband row that could not be tuned to 100 MHz, four of them reaching only 37 MHz to 47 MHz at vtune 0.55 V.
At 1.25 times, ``signoff sim signoff/haalf.toml pass --corner tt`` and ``--corner slow_hot`` (20 samples each, extracted core) tune 20 of 20 and 19 of 20 samples, against 19 and 16 at twice the current.
The remaining slow_hot sample still finds no cutoff within 0.2 % of 100 MHz, so the breaker's discrimination by the sign of the split stays marginal at the top of the tune input under mismatch.
A breaker that also needs the series device at its on end before it acts would separate the two states, and it is not built.

In the sign-off of ``.ci/run`` on a clean clone of commit 51440e9 the latch bench at vtune 0.55 V and 1.71 V finds the linear operating point and recovers in 1.32 us to 2.46 us at every corner, and the qloop bench tunes to 120 MHz at slow_hot (71.9 deg).
Under mismatch 3 of the 100 samples of the passband row still cannot be tuned, and two tuned samples reach 6.7 dB and 7.1 dB.
