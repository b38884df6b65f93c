Residual output conductance moves with the process corner
=========================================================

What was seen
-------------

The cross-coupled pair of the cell is sized to cancel the output conductance of all six inverters, centred between the slow and fast corners.
Measured by the ota bench at each corner's 100 MHz point (``signoff run signoff/haalf.toml``, schematic), the residual differential output conductance of the present 14 um cell is -1.0 % of g at tt, -4.3 % at slow_cold, -3.9 % at slow_hot and +4.2 % at fast_hot, and it changes little along the rail at each corner.
In the same run the function bench read a 10 MHz gain of +1.36 dB at slow_cold, +1.24 dB at slow_hot and -1.75 dB at fast_hot (0.17 dB at tt), and the passband error reached 3.74 dB at slow_cold with mismatch.
The earlier 36 um cell showed the same span (-0.4 % at tt, -3.6 % at ss, +4.4 % at ff).

Cause
-----

The output conductance of the cell is set by the PMOS at its minimum length, 0.15 um.
Its gds/gm at the trip point is 0.09 at ss, 0.13 at tt and 0.19 at ff, while the lvt NMOS at 0.35 um stays near 0.018 at every corner.
The cross-coupled pair cancels with a transconductance, which does not follow the PMOS drain-induced barrier lowering, so a cancellation set at one corner is off by the change in gds at the others.
A longer PMOS would flatten gds/gm (0.020 to 0.027 at 0.2 um), but its threshold rises so fast with length that at 0.16 um the headroom ratio of the 36 um cell on the 2.7 x vtune rail fell from 1.33 to 0.99 (scratch one-inverter sweep), and every PMOS longer than 0.15 um leaves the slow_cold threshold sum 0.07 V to 0.19 V above the present 1.54 V top (device length table in the transconductor note).

Attempts
--------

Each attempt was a scratch run of the ota bench deck at the four corners on the 36 um cell (schematic, the rail searched for g = 1.17 mS).

- The cancellation is centred between ss and ff. The span is -3.6 % to +4.4 %, and -4.3 % to +4.2 % in the present 14 um cell.
- Every width of the cell was raised by 10 % in turn. Each moves the residual by nearly the same amount at every corner, so no width ratio flattens it. The NMOS of g1 narrows the span most, by 0.2 points for 10 %.
- The PMOS of g3 to g6 alone was made longer (0.16 um and 0.18 um, 1.5 to 3 times as wide). The span stayed at 7.2 to 8.0 points, because g1's own PMOS sets most of it, and at 0.18 um the common-mode conductance fell to 0.74 g, which latches the ladder.

Fix
---

None yet.
The rows function_passband, passband_error and ota_residual_conductance stay on the pending list with their figures.
What remains open lies above the cell: a compensation that follows the PMOS gds rather than a transconductance, or a second tuning control that trims the pair against the diode loads at each corner.
