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

Of the 32 runs, 22 met every row that applies, 6 missed a row and 4 failed to give a figure.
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
     - g_ms 0.5809, vregq_v 1.464, drop_mv 18.09, common_pct 1.091, vreg_v 1.482, residual_pct 1.092, gc_ratio 0.952, cin_ff 42.6, cout_ff 73.14, gamma 1.09
     - ota_g_spread (0.015 or less) not judged, the row is a mismatch statistic. ota_residual_conductance (-0.5 to 0.5) missed. ota_residual_spread (1.5 or less) not judged, the row is a mismatch statistic. ota_common_mode_conductance (0.95 or more) met.
     - missed
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 0
     - slow_cold
     - gain_low -0.1927, fc 1.34e+08, fc_mhz 134
     - tune_fast_high (120 or more) met. tune_fast_high_stretch (140 or more) stretch, missed.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 1
     - slow_cold
     - gain_low -0.1927, fc 3.544e+07, fc_mhz 35.44
     - tune_slow_high (30 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.25, slow 0
     - slow_cold
     - erramp_out_v 0.8198, vreg_v 0.702, supply_ma 1.254, pm_first 9.501, pm_last 9.501, crossover_hz 1.137e+07, pm_deg 9.501, fc_mhz 11.37
     - regulator_phase_margin (45 or more) missed.
     - missed
   * - tunereg, erramp
     - loop
     - vtune 0.55, slow 0
     - slow_cold
     - erramp_out_v 0.6024, vreg_v 1.54, supply_ma 5.397, pm_first 61.73, pm_last 61.73, crossover_hz 7.386e+06, pm_deg 61.73, fc_mhz 7.386
     - regulator_phase_margin (45 or more) met.
     - met
   * - rangebuf
     - tune
     - vtune 0.55, slow 1
     - slow_cold
     - gain_low -0.1927, fc 3.544e+07, fc_mhz 35.44
     - tune_slow_high (30 or more) met.
     - met
   * - qtune
     - qloop
     - vtune 0.25
     - slow_cold
     - 
     - failed, the command of bench qloop exited with 1: qloop: loop gain phase -98.4 deg at the lowest frequency: wrong sign; see build/crossings/slow_cold/qloop_vdd1.71_vtune0.25/spec/qloop/slow_cold_vdd_1.71_vtune_0.25/command.log.
     - failed
   * - qtune
     - qloop
     - vtune 0.55
     - slow_cold
     - pm_deg 61.86, crossover_mhz 11.82, vreg_v 1.54, drop_mv 23.05, gate_v 0.6514
     - q_loop_phase_margin (45 or more) met.
     - met
   * - ota
     - ota
     - none
     - fast_hot_low_supply
     - g_ms 0.581, vregq_v 1.035, drop_mv 1.49, common_pct -0.1547, vreg_v 1.037, residual_pct -0.1474, gc_ratio 1.078, cin_ff 42.95, cout_ff 71.35, gamma 1.352
     - ota_g_spread (0.015 or less) not judged, the row is a mismatch statistic. ota_residual_conductance (-0.5 to 0.5) met. ota_residual_spread (1.5 or less) not judged, the row is a mismatch statistic. ota_common_mode_conductance (0.95 or more) met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 0
     - fast_hot_low_supply
     - gain_low 0.1691, fc 5.944e+08, fc_mhz 594.4
     - tune_fast_high (120 or more) met. tune_fast_high_stretch (140 or more) stretch, met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 1
     - fast_hot_low_supply
     - gain_low 0.1691, fc 1.485e+08, fc_mhz 148.5
     - tune_slow_high (30 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.25, slow 0
     - fast_hot_low_supply
     - 
     - failed, the measure pm_first, pm_last, crossover_hz found nothing, and other figures rest on it; see build/crossings/fast_hot_low_supply/loop_slow0_vdd1.71_vtune0.25/spec/loop/fast_hot_slow_0.0_vdd_1.71_vtune_0.25/run.log.
     - failed
   * - tunereg, erramp
     - loop
     - vtune 0.55, slow 0
     - fast_hot_low_supply
     - erramp_out_v 0.3198, vreg_v 1.52, supply_ma 28.91, pm_first 124.2, pm_last 124.2, crossover_hz 6.734e+05, pm_deg 124.2, fc_mhz 0.6734
     - regulator_phase_margin (45 or more) met.
     - met
   * - rangebuf
     - tune
     - vtune 0.55, slow 1
     - fast_hot_low_supply
     - gain_low 0.1691, fc 1.485e+08, fc_mhz 148.5
     - tune_slow_high (30 or more) met.
     - met
   * - qtune
     - qloop
     - vtune 0.25
     - fast_hot_low_supply
     - pm_deg 11.08, crossover_mhz 11.91, vreg_v 0.731, drop_mv 40.05, gate_v 0.5132
     - q_loop_phase_margin (45 or more) missed.
     - missed
   * - qtune
     - qloop
     - vtune 0.55
     - fast_hot_low_supply
     - pm_deg 98.06, crossover_mhz 0.9757, vreg_v 1.52, drop_mv 27.02, gate_v 0.7672
     - q_loop_phase_margin (45 or more) met.
     - met
   * - ota
     - ota
     - none
     - slow_passives_low
     - g_ms 0.5809, vregq_v 1.463, drop_mv 19, common_pct 1.413, vreg_v 1.482, residual_pct 1.413, gc_ratio 0.9486, cin_ff 42.6, cout_ff 73.13, gamma 1.088
     - ota_g_spread (0.015 or less) not judged, the row is a mismatch statistic. ota_residual_conductance (-0.5 to 0.5) missed. ota_residual_spread (1.5 or less) not judged, the row is a mismatch statistic. ota_common_mode_conductance (0.95 or more) missed.
     - missed
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 0
     - slow_passives_low
     - gain_low -0.2577, fc 1.66e+08, fc_mhz 166
     - tune_fast_high (120 or more) met. tune_fast_high_stretch (140 or more) stretch, met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 1
     - slow_passives_low
     - gain_low -0.2577, fc 4.445e+07, fc_mhz 44.45
     - tune_slow_high (30 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.25, slow 0
     - slow_passives_low
     - erramp_out_v 0.8022, vreg_v 0.702, supply_ma 1.657, pm_first 10.79, pm_last 10.79, crossover_hz 1.585e+07, pm_deg 10.79, fc_mhz 15.85
     - regulator_phase_margin (45 or more) missed.
     - missed
   * - tunereg, erramp
     - loop
     - vtune 0.55, slow 0
     - slow_passives_low
     - erramp_out_v 0.5874, vreg_v 1.54, supply_ma 6.154, pm_first 61.47, pm_last 61.47, crossover_hz 1.063e+07, pm_deg 61.47, fc_mhz 10.63
     - regulator_phase_margin (45 or more) met.
     - met
   * - rangebuf
     - tune
     - vtune 0.55, slow 1
     - slow_passives_low
     - gain_low -0.2577, fc 4.445e+07, fc_mhz 44.45
     - tune_slow_high (30 or more) met.
     - met
   * - qtune
     - qloop
     - vtune 0.25
     - slow_passives_low
     - 
     - failed, the command of bench qloop exited with 1: qloop: loop gain phase -100.3 deg at the lowest frequency: wrong sign; see build/crossings/slow_passives_low/qloop_vtune0.25/spec/qloop/slow_cold_passives_low_vtune_0.25/command.log.
     - failed
   * - qtune
     - qloop
     - vtune 0.55
     - slow_passives_low
     - pm_deg 61.29, crossover_mhz 15.93, vreg_v 1.54, drop_mv 23.6, gate_v 0.6527
     - q_loop_phase_margin (45 or more) met.
     - met
   * - ota
     - ota
     - none
     - fast_passives_high
     - g_ms 0.581, vregq_v 1.036, drop_mv 1.38, common_pct -0.1851, vreg_v 1.037, residual_pct -0.1775, gc_ratio 1.079, cin_ff 42.95, cout_ff 71.35, gamma 1.352
     - ota_g_spread (0.015 or less) not judged, the row is a mismatch statistic. ota_residual_conductance (-0.5 to 0.5) met. ota_residual_spread (1.5 or less) not judged, the row is a mismatch statistic. ota_common_mode_conductance (0.95 or more) met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 0
     - fast_passives_high
     - gain_low 0.1155, fc 4.899e+08, fc_mhz 489.9
     - tune_fast_high (120 or more) met. tune_fast_high_stretch (140 or more) stretch, met.
     - met
   * - lpf_core, tgate
     - tune
     - vtune 0.55, slow 1
     - fast_passives_high
     - gain_low 0.1155, fc 1.235e+08, fc_mhz 123.5
     - tune_slow_high (30 or more) met.
     - met
   * - tunereg, erramp
     - loop
     - vtune 0.25, slow 0
     - fast_passives_high
     - 
     - failed, the measure pm_first, pm_last, crossover_hz found nothing, and other figures rest on it; see build/crossings/fast_passives_high/loop_slow0_vtune0.25/spec/loop/fast_hot_passives_high_slow_0.0_vtune_0.25/run.log.
     - failed
   * - tunereg, erramp
     - loop
     - vtune 0.55, slow 0
     - fast_passives_high
     - erramp_out_v 0.7384, vreg_v 1.54, supply_ma 29.94, pm_first 85.63, pm_last 85.63, crossover_hz 2.94e+06, pm_deg 85.63, fc_mhz 2.94
     - regulator_phase_margin (45 or more) met.
     - met
   * - rangebuf
     - tune
     - vtune 0.55, slow 1
     - fast_passives_high
     - gain_low 0.1155, fc 1.235e+08, fc_mhz 123.5
     - tune_slow_high (30 or more) met.
     - met
   * - qtune
     - qloop
     - vtune 0.25
     - fast_passives_high
     - pm_deg 16.67, crossover_mhz 10.25, vreg_v 0.7336, drop_mv 29.05, gate_v 0.486
     - q_loop_phase_margin (45 or more) missed.
     - missed
   * - qtune
     - qloop
     - vtune 0.55
     - fast_passives_high
     - pm_deg 109.9, crossover_mhz 1.236, vreg_v 1.54, drop_mv 30.47, gate_v 0.7984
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
