Regulator margin with a current-sink load
=========================================

What was seen
-------------

After the pass device was doubled, a 4 mA ideal current sink at vtune = 0.55 V with 0.5 pF on vreg gave 11.8 degrees of phase margin and 1.6 dB of gain margin at tt, with the crossover at 209 MHz.
At slow_cold and fast_hot the margins were 27 and 35 degrees.
The filter cells as the load still gave more than 90 degrees.

Cause
-----

Above the Miller zero the error amplifier has a flat gain of about gm1 times the nulling resistor.
Above the decoupling zero, vreg sees the 1.25 kohm zero resistor.
A sink adds no conductance, and with little capacitance on vreg the loop gain stays above 1 until the parasitic poles of the amplifier, where the phase is gone.
The filter cells are safe only because their own conductance, several millisiemens at the top of the tune range, loads vreg.

Fix
---

The nulling resistor went from 12.1 kohm to 8.2 kohm, which lowers the flat gain.
An 11 pF bypass capacitor straight on vreg rolls the loop off above 20 MHz.
With a 4 mA sink and 0.5 pF the smallest margins were then 84 degrees and 7.8 dB (tt), and the divider-only load kept at least 70.6 degrees.

With the 14 um cell and the 2.8 x vtune divider, a 4 mA sink and 0.5 pF gave smallest margins of 100.7 degrees (slow_hot) and 9.5 dB (tt, crossover 37 MHz), and the divider-only load kept at least 70.0 degrees.
With the design as it stands they are 78.5 degrees and 8.7 dB (both tt, crossover 59.5 MHz), and the divider-only load keeps at least 69.2 degrees (slow_hot).

Runs
----

- ``python3 sweeps/regulator_loop.py --cload 0.5p`` and ``--cload 30p``, all four corners, schematics cells/erramp.spice and cells/tunereg.spice, before and after the change.
- Present figures: ``python3 sweeps/regulator_loop.py --cload 0.5p``, all four corners, schematics cells/erramp.spice, cells/tunereg.spice (28-unit divider, 800 um pass device) and cells/ota.spice (14 um cell).
