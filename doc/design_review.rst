Design review
=============

The plan was reviewed before design work by reading and hand calculation, then a second time by a reading of the plan and the specification.
Each change of the architecture since then was reviewed the same way, by reading with only the specification, the plan and the list of changes at hand, and no simulation.
Each finding below has a failing case, a fix or the reason for none, and the run or test that covers it.
Figures name their run: a sign-off run is ``signoff run signoff/haalf.toml`` on the schematic with the present cell (g1 14 um, vreg = 2.8 x vtune).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figure where run
   * - R1
     - Dynamic range at slow_hot with g = 1 mS and gamma = 1 is 49.0 dB, and the budget assumed half the noise.
     - high
     - Full scale is 100 uA peak of iinp minus iinn, noise 16 kT gamma g per cell. Node 1 is all parasitic, so the tuned g follows from its capacitance. The 14 um cell tunes to 100 MHz at g = 0.581 mS. Its g3 to g6 make about half of the noise (gamma of the whole cell 1.13 to 1.38).
     - noise bench at slow_hot: 48.9 dB against 48 dB. The model test of 8 x 16 kT gamma g fc waits for the model.
   * - R2
     - At vtune = 0.25 V the cells are off, the load is the divider alone and the loop loses its margin.
     - high
     - The loop is compensated from the divider-only load up, with a poly resistor in series with the 150 pF decoupling capacitor (zero at 0.84 MHz) and an 11 pF bypass.
     - loop bench at both tune ends, both ranges, every corner: lowest margin 73.5 deg (slow_hot).
   * - R3
     - A 20 kohm source adds conductance at node 1 and costs 0.83 dB of passband.
     - high
     - The benches model the mixer as 100 kohm differential with 0.1 pF per pin, and C1 absorbs the pin capacitance.
     - pass bench at every corner with 20 samples. The model test with the source admittance waits for the model.
   * - R4
     - At vtune = 0.55 V and vdd = 1.71 V the plan's rail was in dropout.
     - high
     - The pass device (800 um since the Q replica joined vreg) is sized for the whole load on vreg. The rail law is now 2.8 x vtune, so the top of the range is 1.54 V and 170 mV remain across the pass device at vdd = 1.71 V, above the 150 mV the plan allows for dropout.
     - loop bench at vtune 0.55 at every corner, with the erramp output printed. tune_fast_high at slow_cold: 150.0 MHz.
   * - R5
     - The threshold sum at minimum length leaves no headroom.
     - high
     - nfet_01v8_lvt at 0.35 um and pfet_01v8 at 0.15 um. The PMOS threshold rises so fast with length that every PMOS longer than 0.15 um puts the slow_cold sum above the 1.54 V top.
     - device length table in the transconductor note. tune_fast_high at slow_cold: 150.0 MHz against 120 MHz.
   * - R6
     - A 1 um2 gate gives 8 % spread of g, and 13 of 20 ladder samples exceed 1 dB.
     - high
     - Not met. The gates of g1 are 4.9 um2 (NMOS) and 2.1 um2 (PMOS), because a larger cell raises C1 and with it g, which costs the dynamic range (see D2).
     - ota bench with 20 samples: g spread 2.28 % at tt and 2.61 % at slow_cold. passband_error at tt: 10 of 20 samples over 1 dB, worst 1.64 dB. Both pending.
   * - R7
     - All cells at -2 % residual conductance give 1.00 dB of passband error.
     - medium
     - Not met. The cancellation is centred between the corners, but the PMOS output conductance at 0.15 um moves with the process, so the residual spans -4.3 % to +4.2 %.
     - ota bench per corner, function_passband (+1.36 dB slow_cold, -1.75 dB fast_hot) and passband_error (3.74 dB, slow_cold), all pending.
   * - R8
     - At vtune = 0.25 V and slow_cold the cells are off and the cutoff is a few hundred hertz.
     - medium
     - Start-up is judged at the 100 MHz point. The tune deck sweeps from 1 Hz and its measure fails when there is no -3 dB point.
     - tune bench at every corner: the lowest cutoff at vtune 0.25 is 0.3 kHz (slow_cold, fast range). startup at every corner.
   * - R9
     - The common-mode loop gain through node 4 is near 0.9, not under 0.5.
     - medium
     - Found worse than the plan: with Gc = 0.83 g the loop gain of the whole chain is 1.4 and the ladder latched. g3 to g6 were widened to 0.53 and 0.41 of g1, which gives Gc = 1.01 g to 1.11 g.
     - cm bench at every corner: loop gain 0.53 to 0.69.
   * - R10
     - A function bench at a fixed vtune of 0.40 V fails at the slow corners.
     - medium
     - Every bench that works at 100 MHz tunes first, by a counted search of AC runs.
     - function rows at every corner. func at tt: 0.17 dB and 47.8 dB.
   * - R11
     - The CPU budget left out the start-up transients.
     - low
     - The start-up bench runs 30 us at each corner, about 13 s of CPU each.
     - the time of the whole sign-off run, printed by CI (under 2 minutes on 8 cores).
   * - R12
     - Rows that the specification sets on the extracted core (tuning range, passband, THD, dynamic range, model) are judged on the schematic. Drawn wiring with 5 % more capacitance than estimated would lose tune_fast_high at slow_cold while DRC and LVS pass.
     - high
     - The core is not drawn yet. When it is, lpf_core gets a configuration of kind analog, and tune, pass, thd, noise and model run on its extracted netlist against the same limits, counted in the CPU budget.
     - listed as pending. tune_fast_high now has 25 % of margin on the schematic (150.0 MHz). The dynamic range has 0.9 dB, which lets C1 grow by about 23 % before the row is lost.
   * - R13
     - With settling measured against the end of a 15 us record, a rail still 1.8 % high at the end reads as settled.
     - medium
     - Final is the DC operating point of the same tuned circuit at full supply. The record runs to 30 us, and the bench fails when vreg or a node common mode ends more than 1 % from that point.
     - startup bench at every corner: rail 0.95 us at worst (fast_hot), common mode 0.02 us. A record cut to 10.01 us at slow_hot was refused.

