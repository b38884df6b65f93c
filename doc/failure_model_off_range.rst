Model cutoff away from the working tune range
=============================================

The model meets the cutoff agreement at the tuned 100 MHz point at every corner (0.67 % at worst), but the
tuning record (``make model_tuning``, 56 runs on the extracted core) shows two places where it does not
follow the transistors.

* Slow range near the top of the tune input: 3.1 % to 5.6 % high (slow_hot at 0.55 V, 80 MHz, is the worst).
  Cause: the range capacitors reach the nodes through the switches' on-resistance, and the model takes each
  node's passive admittance as a capacitance and a conductance read at one frequency. The loss of a series
  R-C branch rises with the square of frequency, so a constant reading is right only at its own frequency.
  Fix, not made: a series R-C branch per node, fitted from the fast-range and slow-range readings.
* slow_cold below 0.5 V in both ranges, and tt in the slow range at 0.25 V: misses of 29 % to 109 %.
  Cause: the Q loop pulls vregq far below vreg there, the cells lose DC gain and the ladder's nodes settle at
  different DC levels (0.51 V, 0.27 V, 0.56 V, 0.25 V and 0.52 V at slow_cold, 0.40 V), while the model reads
  one cell at a bias cell's trip point (0.44 V) for all nine. Fix, not made: read each cell at its own input and
  output levels from the filter's operating point.

Neither place is where the filter is used: at each corner the tune input for 100 MHz (0.365 V to 0.536 V)
and for 25 MHz lies where the record agrees within 2 %. The figures and the command are in the note on the
Python model.
