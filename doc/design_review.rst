Design review
=============

The plan was reviewed before design work by reading and hand calculation, and later by a second reading of the plan and the specification.
Each finding below has a failing case, a fix or the reason for none, and the run or test that covers it.
Figures name their run: a sign-off run is ``signoff run signoff/haalf.toml`` on the schematic, and a scratch run is a deck outside sign-off with the same kit models.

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
     - Full scale is 100 uA peak of iinp minus iinn, noise 16 kT gamma g per cell. The cell now needs g = 1.17 mS at 100 MHz (node 1 is all parasitic) and its g3 to g6 make half of the noise, so the fix does not hold.
     - noise bench at slow_hot: 46.1 dB against 48 dB, listed as pending. The model test of 8 x 16 kT gamma g fc waits for the model.
   * - R2
     - At vtune = 0.25 V the cells are off, the load is the divider alone and the loop loses its margin.
     - high
     - The loop is compensated from the divider-only load up, with a poly resistor in series with the 150 pF decoupling capacitor (zero at 0.84 MHz) and an 11 pF bypass.
     - loop bench at both tune ends, both ranges, every corner: lowest margin 76.6 deg (slow_hot, vtune 0.25, slow range).
   * - R3
     - A 20 kohm source adds conductance at node 1 and costs 0.83 dB of passband.
     - high
     - The benches model the mixer as 100 kohm differential with 0.1 pF per pin, and C1 absorbs the pin capacitance.
     - pass bench at every corner with 20 samples: 0.25 dB at tt without mismatch. The model test with the source admittance waits for the model.
   * - R4
     - At vtune = 0.55 V and vdd = 1.71 V the plan's rail was in dropout.
     - high
     - vreg = 2.7 x vtune, and the pass device (400 um) is sized for the whole filter load at fast_hot (20.5 mA at 1.485 V).
     - loop bench at vtune 0.55: erramp output 0.548 V to 0.699 V, clear of both rails. tune_fast_high at slow_cold: 120.8 MHz.
   * - R5
     - The threshold sum at minimum length leaves no headroom.
     - high
     - nfet_01v8_lvt at 0.35 um and pfet_01v8 at 0.15 um. The PMOS threshold rises so fast with length that 0.16 um already loses the headroom.
     - device table in the transconductor note. tune_fast_high at slow_cold: 120.8 MHz against 120 MHz.
   * - R6
     - A 1 um2 gate gives 8 % spread of g, and 13 of 20 ladder samples exceed 1 dB.
     - high
     - Gate areas of 12.6 um2 (NMOS) and 5.4 um2 (PMOS) in g1. Node 1 has no capacitor left to absorb more parasitic.
     - ota bench with 20 samples at tt and slow_cold, and passband_error with 20 samples: 2 of 20 samples over 1 dB at tt (worst 1.10 dB).
   * - R7
     - All cells at -2 % residual conductance give 1.00 dB of passband error.
     - medium
     - The cancellation is centred between ss and ff. It cannot be held within 0.5 % at every corner, because the PMOS output conductance at 0.15 um moves with the process (residual -3.7 % at ss, +3.5 % at ff).
     - ota bench per corner, function_passband (+1.23 dB slow_hot, -1.68 dB fast_hot) and passband_error (2.86 dB, slow_cold), listed as pending.
   * - R8
     - At vtune = 0.25 V and slow_cold the cells are off and the cutoff is a few hundred hertz.
     - medium
     - Start-up is judged at the 100 MHz point. The tune deck sweeps from 1 Hz and its measure fails when there is no -3 dB point.
     - tune bench at every corner: lowest cutoff at vtune 0.25 is 0.37 kHz (fast range). startup at every corner.
   * - R9
     - The common-mode loop gain through node 4 is near 0.9, not under 0.5.
     - medium
     - Found worse than the plan: with Gc = 0.83 g the loop gain of the whole chain is 1.4 and the ladder latched. g3 to g6 were widened to Gc = 1.04 g to 1.13 g.
     - cm bench at every corner, and the function bench, whose tuned ladder would not pass with a latched common mode.
   * - R10
     - A function bench at a fixed vtune of 0.40 V fails at the slow corners.
     - medium
     - Every bench that works at 100 MHz tunes first, by a counted search of AC runs.
     - function_passband and function_stopband at every corner. func at tt: 0.08 dB and 48.7 dB.
   * - R11
     - The CPU budget left out the start-up transients.
     - low
     - The start-up bench runs 30 us at each corner, about 13 s of CPU each.
     - the time of the whole sign-off run, printed by CI.
   * - R12
     - Rows that the specification sets on the extracted core (tuning range, passband, THD, dynamic range, model) are judged on the schematic. Drawn wiring with 5 % more capacitance than estimated would lose tune_fast_high at slow_cold while DRC and LVS pass.
     - high
     - The core is not drawn yet. When it is, lpf_core gets a configuration of kind analog, and tune, pass, thd, noise and model run on its extracted netlist against the same limits, counted in the CPU budget.
     - listed as pending. tune_fast_high has 0.7 % of margin on the schematic (120.8 MHz), so the case applies.
   * - R13
     - With settling measured against the end of a 15 us record, a rail still 1.8 % high at the end reads as settled.
     - medium
     - Final is the DC operating point of the same tuned circuit at full supply. The record runs to 30 us, and the bench fails when a signal ends more than 1 % from that point.
     - startup bench at every corner: rail 0.90 us at worst (fast_hot), common mode 0.02 us. A record cut to 10.01 us at slow_hot was refused.
