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
     - noise bench at slow_hot: 49.46 dB against 48 dB (extracted core, ``signoff run signoff/haalf.toml``). The model's test of 8 x 16 kT gamma g fc for ideal cells passes, and the model's noise at the four corners is within 0.3 % of the noise bench's (the note on the Python model).
   * - R2
     - At vtune = 0.25 V the cells are off, the load is the divider alone and the loop loses its margin.
     - high
     - The loop is compensated from the divider-only load up, with a poly resistor in series with the 150 pF decoupling capacitor (zero at 0.84 MHz) and an 11 pF bypass.
     - loop bench at both tune ends, both ranges, every corner: lowest margin 73.5 deg (slow_hot).
   * - R3
     - A 20 kohm source adds conductance at node 1 and costs 0.83 dB of passband.
     - high
     - The benches model the mixer as 100 kohm differential with 0.1 pF per pin, and C1 absorbs the pin capacitance.
     - pass bench at every corner with 20 samples. The model's test against the nine cells wired side by side carries the 100 kohm and 0.1 pF per pin, and another checks the resistor's 16 kT/R noise.
   * - R4
     - At vtune = 0.55 V and vdd = 1.71 V the plan's rail was in dropout.
     - high
     - The pass device (800 um since the Q replica joined vreg) is sized for the whole load on vreg. The rail law is now 2.8 x vtune, so the top of the range is 1.54 V and 170 mV remain across the pass device at vdd = 1.71 V, above the 150 mV the plan allows for dropout.
     - loop bench at vtune 0.55 at every corner, with the erramp output printed. tune_fast_high at slow_cold: 135.2 MHz on the extracted core.
   * - R5
     - The threshold sum at minimum length leaves no headroom.
     - high
     - nfet_01v8_lvt at 0.35 um and pfet_01v8 at 0.15 um. The PMOS threshold rises so fast with length that every PMOS longer than 0.15 um puts the slow_cold sum above the 1.54 V top.
     - device length table in the transconductor note. tune_fast_high at slow_cold: 135.2 MHz on the extracted core against 120 MHz.
   * - R6
     - A 1 um2 gate gives 8 % spread of g, and 13 of 20 ladder samples exceed 1 dB.
     - high
     - Not met. The gates of g1 are 4.9 um2 (NMOS) and 2.1 um2 (PMOS), because a larger cell raises C1 and with it g, which costs the dynamic range (see D2).
     - ota bench with 20 samples (``make signoff`` on commit 28c7ecd, schematic cell with narrow PMOS fingers): g spread 1.43 % at tt and 1.65 % at slow_cold. passband_error at tt, same run, extracted core: worst 1.67 dB. Both pending.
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
     - the time of the whole CI run, which it prints.
   * - R12
     - Rows that the specification sets on the extracted core (tuning range, passband, THD, dynamic range, model) are judged on the schematic. Drawn wiring with 5 % more capacitance than estimated would lose tune_fast_high at slow_cold while DRC and LVS pass.
     - high
     - lpf_core has a configuration of kind analog, and tune, pass, thd, noise, func, startup, latch, power and qloop run on its extracted netlist against the same limits. The model bench reads the same extracted netlist.
     - lpf_core is drawn, DRC and LVS clean, and extracted (``signoff run signoff/lpf_core.toml``), and the filter benches run on the extraction: tune_fast_high 135.2 MHz at slow_cold, dynamic range 49.46 dB at slow_hot.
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

Review of the Q-rail revision
-----------------------------

