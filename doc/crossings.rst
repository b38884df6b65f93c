Crossing runs
=============

Each block's shortest bench is run once, outside CI, at the crossings that the specification's ranges allow.
Every figure that the bench prints is compared with the limit of each row of the specification's limits or
of the project's own rows that bears on it at the run's settings.
A row that is stated at fewer corners, or that is a mismatch statistic, is printed and not judged.
A run that gave no figure is listed as failed, with the reason that ``signoff sim`` printed.

The corner models are the kit's. The drawn core (lpf_core) runs on its extraction from
``build/gds/lpf_core.gds`` (``make layout``), and the other blocks run as schematics, as each run's
netlist line under Runs says.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Corner
     - Configuration and settings
   * - slow_cold
     - ss, 1.71 V, -20 C, passives high
     - ``signoff/haalf.toml --corner slow_cold --at vdd=1.71``
   * - fast_hot_low_supply
     - ff, 1.71 V, 85 C, passives low
     - ``signoff/haalf.toml --corner fast_hot --at vdd=1.71``
   * - slow_passives_low
     - ss, 1.71 V, -20 C, passives low
     - ``build/crossings/crossings.toml --corner slow_cold_passives_low``
   * - fast_passives_high
     - ff, 1.89 V, 85 C, passives high
     - ``build/crossings/crossings.toml --corner fast_hot_passives_high``

The locked corners cannot take other passives, so the two passive crossings run in a configuration of kind
models that the script writes into its run folder (``crossings.toml``) from ``signoff/haalf.toml``.
It has these two corners, the project's library, drawn cell and benches, and no limits.

Results
-------

