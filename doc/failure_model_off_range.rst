Model cutoff away from the working tune range
=============================================

The first cut of the model met the cutoff agreement at the tuned 100 MHz point at every corner (0.67 % at
worst), but its tuning record (``make model_tuning``, 56 runs on the extracted core) missed in two places.

* Slow range near the top of the tune input: 3.1 % to 5.6 % high (slow_hot at 0.55 V, 80 MHz, was the worst).
  Cause: the range capacitors reach the nodes through the switches' on-resistance (about 22 ohm per side), and
  the model took each node's passive admittance as a capacitance and a conductance read at one frequency.
  The loss of a series R-C branch rises with the square of frequency, so a constant reading was right only at
  its own frequency. Fix: in the slow range the range capacitors' far plates are held and read as nodes 6 to
  9, so the channel is a conductance and the capacitor a capacitance, both independent of frequency.
  slow_hot at 0.55 V now agrees to 0.34 %.
* slow_cold below 0.5 V in both ranges, and tt in the slow range at 0.25 V: misses of 29 % to 109 %. Cause: the
  Q loop pulls vregq far below vreg there, the cells lose DC gain and the ladder's nodes settle at different DC
  levels (0.51 V, 0.27 V, 0.56 V, 0.25 V and 0.52 V at slow_cold, 0.40 V), while the model read one cell at a
  bias cell's trip point (0.44 V) for all nine. Fix: where a node sits more than 20 mV from the trip point,
  each cell is read at its own input and output levels. slow_cold at 0.40 V now agrees to 0.65 %.

After both fixes every point of the record agrees within 3.9 % (the note on the Python model).