The revised plan (Q rail, mismatch section, node-1 floorplan) brought nine findings, R14 to R22, each with a failing case worked by reading against the first cut's measured figures.
Below is what was built for each and the run that covers it.
Figures are on the drawn cell (g1 14 um, g3 and g6 8.1 um, two fingers a device) with the first cut of the Q rail, from the run of every row that ``signoff run signoff/haalf.toml --only faults`` makes on the unpatched design. The filter benches run the extracted core, and the ota and cm benches the schematic cell. The Q loop margins are from ``signoff sim signoff/haalf.toml qloop --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figure where run
   * - R14
     - The residual follows the PMOS gds across process (-4.3 % of g at slow_cold, +4.2 % at fast_hot), so function_passband fails at three corners.
     - high
     - Nauta's Q tuning as planned: g3 and g6 run from vregq, set by qtune (16 replica cells at the trip point, DC sensing through a res_high_po string, four erramps, a triode PMOS from vreg). g3 and g6 are 8.1 um, so the loop only lowers vregq.
     - func at every corner, extracted core: 10 MHz gain -0.02 dB tt, -0.27 dB slow_cold, +0.11 dB slow_hot, -0.19 dB fast_hot, met. ota on the vregq that qtune sets (schematic, 0.619 mS): -0.19 % tt, +1.05 % slow_cold, -0.34 % slow_hot, -0.19 % fast_hot. Pending at slow_cold, where the sensing string pulls the replica off the trip point (the note on Q rail sensing).
   * - R15
     - With 2.3 % sigma of g and residual, 10 of 20 tt samples exceed 1 dB of passband error, and node 1 caps the gate area.
     - high
     - haalf/ladder.py holds the node equations with per-cell g, residual, node capacitance, the common residual and the load. The sizing study (make sizing) ran 15 cells through it. No cell that fits node 1, the dynamic range and the headroom meets the row, and the drawn cell is kept.
     - tests/test_ladder.py against the Butterworth answer. pass at every corner, 20 samples, in four recorded attempts, best 1.53 dB tt, 2.08 dB slow_cold, 1.59 dB slow_hot, 1.44 dB fast_hot, pending (the note on passband error under mismatch). The present design (``make signoff`` on commit 28c7ecd, extracted core): 1.67, 1.95, 1.53, 1.34 and 1.52 dB, and 22.7 dB at worst at 200 MHz over the same samples (the note on attenuation at 200 MHz under mismatch).
   * - R16
     - Node 1 has no capacitor of its own, so drawn wiring there raises the tuned g and costs dynamic range.
     - medium
     - The node-1 cells sit at the input pins in the drawn core, and the node bench reads each node's capacitance on the extraction, so C2 to C4 were resized from the drawn nodes (make node_caps).
     - nodes bench on the extracted core at tt (``make signoff`` on commit 28c7ecd): node 1 404.6 fF per side against the 435 fF limit. noise at slow_hot on the extracted core, same run: 48.73 dB against 48 dB.
   * - R17
     - The replica, over-cancelled before the loop acts, can latch against weak sensing resistors, and the Q loop has its own pole at the vregq bypass.
     - medium
     - The sensing string and resistors are 0.15 of the replica g, stiff enough that the over-cancelled replica does not latch. The erramp bank is compensated with the 18 pF vregq bypass, and start-up includes vregq and the replica.
     - qloop at both tune ends, every corner: 87.0 deg to 89.8 deg at vtune 0.55; at vtune 0.25 110.4 deg at slow_hot, and no crossover (tt, fast_hot) or a wrong sign at the lowest frequency (slow_cold), pending. startup with vregq and the replica outputs in op_settle_us: 0.95 us at worst for the rail and 0.86 us for the common modes (fast_hot).
   * - R18
     - A vregq that does not carry vreg's 20 MHz ripple modulates the residual, and 3 mV to 9 mV between the rails gives -32 dBc to -25 dBc.
     - high
     - The series PMOS runs in triode with its gate bypassed to vreg (7.3 pF) and vregq bypassed to vreg (18 pF). The thd bench prints the 20 MHz tone of vreg minus vregq.
     - thd at every corner: -40.4 dBc at worst (fast_hot), 0.62 mV at worst between the rails (slow_cold), vreg ripple 3.3 mV at worst.
   * - R19
     - DC sensing reads the replica's input offset over 2v and the erramp offset as residual, about 1.5 % of g with four replica cells.
     - high
     - N = 16 and 2v = 0.11 vreg, with four erramps. A second attempt with 32 cells, eight erramps and no dividers raised the common part, because its smaller sensing resistors lowered the sensing gain.
     - ota at tt with the qtune devices in the 20-sample run (``make signoff`` on commit 28c7ecd, schematic): common part 0.80 % of g, pending against 0.5 %.
   * - R20
     - The replica's own mismatch is common to all eight cells and was missing from the mismatch table.
     - high
     - The qtune devices are in every mismatch run, the 0.5 % row is judged on the nominal residual with the loop closed, and the spread row carries the cell and the common part, which the ota bench also prints alone (common_pct).
     - ota, 20 samples (``make signoff`` on commit 28c7ecd, schematic): residual spread 2.47 % tt and 2.76 % slow_cold of g (common part 0.80 % and 0.87 %), g spread 1.43 % tt and 1.65 % slow_cold, both pending.
   * - R21
     - A Q rail that can reach vdd has a latched second state with the ladder oscillating.
     - medium
     - vregq comes from vreg through the series device and never exceeds it, and g3 and g6 over-cancel at every corner with vregq = vreg.
     - latch (a replica latched by initial conditions either way) at slow_cold and fast_hot with 1.71 V: 1.46 us and 1.85 us against 5 us. A second attempt at the sensing had a latched operating point at slow_hot with vtune 0.55 and 1.71 V and was not kept.
   * - R22
     - The MIM rule read per side differentially leaves nodes 2 to 4 small by 14 % to 25 %.
     - low
     - C2 to C4 follow Cf = (Ci - Cpar)/2 per side, with Cpar read from the drawn and extracted nodes.
     - tune and pass on the extracted core at every corner: tune_fast_high 135.2 MHz at slow_cold against 120 MHz, passband error without mismatch 0.17 dB to 0.61 dB.

