Dynamic range short of 48 dB
============================

What was seen
-------------

The noise bench at slow_hot (tuned to 100 MHz, schematic, first full sign-off run) gives 0.351 uA rms of output noise integrated to the cutoff, so the dynamic range is 46.1 dB against the 48 dB row.
The budget of 50.7 dB assumed g = 0.6 mS, gamma = 1 and noise from g1 and g2 alone.

Cause
-----

Two things move the figure away from the budget.

- The tuned g is 1.17 mS, not 0.6 mS. Node 1 has no capacitor of its own: two cell inputs, two cell outputs, two switch units, the wire estimate and the 0.1 pF of the source already make 0.71 pF per side, and the tuned g follows from C1 = 0.3827 g / (2 pi 100 MHz).
  Smaller cells lower that capacitance, but the 0.1 pF of the source does not shrink with them, so the headroom ratio at slow_cold falls and tune_fast_high is lost.
- The cross-coupled and diode inverters, which must give a common-mode conductance near g to keep the ladder's common mode stable, carry as much transconductance as g1 and make half of the output noise.
  A per-device breakdown of the same .noise run (slow_hot, 1 MHz to 100 MHz) gave 51 % of the noise power from g1 and g2 and 49 % from g3 to g6, with the load cell, the source resistor and the regulator below 0.2 %.

A sweep of the cell's width and PMOS-to-NMOS ratio (scratch decks at tt and slow_cold, cell capacitances at 100 MHz) traded the two limits against each other.
At the headroom ratio of the present cell (1.27 by that measure, which gives 120.8 MHz at slow_cold), the best point was a 20 um cell with the PMOS twice as wide, estimated at 47.1 dB.
That estimate scales the measured 46.1 dB by the tuned g and was not simulated.

Fix
---

None yet, and the row stays on the pending list.
The dynamic range row, the headroom at slow_cold and the common-mode stability pull against each other through the node-1 capacitance and the noise of g3 to g6.