Of the 32 runs, 26 met every row that applies, 2 missed a row and 4 failed to give a figure.
A stretch row is printed and gates nothing.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Settings
     - Crossing
     - Figures
     - Rows
     - Verdict
   * - ota
     - ota
     - none
     - slow_cold
     - g_ms 0.619, vregq_v 1.471, drop_mv 18.61, common_pct 1.045, vreg_v 1.489, residual_pct 1.046, gc_ratio 0.9501, cin_ff 42.76, cout_ff 73.27, gamma 1.102
     - ota_g_spread (0.015 or less) not judged, the row is a mismatch statistic. ota_residual_conductance (-0.5 to 0.5) missed. ota_residual_spread (1.5 or less) not judged, the row is a mismatch statistic. ota_common_mode_conductance (0.95 or more) met.
     - missed
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 0
     - slow_cold
     - gain_low -0.1966, fc 1.352e+08, fc_mhz 135.2
     - tune_fast_high (120 or more) met. tune_fast_high_stretch (140 or more) stretch, missed.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 1
     - slow_cold
     - gain_low -0.1966, fc 3.574e+07, fc_mhz 35.74
     - tune_slow_high (30 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.25, slow 0
     - slow_cold
     - erramp_out_v 0.8197, vreg_v 0.7023, supply_ma 1.254, pm_first 105.4, pm_last 105.4, crossover_hz 1.941e+07, pm_deg 105.4, fc_mhz 19.41
     - regulator_phase_margin (45 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.55, slow 0
     - slow_cold
     - erramp_out_v 0.6014, vreg_v 1.542, supply_ma 5.428, pm_first 99.97, pm_last 99.97, crossover_hz 2.327e+06, pm_deg 99.97, fc_mhz 2.327
     - regulator_phase_margin (45 or more) met.
     - met
   * - rangebuf
     - tune
     - vtune 0.55, slow 1
     - slow_cold
     - gain_low -0.1966, fc 3.574e+07, fc_mhz 35.74
     - tune_slow_high (30 or more) met.
     - met
   * - qtune
     - qloop
     - vtune 0.25
     - slow_cold
     - 
     - failed, the command of bench qloop exited with 1: qloop: loop gain phase -103.0 deg at the lowest frequency: wrong sign; see build/crossings/slow_cold/qloop_vdd1.71_vtune0.25/spec/qloop/slow_cold_vdd_1.71_vtune_0.25/command.log.
     - failed
   * - qtune
     - qloop
     - vtune 0.55
     - slow_cold
     - pm_deg 88.84, crossover_mhz 2.44, vreg_v 1.542, drop_mv 23.25, gate_v 0.6526
     - q_loop_phase_margin (45 or more) met.
     - met
   * - ota
     - ota
     - none
     - fast_hot_low_supply
     - g_ms 0.619, vregq_v 1.045, drop_mv 1.55, common_pct -0.226, vreg_v 1.046, residual_pct -0.2171, gc_ratio 1.078, cin_ff 43.1, cout_ff 71.46, gamma 1.368
     - ota_g_spread (0.015 or less) not judged, the row is a mismatch statistic. ota_residual_conductance (-0.5 to 0.5) met. ota_residual_spread (1.5 or less) not judged, the row is a mismatch statistic. ota_common_mode_conductance (0.95 or more) met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 0
     - fast_hot_low_supply
     - gain_low 0.1125, fc 6.102e+08, fc_mhz 610.2
     - tune_fast_high (120 or more) met. tune_fast_high_stretch (140 or more) stretch, met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 1
     - fast_hot_low_supply
     - gain_low 0.1125, fc 1.517e+08, fc_mhz 151.7
     - tune_slow_high (30 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.25, slow 0
     - fast_hot_low_supply
     - erramp_out_v 1.237, vreg_v 0.7047, supply_ma 1.739, pm_first 99.96, pm_last 99.96, crossover_hz 6.497e+06, pm_deg 99.96, fc_mhz 6.497
     - regulator_phase_margin (45 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.55, slow 0
     - fast_hot_low_supply
     - erramp_out_v 0.1965, vreg_v 1.538, supply_ma 30.39, pm_first 113.9, pm_last 113.9, crossover_hz 2.436e+05, pm_deg 113.9, fc_mhz 0.2436
     - regulator_phase_margin (45 or more) met.
     - met
   * - rangebuf
     - tune
     - vtune 0.55, slow 1
     - fast_hot_low_supply
     - gain_low 0.1125, fc 1.517e+08, fc_mhz 151.7
     - tune_slow_high (30 or more) met.
     - met
   * - qtune
     - qloop
     - vtune 0.25
     - fast_hot_low_supply
     - 
     - failed, the command of bench qloop exited with 1: qloop: the loop gain never falls through one; see build/crossings/fast_hot_low_supply/qloop_vdd1.71_vtune0.25/spec/qloop/fast_hot_vdd_1.71_vtune_0.25/command.log.
     - failed
   * - qtune
     - qloop
     - vtune 0.55
     - fast_hot_low_supply
     - pm_deg 88.8, crossover_mhz 0.9388, vreg_v 1.538, drop_mv 30.47, gate_v 0.797
     - q_loop_phase_margin (45 or more) met.
     - met
   * - ota
     - ota
     - none
     - slow_passives_low
     - g_ms 0.619, vregq_v 1.47, drop_mv 19.48, common_pct 1.347, vreg_v 1.489, residual_pct 1.347, gc_ratio 0.9469, cin_ff 42.75, cout_ff 73.26, gamma 1.1
     - ota_g_spread (0.015 or less) not judged, the row is a mismatch statistic. ota_residual_conductance (-0.5 to 0.5) missed. ota_residual_spread (1.5 or less) not judged, the row is a mismatch statistic. ota_common_mode_conductance (0.95 or more) missed.
     - missed
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 0
     - slow_passives_low
     - gain_low -0.2658, fc 1.681e+08, fc_mhz 168.1
     - tune_fast_high (120 or more) met. tune_fast_high_stretch (140 or more) stretch, met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 1
     - slow_passives_low
     - gain_low -0.2658, fc 4.502e+07, fc_mhz 45.02
     - tune_slow_high (30 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.25, slow 0
     - slow_passives_low
     - erramp_out_v 0.8021, vreg_v 0.7023, supply_ma 1.657, pm_first 100.6, pm_last 100.6, crossover_hz 2.536e+07, pm_deg 100.6, fc_mhz 25.36
     - regulator_phase_margin (45 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.55, slow 0
     - slow_passives_low
     - erramp_out_v 0.5857, vreg_v 1.542, supply_ma 6.199, pm_first 97.66, pm_last 97.66, crossover_hz 3.615e+06, pm_deg 97.66, fc_mhz 3.615
     - regulator_phase_margin (45 or more) met.
     - met
   * - rangebuf
     - tune
     - vtune 0.55, slow 1
     - slow_passives_low
     - gain_low -0.2658, fc 4.502e+07, fc_mhz 45.02
     - tune_slow_high (30 or more) met.
     - met
   * - qtune
     - qloop
     - vtune 0.25
     - slow_passives_low
     - 
     - failed, the command of bench qloop exited with 1: qloop: loop gain phase -100.5 deg at the lowest frequency: wrong sign; see build/crossings/slow_passives_low/qloop_vtune0.25/spec/qloop/slow_cold_passives_low_vtune_0.25/command.log.
     - failed
   * - qtune
     - qloop
     - vtune 0.55
     - slow_passives_low
     - pm_deg 84.62, crossover_mhz 3.271, vreg_v 1.542, drop_mv 23.9, gate_v 0.6545
     - q_loop_phase_margin (45 or more) met.
     - met
   * - ota
     - ota
     - none
     - fast_passives_high
     - g_ms 0.619, vregq_v 1.045, drop_mv 1.45, common_pct -0.253, vreg_v 1.046, residual_pct -0.2465, gc_ratio 1.078, cin_ff 43.1, cout_ff 71.46, gamma 1.368
     - ota_g_spread (0.015 or less) not judged, the row is a mismatch statistic. ota_residual_conductance (-0.5 to 0.5) met. ota_residual_spread (1.5 or less) not judged, the row is a mismatch statistic. ota_common_mode_conductance (0.95 or more) met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 0
     - fast_passives_high
     - gain_low 0.1118, fc 4.912e+08, fc_mhz 491.2
     - tune_fast_high (120 or more) met. tune_fast_high_stretch (140 or more) stretch, met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 1
     - fast_passives_high
     - gain_low 0.1118, fc 1.238e+08, fc_mhz 123.8
     - tune_slow_high (30 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.25, slow 0
     - fast_passives_high
     - erramp_out_v 1.472, vreg_v 0.7055, supply_ma 1.409, pm_first 109.3, pm_last 109.3, crossover_hz 5.072e+06, pm_deg 109.3, fc_mhz 5.072
     - regulator_phase_margin (45 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.55, slow 0
     - fast_passives_high
     - erramp_out_v 0.7351, vreg_v 1.542, supply_ma 30.08, pm_first 95.25, pm_last 95.25, crossover_hz 9.331e+05, pm_deg 95.25, fc_mhz 0.9331
     - regulator_phase_margin (45 or more) met.
     - met
   * - rangebuf
     - tune
     - vtune 0.55, slow 1
     - fast_passives_high
     - gain_low 0.1118, fc 1.238e+08, fc_mhz 123.8
     - tune_slow_high (30 or more) met.
     - met
   * - qtune
     - qloop
     - vtune 0.25
     - fast_passives_high
     - 
     - failed, the command of bench qloop exited with 1: qloop: the loop gain never falls through one; see build/crossings/fast_passives_high/qloop_vtune0.25/spec/qloop/fast_hot_passives_high_vtune_0.25/command.log.
     - failed
   * - qtune
     - qloop
     - vtune 0.55
     - fast_passives_high
     - pm_deg 89.84, crossover_mhz 0.8611, vreg_v 1.542, drop_mv 30.73, gate_v 0.8007
     - q_loop_phase_margin (45 or more) met.
     - met

Runs
----

The table is generated by ``sweeps/crossings.py`` (``make crossings``), which ran these commands.

- ``signoff sim signoff/haalf.toml ota --corner slow_cold --samples 0 -j 2 --out build/crossings/slow_cold/ota_vdd1.71 --at vdd=1.71`` (Schematic of ota, erramp)
- ``signoff sim signoff/haalf.toml tune --corner slow_cold --samples 0 -j 2 --out build/crossings/slow_cold/tune_slow0_vdd1.71_vtune0.55 --at vdd=1.71 --at vtune=0.55 --at slow=0`` (Schematic of ota, rangebuf, erramp)
- ``signoff sim signoff/haalf.toml tune --corner slow_cold --samples 0 -j 2 --out build/crossings/slow_cold/tune_slow1_vdd1.71_vtune0.55 --at vdd=1.71 --at vtune=0.55 --at slow=1`` (Schematic of ota, rangebuf, erramp)
- ``signoff sim signoff/haalf.toml loop --corner slow_cold --samples 0 -j 2 --out build/crossings/slow_cold/loop_slow0_vdd1.71_vtune0.25 --at vdd=1.71 --at vtune=0.25 --at slow=0`` (Schematic of rangebuf, ota, erramp)
- ``signoff sim signoff/haalf.toml loop --corner slow_cold --samples 0 -j 2 --out build/crossings/slow_cold/loop_slow0_vdd1.71_vtune0.55 --at vdd=1.71 --at vtune=0.55 --at slow=0`` (Schematic of rangebuf, ota, erramp)
- ``signoff sim signoff/haalf.toml qloop --corner slow_cold --samples 0 -j 2 --out build/crossings/slow_cold/qloop_vdd1.71_vtune0.25 --at vdd=1.71 --at vtune=0.25`` (Schematic of ota)
- ``signoff sim signoff/haalf.toml qloop --corner slow_cold --samples 0 -j 2 --out build/crossings/slow_cold/qloop_vdd1.71_vtune0.55 --at vdd=1.71 --at vtune=0.55`` (Schematic of ota)
- ``signoff sim signoff/haalf.toml ota --corner fast_hot --samples 0 -j 2 --out build/crossings/fast_hot_low_supply/ota_vdd1.71 --at vdd=1.71`` (Schematic of ota, erramp)
- ``signoff sim signoff/haalf.toml tune --corner fast_hot --samples 0 -j 2 --out build/crossings/fast_hot_low_supply/tune_slow0_vdd1.71_vtune0.55 --at vdd=1.71 --at vtune=0.55 --at slow=0`` (Schematic of ota, rangebuf, erramp)
- ``signoff sim signoff/haalf.toml tune --corner fast_hot --samples 0 -j 2 --out build/crossings/fast_hot_low_supply/tune_slow1_vdd1.71_vtune0.55 --at vdd=1.71 --at vtune=0.55 --at slow=1`` (Schematic of ota, rangebuf, erramp)
- ``signoff sim signoff/haalf.toml loop --corner fast_hot --samples 0 -j 2 --out build/crossings/fast_hot_low_supply/loop_slow0_vdd1.71_vtune0.25 --at vdd=1.71 --at vtune=0.25 --at slow=0`` (Schematic of rangebuf, ota, erramp)
- ``signoff sim signoff/haalf.toml loop --corner fast_hot --samples 0 -j 2 --out build/crossings/fast_hot_low_supply/loop_slow0_vdd1.71_vtune0.55 --at vdd=1.71 --at vtune=0.55 --at slow=0`` (Schematic of rangebuf, ota, erramp)
- ``signoff sim signoff/haalf.toml qloop --corner fast_hot --samples 0 -j 2 --out build/crossings/fast_hot_low_supply/qloop_vdd1.71_vtune0.25 --at vdd=1.71 --at vtune=0.25`` (Schematic of ota)
- ``signoff sim signoff/haalf.toml qloop --corner fast_hot --samples 0 -j 2 --out build/crossings/fast_hot_low_supply/qloop_vdd1.71_vtune0.55 --at vdd=1.71 --at vtune=0.55`` (Schematic of ota)
- ``signoff sim build/crossings/crossings.toml ota --corner slow_cold_passives_low --samples 0 -j 2 --out build/crossings/slow_passives_low/ota`` (Schematic of ota, erramp)
- ``signoff sim build/crossings/crossings.toml tune --corner slow_cold_passives_low --samples 0 -j 2 --out build/crossings/slow_passives_low/tune_slow0_vtune0.55 --at vtune=0.55 --at slow=0`` (Schematic of ota, rangebuf, erramp)
- ``signoff sim build/crossings/crossings.toml tune --corner slow_cold_passives_low --samples 0 -j 2 --out build/crossings/slow_passives_low/tune_slow1_vtune0.55 --at vtune=0.55 --at slow=1`` (Schematic of ota, rangebuf, erramp)
- ``signoff sim build/crossings/crossings.toml loop --corner slow_cold_passives_low --samples 0 -j 2 --out build/crossings/slow_passives_low/loop_slow0_vtune0.25 --at vtune=0.25 --at slow=0`` (Schematic of rangebuf, ota, erramp)
- ``signoff sim build/crossings/crossings.toml loop --corner slow_cold_passives_low --samples 0 -j 2 --out build/crossings/slow_passives_low/loop_slow0_vtune0.55 --at vtune=0.55 --at slow=0`` (Schematic of rangebuf, ota, erramp)
- ``signoff sim build/crossings/crossings.toml qloop --corner slow_cold_passives_low --samples 0 -j 2 --out build/crossings/slow_passives_low/qloop_vtune0.25 --at vtune=0.25`` (Schematic of ota)
- ``signoff sim build/crossings/crossings.toml qloop --corner slow_cold_passives_low --samples 0 -j 2 --out build/crossings/slow_passives_low/qloop_vtune0.55 --at vtune=0.55`` (Schematic of ota)
- ``signoff sim build/crossings/crossings.toml ota --corner fast_hot_passives_high --samples 0 -j 2 --out build/crossings/fast_passives_high/ota`` (Schematic of ota, erramp)
- ``signoff sim build/crossings/crossings.toml tune --corner fast_hot_passives_high --samples 0 -j 2 --out build/crossings/fast_passives_high/tune_slow0_vtune0.55 --at vtune=0.55 --at slow=0`` (Schematic of ota, rangebuf, erramp)
- ``signoff sim build/crossings/crossings.toml tune --corner fast_hot_passives_high --samples 0 -j 2 --out build/crossings/fast_passives_high/tune_slow1_vtune0.55 --at vtune=0.55 --at slow=1`` (Schematic of ota, rangebuf, erramp)
- ``signoff sim build/crossings/crossings.toml loop --corner fast_hot_passives_high --samples 0 -j 2 --out build/crossings/fast_passives_high/loop_slow0_vtune0.25 --at vtune=0.25 --at slow=0`` (Schematic of rangebuf, ota, erramp)
- ``signoff sim build/crossings/crossings.toml loop --corner fast_hot_passives_high --samples 0 -j 2 --out build/crossings/fast_passives_high/loop_slow0_vtune0.55 --at vtune=0.55 --at slow=0`` (Schematic of rangebuf, ota, erramp)
- ``signoff sim build/crossings/crossings.toml qloop --corner fast_hot_passives_high --samples 0 -j 2 --out build/crossings/fast_passives_high/qloop_vtune0.25 --at vtune=0.25`` (Schematic of ota)
- ``signoff sim build/crossings/crossings.toml qloop --corner fast_hot_passives_high --samples 0 -j 2 --out build/crossings/fast_passives_high/qloop_vtune0.55 --at vtune=0.55`` (Schematic of ota)