Findings from the built design's runs
-------------------------------------

R23 and R24 came from reading the runs of the built design rather than the plan.
Figures are from ``signoff run signoff/haalf.toml --release`` (extracted core, qloop and ota benches).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figure where run
   * - R23
     - The residual is judged at one g, and at fast_hot the filter tunes to a rail where the Q loop has run out of range (series device fully on, DC gain -0.28 dB).
     - high
     - The locked Q row tunes the filter to 80 MHz and to 120 MHz before the loop is cut, and the qloop bench prints there the residual of a probe cell on the filter's own rails, which now judges ota_residual_conductance. The third Q rail attempt (R31, R36, R37) keeps the series device off both ends across that span.
     - qloop at 80 and 120 MHz, every corner (``signoff run signoff/haalf.toml`` in ``.ci/run`` on a clean clone of commit 150fcc4): 57.0 deg to 84.5 deg, residual -0.17 % to +0.18 % of g, series gate 0.35 V to 0.74 V. Before the attempt: no crossover at fast_hot, +1.05 % of g at slow_cold.
   * - R24
     - At vtune 0.25 the Q loop gain stays under one at tt and fast_hot, and reads a wrong sign at 10 Hz at slow_cold, so the margin row can neither pass nor fail.
     - medium
     - The locked row judges the margin at 80 and 120 MHz, the span that the filter uses. The tune-end row stays, renamed q_loop_margin_tune_ends. At slow_cold the wrong sign goes with the Q loop sitting at its off end below vtune 0.46 V (the note on the Q loop at its off end at slow_cold). The bench prints min ``|1 + T|`` at every point, and its own row at the tune ends asks 0.5 or more.
     - qloop at the tune ends, same run: min ``|1 + T|`` 0.983 to 0.9999 at vtune 0.25 and 0.530 to 0.571 at vtune 0.55, every corner, against 0.5. A margin exists at vtune 0.25 only at slow_hot (96.2 deg) and fast_hot (109.8 deg), so q_loop_margin_tune_ends stays pending there.

Findings on the Q control window
--------------------------------