Review of the first transistor cut
----------------------------------

The first cut used a 36 um cell on a 2.7 x vtune rail, with g = 1.17 mS at 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Id
     - Failing case
     - Severity
     - Outcome
   * - C1
     - The residual of -3.6 % and +4.4 % of g gives +1.23 dB and -1.57 dB of DC gain at the ss and fast_hot corners before mismatch.
     - high
     - Confirmed by the function bench. A longer PMOS, the suggested fix, loses the headroom (R5), so the rows stay pending.
   * - C2
     - The negative residual at slow_hot peaks the ladder and raises the noise weight from 8.0 to 9.96 cells, so the dynamic range is 47.5 dB at gamma = 1.
     - medium
     - Confirmed (46.1 dB measured with gamma near 1.25). Fixed by the smaller cell (48.9 dB).
   * - C3
     - tune_fast_high at slow_cold has 0.67 % of margin, about 0.9 mV of vreg or 15 fF more per side at nodes 3 and 4.
     - high
     - Fixed by the 2.8 x vtune rail law, which gives 150.0 MHz.
   * - C4
     - The far plates of the range capacitors float in the fast range, so a start-up check on every node would never settle.
     - low
     - Already handled: the start-up bench judges vreg and the four node common modes only.

Review of the resized cell
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Id
     - Failing case
     - Severity
     - Outcome
   * - D1
     - The residual of -4.3 %, -3.9 % and +4.2 % gives passband errors of +2.01, +1.80 and -2.13 dB at slow_cold, slow_hot and fast_hot before mismatch.
     - high
     - Confirmed (2.22, 2.00 and 2.16 dB without mismatch, from the response sweep). The suggested fix, a separate rail for g3 to g6 set by a replica loop, is a second tuning control and an architecture change, not made here. Rows pending.
   * - D2
     - With 2.3 % of g spread per cell the DC gain spreads by about 0.58 dB (one sigma) at tt, so 20 samples all pass with a probability near 0.05. A cell sized for 1.4 % would raise C1 to 0.50 to 0.73 pF and drop the dynamic range to 47.4 to 45.7 dB.
     - high
     - Confirmed (10 of 20 tt samples over 1 dB). No cell size meets both rows, so passband_error stays pending with this analysis.
   * - D3
     - About 80 to 160 uA of supply current at 20 MHz into about 155 ohm at vreg gives 12 to 25 mV of ripple against the 5 mV budget.
     - low
     - Confirmed: the thd bench now prints the 20 MHz tone of vreg, and a row of our own holds it to 5 mV. The THD row, which the ripple serves, is met. The ripple row is pending.
