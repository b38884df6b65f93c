Transconductor schematic not written as drawn
=============================================

What was seen
-------------

With the drawn core in place, the 10 MHz gain of the tuned filter moved from -0.19 dB on the schematic to -0.77 dB on the extracted core at tt, with the tune voltage almost unchanged (0.453 V and 0.457 V).
Both figures come from `signoff sim signoff/haalf.toml func --corner tt`, with and without `--schematic`.
Capacitance alone could not explain it, because at a tenth of the cutoff the node capacitors barely touch the gain.

Cause
-----

The layout draws every transconductor device as two fingers, and Magic extracts each finger as its own device of half the width.
The schematic had one device of the whole width with nf left at 1.
The kit's BSIM4 models apply their narrow-width terms per finger, so a 14 um PMOS does not equal two 7 um PMOS at the same bias.
The ladder cells were therefore no longer copies of the qtune replica, which stays schematic, and the Q loop nulled a residual that the ladder did not have.

Fix
---

Every device in cells/ota.spice then carried nf=2, as the layout drew it (the layout script reads nf, and LVS matches the two fingers).
With nf=2 the schematic and the two extracted fingers simulate alike.
After the fix, the same two runs give -0.17 dB on the schematic and -0.12 dB on the extracted core.
A replica that stays schematic must be written with exactly the fingers of the drawn cell it stands for.

Narrow PMOS fingers
-------------------

When the PMOS were split into fingers under 1 um, the cell was first written with one instance of the whole width and nf equal to the finger count (g1 as w=14 nf=16).
The tuned figures of that schematic cell moved away from those of the extracted core at the ss and ff corners, where the Q replica and the model bench, which read the schematic cell, no longer matched the ladder; those runs were not kept.

The kit's models do not simulate nf = 16 as sixteen fingers of a sixteenth of the width.
One pfet_01v8 at 0.15 um with its source at 1.3 V, gate at 0.55 V and drain at 0.65 V (ngspice operating point, kit models of each corner, the sign-off start-up settings) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vth, w=14 nf=16 (V)
     - Vth, 16 fingers of 0.875 um (V)
     - drain current, nf form over fingers
   * - slow_cold
     - 0.819
     - 0.829
     - 1.18
   * - slow_hot
     - 0.587
     - 0.597
     - 1.08
   * - tt
     - 0.654
     - 0.654
     - 1.00
   * - fast_hot
     - 0.441
     - 0.431
     - 0.96
   * - fast_cold
     - 0.693
     - 0.683
     - 0.88

Fix: each PMOS is written as one finger with m and mult equal to its finger count (g1 as w=0.875 m=16 mult=16), which gives the same threshold and current as sixteen separate instances to ten digits at every corner in the same run.
The layout script draws m fingers, and LVS matches them with the extracted devices.