R31 to R37 came from reading the built design's runs at the filter's own rails, and from the fifth corner, fast_cold (ff, 1.89 V, -20 C, passives low), which the lock now carries.
The third Q rail attempt builds their fixes together: the PMOS halves of g3 and g6 set the window at fast_cold, the sensing string is centred on the trip point, a latch breaker removes the replica's latched and middle states, a bleed holds the rail difference, and the master's cells get a Q rail of their own.
Figures are from ``signoff run signoff/haalf.toml`` in ``.ci/run`` on a clean clone of commit 150fcc4 (extracted core for the filter benches, schematic cell for the ota bench) unless the line names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with the figure where run
   * - R31
     - At fast_hot's 80 MHz and 120 MHz rails the pair over-cancels by only 0.2 % to 0.7 % of g at vregq = vreg, less than the sensing's systematic error, so the Q loop sits at its on end and the locked Q row has no crossover.
     - high
     - The pair is sized for a window with the PMOS halves of g3 and g6 only, 10 fingers of 0.95 um against 6.62 um at 0.46 um for the NMOS halves: 2.2 % of g over-cancelled at fast_cold's 80 MHz rail, the least over-cancelled point, and 10.5 % at slow_cold's top, the most (``make q_window``, plain schematic cell). The fingers stay inside the pfet_01v8 model bin from 0.55 um to 1 um.
     - qloop at 80 and 120 MHz (``make signoff`` on commit 28c7ecd, extracted core): 60.9 deg to 84.6 deg at every corner, series gate 0.35 V to 0.74 V, neither end. Residual with the loop closed at the filter's rails +0.03 % to +0.21 % of g.
   * - R32
     - The latched-replica start ran only tuned to 100 MHz at slow_cold and fast_hot, not where the replica's drive is largest.
     - medium
     - The latch bench takes a tune voltage, and a row of our own runs it at vtune 0.55 V and 1.71 V at every corner. The sensing is not made stiffer. The latch breaker removes the latched state instead (R36).
     - latch at vtune 0.55 V, 1.71 V (``make signoff`` on commit 28c7ecd, extracted core): 1.38 us tt, 1.96 us slow_cold, 1.72 us slow_hot, 1.25 us fast_hot and 1.09 us fast_cold, against 5 us. An earlier breaker left no DC operating point at slow_hot and fast_hot there (commit 6b262e5).
   * - R33
     - The master's four cells on the ladder's vregq would kick the ladder's Q rail at every update.
     - medium
     - qtune carries a copy of the series device scaled to four of its 28 cells (m = 386 of 2700) on the same gate, with the same bleed per cell and 7.3 pF to vreg, as the port vregqm for the master. It has no load until the master is built.
     - Not run: the autospur bench comes with the frequency-tuning master.
   * - R34
     - ota_common_mode_conductance had no margin at slow_cold (0.9501), and a wider pair's NMOS halves would take it.
     - medium
     - Only the PMOS halves are widened, and the centred sensing keeps the residual near zero, so Gc = 2 (gm4 + gds) - r keeps its value.
     - ota (``make signoff`` on commit 28c7ecd, schematic): gc_ratio 1.000 at slow_cold and slow_hot, the two lowest, against 0.95. cm, same run: loop gain 0.46 to 0.72 against 0.9.
   * - R35
     - With the larger drops of the widened pair, vreg's ripple appears between the rails in a larger share and passes 1 mV.
     - low
     - The 20 MHz current of the pairs sees the series device's triode resistance, so a 2 mA bleed from vregq through a larger series device (m = 2700) lowers it, and the bypass stays 18 pF. A larger bypass (127 pF) left 1.17 mV at slow_cold, and 218 pF met it but cost the Q loop's margin at the top of the tune input. A 2.8 kohm load on vreg keeps the regulator's light-load margin, where the bleed leaves vreg.
     - thd (``make signoff`` on commit 28c7ecd, extracted core): rail_difference_mv 0.08 to 0.63 (slow_cold), vreg_ripple_mv 1.65 to 2.39, THD -38.9 dBc at worst tuned to 100 MHz (fast_cold). loop: 73.4 deg at worst. power 10.06 mW at tt.
   * - R36
     - At ff, 1.89 V, -20 C, outside the four corners, the cell is under-cancelled at vregq = vreg, the Q loop cannot null it, and the passband error without mismatch is 1.05 dB.
     - high
     - The lock has the fifth corner fast_cold, copied into the project, and every row runs there. The window is set at fast_cold (R31). The sensing's latched state is removed by a latch breaker, not by a narrower pair: a clamp stage on the replica's outputs removes the unstable middle state, and a strong stage into the erramp inputs turns the series device off in the latched state.
     - At fast_cold (``make signoff`` on commit 28c7ecd, extracted core): residual +0.08 % and +0.03 % of g at 80 and 120 MHz, Q margin 84.6 and 80.2 deg, 10 MHz gain -0.21 dB, passband error without mismatch 0.33 dB, THD -38.9 dBc tuned to 100 MHz and -34.07 dBc tuned to 80 MHz. A breaker steering the erramps alone could not separate the middle state from a replica held under-cancelled (the note on the replica resting in its unstable middle state).
   * - R37
     - Widening the pair on the first cut's sensing moves the sensing error at slow_cold to +1.74 % of g and Gc to 0.942, because the string pulls the replica's common mode off the trip point.
     - high
     - The string's centre is held at the trip point by two trip cells with equal mirrored currents of 40 uA into its taps (2v = 80 mV, kept small because the split's own chord error grows with it), and 3 kohm sensing resistors give the gain. A null shift of about 2.4 uA from the string current (0.2375 of its reference) centres the remaining error.
     - qloop residual at the filter's rails +0.03 % to +0.21 % of g at every corner at 80 and 120 MHz (``make signoff`` on commit 28c7ecd, extracted core). ota (schematic, 0.663 mS, same run): gc_ratio 1.000 to 1.166. Common part under mismatch 0.80 % of g at tt, 20 samples, against 0.5 % (pending with the spread rows).

