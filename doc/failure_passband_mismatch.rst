Passband error under mismatch
=============================

What was seen
-------------

The passband_error row asks for 1 dB or less in the worst of 20 mismatch samples at every corner.
It has been missed in every attempt so far.

.. list-table:: Worst of 20 samples, dB (in brackets the error without mismatch)
   :header-rows: 1

   * - Attempt
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1, no Q rail, schematic core
     - 1.64 (0.47)
     - 3.74
     - 3.11
     - 2.85
   * - 2, first cut of the Q rail, extracted core
     - 1.53 (0.30)
     - 2.13 (0.60)
     - 1.59 (0.16)
     - 1.57 (0.65)
   * - 3, second Q rail attempt, extracted core
     - 1.92 (0.13)
     - 2.29 (0.18)
     - 2.24 (0.17)
     - 2.66 (0.48)
   * - 4, first cut with the erramp node fixed, extracted core
     - 1.70 (0.17)
     - 2.08 (0.61)
     - 1.74 (0.21)
     - 1.44 (0.34)

Attempts 2 to 4 are the three records that the passband_error row names, in that order.
Each was run at its own commit in a worktree of its own, after ``make layout`` there, with ``signoff sim signoff/haalf.toml pass --corner C -j 3`` at each of the four corners (extracted core, other blocks as schematics, 20 samples with the seeds fixed by the configuration), and the record keeps what signoff printed.
The records give the figures of the earlier runs of the same commits to the last digit shown, so the table is unchanged.
Attempt 1 is the sign-off run before the Q rail and has no record.

.. list-table:: Samples over 1 dB, of 20
   :header-rows: 1

   * - Attempt
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 2, commit ef7cc8b
     - 4
     - 6
     - 4
     - 7
   * - 3, commit 505eb78
     - 10
     - 13
     - 8
     - 6
   * - 4, commit 4859e9b
     - 5
     - 7
     - 4
     - 2

Attempt 2 is the first cut of the Q rail, whose erramp compensation node was still named ``null``, with the 400 um pass device.
Attempt 3 is the second Q rail attempt, described in the note on Q rail sensing.
Attempt 4 is the design as it stands, the first cut with the node renamed ``zero`` and the 800 um pass device.

Cause
-----

Two parts add up.

- The nominal error, that is the residual output conductance common to all cells, was 2 dB at the slow and fast corners before the Q rail and is 0.2 dB to 0.6 dB with it.
  At fast_hot the remaining part comes from the Q loop running out of range at the filter's own tuned rail: the core tunes to about 1.01 V of vreg there, below the rail at which the ota bench judged the residual, and at that rail the replica wants more cancellation than vregq = vreg gives (series gate at its low end, 0.19 V).
  The DC gain of the tuned filter at fast_hot is then 0.968 (-0.28 dB), which the ladder equations give for a uniform residual of +0.8 % of g, while the ota bench read -0.13 %.
  These figures come from operating points of the deck that ``signoff sim signoff/haalf.toml func --corner fast_hot --schematic`` wrote for attempt 2, run again with 1 uA of DC in place of the tones, and of the ota deck with vreg held at the core's rail; those two decks were edited by hand and are not kept.
  The ota bench now judges the cell at the g of the drawn node 1 (0.619 mS) instead of the planned 0.581 mS.
- The mismatch part is set by the spread of each cell (for the drawn cell about 1.6 % to 1.9 % sigma of g and 1.7 % to 2.0 % of residual per cell at tt and slow_cold, from the records of the two spread rows in the note "Transconductor mismatch spread") and by the residual common to the cells of a sample, which the replica's mismatch and the sensing offsets make (1.09 % to 1.50 % sigma in the ota bench runs at tt).

The sizing study (the note "Transconductor sizing") carries measured spreads through the ladder equations, as they stood before Iout counted the next-stage load's capacitive current.
With the drawn cell the median worst of 20 is 2.00 dB at 1.31 % common and 1.55 dB at 0.5 % common.
The best cell that fits node 1, the dynamic range and the headroom (NMOS at 0.45 um) gives 1.85 dB and 1.37 dB.
The row needs a common part of 0.5 % or less and a per-cell spread of 1.29 % or less, and no cell that fits node 1 comes near that spread, because node 1 has no capacitor of its own and every femtofarad of gate raises the g that the dynamic range pays for.

Fix
---

None within the architecture.
The row is out of reach with this node 1 and stays on the pending list with its best figures: 1.53 dB at tt and 1.59 dB at slow_hot (attempt 2), 2.08 dB at slow_cold and 1.44 dB at fast_hot (attempt 4).
Attempt 4, the design as it stands, has the lowest worst corner of the three records (2.08 dB at slow_cold).
A lower common part needs a sensing scheme without the DC offsets of the replica and the erramp (chopping, which needs a clock), and a lower per-cell spread needs a node 1 with room for larger gates, for example a lower noise per cell that lets the dynamic range absorb a larger C1.
