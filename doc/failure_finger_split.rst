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

Every device in cells/ota.spice now carries nf=2, as the layout draws it (the layout script reads nf, and LVS matches the two fingers).
With nf=2 the schematic and the two extracted fingers simulate alike.
After the fix, the same two runs give -0.17 dB on the schematic and -0.12 dB on the extracted core.
A replica that stays schematic must be written with exactly the fingers of the drawn cell it stands for.
