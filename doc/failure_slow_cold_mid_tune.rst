Q loop at its off end in the middle of the tune input at slow_cold
===================================================================

What was seen
-------------

At slow_cold the filter is broken between vtune 0.40 V and 0.47 V.
The DC gain is 1 dB to 2 dB low and the cutoff falls as the tune input rises, from 16.2 MHz at 0.40 V to 10.4 MHz at 0.45 V, before it climbs again (14.9 MHz at 0.47 V, 66.5 MHz at 0.52 V, 135 MHz at 0.55 V).
The slow range shows the same dip (4.3 MHz at 0.40 V, 2.8 MHz at 0.45 V).
These are outside the specified span, which at slow_cold is reached between about 0.53 V (80 MHz) and 0.545 V (120 MHz), with 100 MHz near 0.537 V (interpolated from the same runs).

The cutoffs come from ``signoff sim signoff/haalf.toml tune --corner slow_cold --at vtune=...`` (extracted core, commit 4859e9b).

Cause
-----

One operating point of the tune deck at 0.40 V and 0.45 V, with the series gate, the rails and the node levels printed, shows the rail that leaves its level.

.. list-table:: Operating point at slow_cold, fast range (extracted core, commit 4859e9b)
   :header-rows: 1

   * - Net
     - vtune 0.40 V
     - vtune 0.45 V
   * - vreg
     - 1.122 V
     - 1.262 V
   * - vregq
     - 0.656 V
     - 0.555 V
   * - series gate
     - 1.649 V
     - 1.602 V
   * - trip point
     - 0.439 V
     - 0.492 V
   * - node 2, node 3, node 4 common mode
     - 0.276, 0.557, 0.252 V
     - 0.720, 0.103, 0.761 V

The Q loop sits at its off end.
The erramps drive the series gate to within 60 mV of vdd, the series device is off, and vregq falls 0.47 V to 0.71 V under vreg.
At this rail the NMOS halves of g3 and g6, whose sources are on vss and which the loop cannot turn down, over-cancel the diode loads on their own, because at ss and -20 C the PMOS are weak against the lvt NMOS.
The loop then has nothing left to turn down, and its erramps saturate.

With vregq that low the PMOS halves of the cross pair carry nothing, so each cell loses part of its common-mode output conductance.
The two-cell common-mode loops of the ladder then exceed a gain of one, and the node common modes split as in the table, two nodes low and one high.
The cells leave their trip point, their g falls, and so the cutoff falls as the tune input rises.

A DC sweep of the tune input in both directions gives the same edges (off end from 0.30 V to 0.45 V, control from 0.46 V), so the state is not an artefact of the operating-point solver.
A 10 us supply ramp at vtune 0.45 V also ends in it after 30 us (vregq 0.753 V, series gate 1.23 V, node 2 at 0.128 V and node 3 at 0.758 V).
The same sweep downward from 0.55 V finds the opposite end at the top: from 0.53 V to 0.55 V the series gate sits at 13 mV and vregq 1.3 mV under vreg, which is the end that the design review's R23 describes for fast_hot.

Consequence for tuning
----------------------

- The cutoff is not monotonic in the tune input below about 0.47 V at slow_cold, so no tune search or tuning loop may start below that point and assume that a lower cutoff means a lower input.
- In this region the cutoff stays under 17 MHz, far below the lock point of either range, so a master integrator built of the same cells still reads g/C low there and a loop still steps up, which is the right direction at slow_cold (lock near 0.535 V).
- A precharge of the tuning loop to the middle of its lock span (0.45 V in the plan) lies inside this region at slow_cold. Acquisition then begins with the master's cells on a collapsed vregq, and the first decisions are taken with the Q loop at its end. The tuning loop must treat its lock flag as valid only after the Q loop is back in control, and its acquisition-time budget must include the climb out of the region.

Fix
---

None in the filter yet.
The region lies outside the tune span that the filter uses, and the design review's R23 asks that the Q loop keep control across the 80 MHz to 120 MHz span, which the Q rail's own rows judge.
A series device that cannot turn the NMOS half down leaves the off end in place, so a Q control that reaches the NMOS half, or a pair sized so that the NMOS half alone never over-cancels at slow_cold, would be needed to remove it.