Review of the narrow-finger cell
--------------------------------

The cell change below (narrow PMOS fingers, NMOS at 0.46 um, the 880 um pass device and the doubled null shift) was read against the specification and the plan with the schematic figures of the change at hand, and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Id
     - Failing case
     - Severity
     - Outcome
   * - R38
     - THD -31.8 dBc at fast_cold, 80 MHz: NMOS near weak inversion at the cold corners' low rails.
     - high
     - PMOS in sub-1 um fingers (Vtp 65 mV lower), NMOS at 0.46 um for lower K. thd at 80 MHz: -34.07 dBc worst (``make signoff`` on commit 28c7ecd, extracted).
   * - N1
     - The reach rests on the narrow model bin, which an extraction that merged the fingers would lose.
     - high
     - Extraction keeps one device a finger, and cells/ota.spice now does the same. tune_fast_high 129.6 MHz at slow_cold (``make signoff`` on commit 28c7ecd, extracted).
   * - N2
     - The planned frequency-tuning master adds about 5.6 mA on vreg, which the 880 um pass device cannot carry at ff, 1.71 V, 85 C, vtune 0.55 V.
     - medium
     - Open until the master is built, and its load is sized with it.
   * - N3
     - C2 to C4 and the range capacitors were not resized for the new node 1.
     - low
     - ``make node_caps`` sized C2 to C4 from the extracted nodes, and the range units follow the node totals.
   * - N4
     - The pass device's comment still gave 800 um.
     - low
     - Restated.

Review of the tune-law change
-----------------------------

To reach the fast-range stretch at slow_cold we proposed raising the tune law from 2.8 x vtune to 17/6 x vtune (divider 22 units over 12), so the top of the input gives 1.558 V.
The change was read against the specification and the plan with the measured tune and loop figures at hand, and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - Id
     - Failing case
     - Severity
     - Outcome
   * - S1
     - The plan's ports table and regulator section state 2.8, which is 1.19 % (18.3 mV of vreg at vtune 0.55 V, about 19 MHz at slow_cold) off the changed law, so any bench, limit or model that copies the constant disagrees with the transistors.
     - low
     - Moot, because the change was not made. No bench or model of the project takes the law as a constant. The datasheet generator computes a 2.8 x vtune column from the printed tune input, for display only.
   * - S2
     - The tuning loop's lock span, precharge and step count are stated in volts of vtune, and each moves by 2.8/2.833 (span 0.361 V to 0.530 V, farthest lock point 89.3 mV from a 0.45 V precharge, about 47 updates).
     - low
     - Moot, because the change was not made. The lock time stays inside its budget either way.
   * - S3
     - At ff, 1.71 V, 85 C the chip draws about 31 mA at the top of the tune input and the pass device gets about 136 mV, 6 % less than with the old law for about twice the current of slow_hot, so the regulator may fall into dropout there.
     - medium
     - Confirmed by ``signoff sim signoff/haalf.toml loop --corner fast_hot --at vdd=1.71 --at vtune=0.55``: with 17/6 the rail is 1.546 V against 1.558 V, the erramp output at its floor (0.121 V) and the loop has no crossover, and with 31/11, the smaller step the review proposed, 1.543 V against 1.550 V at 0.148 V, again no crossover. The 2.8 law keeps 113.9 deg there. The law stays 2.8 x vtune and the stretch row stays missed (the note "Fast-range stretch against regulator dropout").
