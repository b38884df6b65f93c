Dynamic range short of 48 dB
============================

What was seen
-------------

The noise bench at slow_hot (tuned to 100 MHz, schematic, first full sign-off run, with the first 36 um cell on a 2.7 x vtune rail) gives 0.351 uA rms of output noise integrated to the cutoff, so the dynamic range is 46.1 dB against the 48 dB row.
The budget of 50.7 dB assumed g = 0.6 mS, gamma = 1 and noise from g1 and g2 alone.

Cause
-----

Two things moved the figure of the 36 um cell away from the budget.

- The tuned g was 1.17 mS, not 0.6 mS. Node 1 has no capacitor of its own: two cell inputs, two cell outputs, two switch units, the wire estimate and the 0.1 pF of the source already made 0.71 pF per side, and the tuned g follows from C1 = 0.3827 g / (2 pi 100 MHz).
  Smaller cells lower that capacitance, but the 0.1 pF of the source does not shrink with them, so on the 2.7 x vtune rail the headroom ratio at slow_cold fell and tune_fast_high was lost.
- The cross-coupled and diode inverters, which must give a common-mode conductance near g to keep the ladder's common mode stable, carry as much transconductance as g1 and make half of the output noise.
  A per-device breakdown of the same .noise run (slow_hot, 1 MHz to 100 MHz) gave 51 % of the noise power from g1 and g2 and 49 % from g3 to g6, with the load cell, the source resistor and the regulator below 0.2 %.

A sweep of the cell's width and PMOS-to-NMOS ratio (scratch decks at tt and slow_cold, cell capacitances at 100 MHz) traded the two limits against each other.
At the headroom ratio of the 36 um cell (1.27 by that measure, which gives 120.8 MHz at slow_cold), the best point was a 20 um cell with the PMOS twice as wide, estimated at 47.1 dB.
That estimate scales the measured 46.1 dB by the tuned g and was not simulated.

Fix
---

The rail law was raised from 2.7 x vtune to 2.8 x vtune, so the top of the tune range is vreg = 1.54 V, 170 mV under vdd at 1.71 V.
The headroom this buys at slow_cold was spent on a smaller cell: g1 went from 36 um to 14 um, and the g at 100 MHz fell from 1.17 mS to 0.581 mS.
The same noise bench at slow_hot then gives 0.253 uA rms and 48.9 dB (``signoff run signoff/haalf.toml``, schematic), and tune_fast_high reads 150 MHz at slow_cold.

The smaller cell has costs, all measured in the same run:

- THD at full scale is -35.5 dBc at worst (fast_hot) against -34 dBc, down from -42.1 dBc, because the node swing doubles.
- The cell's g spreads by 2.3 % at tt and 2.6 % at slow_cold (one sigma), up from 1.5 % and 1.7 %, and passband_error at tt now has 10 of 20 samples over 1 dB.
- Power fell from 2.4 mW to 1.4 mW at tt.
