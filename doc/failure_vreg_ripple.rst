Rail ripple over budget
=======================

What was seen
-------------

The thd bench prints the 20 MHz tone of vreg with the filter tuned to 100 MHz and a full-scale 10 MHz input.
It reads 12.3 mV at tt, 14.5 mV at slow_cold, 13.4 mV at slow_hot and 8.8 mV at fast_hot against the 5 mV budget (``signoff run signoff/haalf.toml``, row regulator_ripple, schematic).
The THD row is met at every corner (-35.5 dBc at worst, fast_hot).

Cause
-----

The square-law terms of the cells cancel in the differential output but add in the supply, so the filter draws 200 uA to 500 uA at twice the signal frequency.
At 20 MHz the loop has no gain left, and vreg is held only by the 11 pF bypass, the 1.25 kohm branch of the decoupling capacitor and the cells themselves, 24 ohm to 70 ohm in all (regulator note, section Ripple).

Fix
---

None yet.
A scratch run with the bypass raised from 11 pF to 74 pF lowered the ripple to 7 mV to 10.5 mV, but THD fell to -32.2 dBc at tt and slow_cold and the phase margin to 45.6 deg (slow_cold, vtune 0.25 V, slow range), so the bypass stayed at 11 pF.
The row is on the pending list.
