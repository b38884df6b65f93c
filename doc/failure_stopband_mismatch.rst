Attenuation at 200 MHz under mismatch
=====================================

What was seen
-------------

The pass bench at fast_cold, 20 mismatch samples with the configuration's fixed seeds, each tuned to 100 MHz, gave 19.13 dB at 200 MHz on sample 8 against 20 dB (``signoff sim signoff/haalf.toml pass --corner fast_cold -j 8``, extracted core, design of commit 2cc1dd5).
Without mismatch every corner gave 24.7 dB to 25.8 dB, and the row stopband_200mhz judged only that run.

Cause
-----

Cell mismatch, the spread of g and residual conductance that keeps the passband row out of reach, leaves a high-Q pole pair just above the cutoff on some samples.
The tuning then finds the -3 dB point on a shoulder of the response, and the skirt comes late.

Fix
---

The row stopband_200mhz_mismatch judges the 200 MHz attenuation on every sample of the 20-sample run at every corner.
No change was made for this fault alone.
The cell with narrow PMOS fingers (the note "THD at the low end of the fast range") has a lower g spread, 1.43 % at tt and 1.65 % at slow_cold against 1.82 % and 2.09 % (ota bench, 20 samples, schematic), and the same run then gives 22.7 dB at worst, at slow_cold and fast_cold (``make signoff`` on commit 28c7ecd, extracted core).
