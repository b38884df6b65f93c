Tuning regulator
================

The regulator (``tunereg``) holds vreg at 2.8 times vtune.
A two-stage Miller error amplifier (``erramp``) compares vtune with the tap of a poly divider and drives the gate of a PMOS pass device from vdd.
The pass device inverts, so the divider tap goes to the non-inverting input ``inp`` and vtune to ``inn``.
A rise of vreg then raises the pass gate and cuts the pass current.

The loop is designed from the divider-only load (vtune = 0.25 V, every cell below threshold) up to the whole filter at vreg = 1.54 V.
It is compensated in three places:

- The Miller capacitor sets the dominant pole inside the error amplifier, so the amplifier is an integrator at the crossover.
- A 1.25 kohm poly resistor in series with the 150 pF decoupling capacitor puts a zero at 0.84 MHz.
  At light load the output pole is near 80 kHz, and this zero returns the phase before the crossover (1.4 MHz to 2.7 MHz with the filter at vtune = 0.25 V).
- The nulling resistor (8.2 kohm) is larger than 1/gm of the output stage, so the amplifier has a left-half-plane zero at about 10 MHz.

An 11 pF bypass capacitor on vreg without a series resistor ends the flat region of the decoupling branch.
Without it a load with little conductance and little capacitance (an ideal current sink) pushed the crossover above 100 MHz.

The bias is a poly resistor into a diode-connected NMOS, so the block needs no start-up circuit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Description
   * - tunereg
     - vtune
     - tune voltage, 0.25 V to 0.55 V
   * - tunereg
     - vreg
     - regulated rail, drain of the pass device and decoupling
   * - tunereg
     - sense
     - top of the divider (Kelvin sense), tied to vreg at the top level
   * - tunereg
     - vdd, vss
     - supply
   * - erramp
     - inp, inn
     - PMOS input pair, inp is the divider tap
   * - erramp
     - out
     - drives the pass gate, rises with inp

Devices
-------

- Pass device: pfet_01v8 400 um / 0.15 um (40 units of 10 um).
  It carries the whole filter at vtune = 0.55 V (9.6 mA at fast_hot) and has 48 mV of dropout at 4.2 mA at slow_hot.
- Input pair: pfet_01v8 40 um / 0.18 um, body to source.
  The pfet_01v8 threshold rises with length (source-gate voltage at 10 uA and slow_cold is 1.27 V at 8 um / 1 um and 0.98 V at 40 um / 0.25 um), so a short wide pair leaves the tail 0.27 V at vtune = 0.55 V and slow_cold.
- Tail and bias mirrors: pfet_01v8 32 um / 1 um (20 uA) from a 16 um / 1 um diode, for a low overdrive.
- Mirror load: nfet_01v8_lvt 2 um / 1 um. The output driver is five times the load (10 um / 1 um, 50 uA), which gives no systematic offset with a 50 uA PMOS source.
- Bias resistor: res_high_po 0.35 um / 120 um, 120 kohm, about 9.4 uA at tt.
- Miller capacitor: MIM 30 um x 45 um, 2.7 pF. Nulling resistor: res_high_po 1 um / 24 um, 8.2 kohm.
- Divider: 28 equal res_high_po units (5 um / 6 um, 473 ohm), 18 above the tap and 10 below.
  Equal units keep the head and body resistance in the same ratio at every corner.
  The divider draws 116 uA at 1.54 V at tt (100 uA at slow_hot and 132 uA at fast_hot), which is the guaranteed minimum load.
- Decoupling: 83 MIM units of 30 um x 30 um (151 pF at tt, 133 pF to 169 pF over the corners) behind the 1.25 kohm zero resistor.
  MIM is used rather than MOS gate capacitance because a gate on vreg is near threshold at 0.70 V and would lose its capacitance at the light-load end.
- Bypass: 6 MIM units of 30 um x 30 um, 11 pF, straight on vreg.

Results with the filter
-----------------------

The loop bench (``benches/loop.sp``) breaks the loop between vreg and the divider top.
It injects a voltage in series and a current in shunt in two AC runs and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2).
This double injection is exact for any source and load impedance at the break.
The phase margin is read where the magnitude of T falls through 1, at the first and the last such crossing, and the smaller is printed.
A sweep with no crossing leaves ``pm_deg`` unprinted and the measures failed, so the run is void.
A loop gain whose phase at 10 Hz is more than 90 degrees from zero (wrong polarity) is treated the same way.

The figures below come from the loop bench of signoff/haalf.toml (``signoff sim signoff/haalf.toml loop --schematic``), one run for each corner and each of the four points of the regulator_phase_margin row, on the schematics listed under Runs.
The slow range lowers the phase margin by 0.12 degrees at most, so one row is shown for both ranges, with the figures of the slow range.
The load is the current of the filter and the next-stage cell into vreg, and Iq is the error amplifier, bias and divider current.
Both come from a scratch copy of each deck with zero-volt meters in the filter's feed from vreg and in the regulator's vdd pin, which gives the same margins as the bench to the last printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune
     - Filter load
     - Phase margin
     - Crossover
     - erramp out
     - vreg
     - Iq
   * - tt
     - 0.25 V
     - 0.00 mA
     - 77.0 deg
     - 2.35 MHz
     - 1.252 V
     - 0.704 V
     - 135 uA
   * - tt
     - 0.55 V
     - 3.89 mA
     - 103.0 deg
     - 2.74 MHz
     - 0.793 V
     - 1.542 V
     - 198 uA
   * - slow_cold
     - 0.25 V
     - 0.00 mA
     - 80.3 deg
     - 2.36 MHz
     - 0.947 V
     - 0.703 V
     - 114 uA
   * - slow_cold
     - 0.55 V
     - 0.88 mA
     - 107.1 deg
     - 3.00 MHz
     - 0.691 V
     - 1.542 V
     - 171 uA
   * - slow_hot
     - 0.25 V
     - 0.01 mA
     - 73.5 deg
     - 1.45 MHz
     - 1.222 V
     - 0.703 V
     - 113 uA
   * - slow_hot
     - 0.55 V
     - 4.20 mA
     - 95.0 deg
     - 0.84 MHz
     - 0.688 V
     - 1.542 V
     - 167 uA
   * - fast_hot
     - 0.25 V
     - 0.04 mA
     - 81.6 deg
     - 2.66 MHz
     - 1.603 V
     - 0.706 V
     - 160 uA
   * - fast_hot
     - 0.55 V
     - 9.63 mA
     - 98.6 deg
     - 2.43 MHz
     - 0.891 V
     - 1.543 V
     - 233 uA

Every point meets the 45 degree row. The smallest margin is 73.5 degrees (slow_hot, vtune = 0.25 V, slow range).

Between the ends (vtune 0.30 V to 0.50 V in steps of 0.05 V, fast range) the margin stays between 81 and 107 degrees at every corner, with the crossover between 1.8 MHz and 4.0 MHz.
vreg sits 2 mV to 6 mV above 2.8 x vtune, mostly from the amplifier offset.
The error amplifier output stays between 0.69 V and 1.60 V at every point, at least 0.28 V from either rail.

Dropout
-------

Dropout is vdd_pin minus vreg where vreg has fallen 15 mV from its value at vdd = 1.95 V, in a DC sweep of the supply at vtune = 0.55 V.
At vdd = 1.71 V the rail at 1.54 V has about 170 mV to the supply, and the budget for dropout is 150 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Dropout
     - Pass gate at vdd = 1.71 V
   * - slow_cold
     - nine cells, 0.88 mA
     - 11 mV
     - 0.691 V
   * - slow_cold
     - 4 mA sink
     - 49 mV
     - 0.535 V
   * - slow_hot
     - nine cells, 4.20 mA
     - 48 mV
     - 0.688 V
   * - slow_hot
     - 4 mA sink
     - 48 mV
     - 0.699 V

The largest dropout is 48 mV, so the budget is met with about 100 mV to spare.

Stand-in loads
--------------

``python3 sweeps/regulator_loop.py --cload C`` runs the same loop with the divider alone, a 4 mA current sink and nine self-biased ota cells, with C on vreg.
At vtune = 0.55 V the nine cells draw the same current as the filter in the loop bench (3.89 mA at tt, 0.88 mA at slow_cold, 4.20 mA at slow_hot and 9.63 mA at fast_hot).
The filter puts 0.34 pF to 0.45 pF on vreg in the schematics, far less than the 30 pF first assumed, so both 0.5 pF and 30 pF were run.

- With 30 pF the smallest phase margin is 54.4 degrees (fast_hot, vtune = 0.25 V) and the tt figure is 57.1 degrees.
- With 0.5 pF the smallest is 70.0 degrees (slow_hot, vtune = 0.25 V).
- The 4 mA sink is the hardest load for gain margin because it adds no conductance.
  The smallest gain margin is 9.5 dB (tt, 0.5 pF, crossover 37 MHz). With the nine cells it is 16.8 dB or more.

Probe accuracy
--------------

On a test loop of known return ratio (gain 1000, a 2 kohm source with 100 pF to ground, a 5 kohm return with 10 pF), the double injection agrees with the exact T to 2e-13.
Voltage injection alone is off by up to 40 % on the same loop.
On the regulator, voltage injection alone overstates the margin by up to 4.2 degrees at light load (slow_hot, vtune = 0.25 V, 0.5 pF: 74.2 against 70.0 degrees).
The output impedance at the break (the zero resistor and the pass device) is not small next to the 13.2 kohm divider there, so the bench uses the double injection.

Ripple
------

The closed-loop output impedance at 20 MHz (twice the full-scale 10 MHz tone) with nine cells as the load and 0.5 pF is 29 ohm at tt, 70 ohm at slow_cold, 24 ohm at slow_hot and 19 ohm at fast_hot.
The 5 mV budget therefore allows about 70 uA of supply current at 20 MHz at slow_cold and 170 uA at tt.
The thd bench prints the 20 MHz tone of vreg with the filter tuned to 100 MHz and a full-scale 10 MHz input (``signoff run signoff/haalf.toml``, row regulator_ripple, schematic).
It is 12.3 mV at tt, 14.5 mV at slow_cold, 13.4 mV at slow_hot and 8.8 mV at fast_hot, over the 5 mV budget at every corner, so the cells draw 200 uA to 500 uA at 20 MHz.
The THD row, which the budget serves, is met at every corner (-35.5 dBc at worst).
A scratch run with the bypass raised from 11 pF to 74 pF lowered the ripple to 7 mV to 10.5 mV but made THD worse (-32.2 dBc at tt and slow_cold) and cut the phase margin to 45.6 deg (slow_cold, vtune 0.25, slow range), so the bypass stays at 11 pF and the ripple row is pending.

Runs
----

The loop runs use the schematics cells/tunereg.spice, cells/erramp.spice, cells/lpf_core.spice, cells/ota.spice, cells/rangebuf.spice and cells/tgate.spice, with the 14 um cell and the 28-unit divider.
The sweep uses cells/erramp.spice, cells/tunereg.spice and cells/ota.spice.

- Loop with the filter: ``signoff sim signoff/haalf.toml loop --schematic --corner CORNER --at vtune=VTUNE --at slow=SLOW -j 1 --out build/refresh/loop_CORNER_VTUNE_SLOW`` for tt, slow_cold, slow_hot and fast_hot, vtune 0.25 and 0.55, slow 0 and 1.
- Between the ends: the same with ``--at vtune=0.3,0.35,0.4,0.45,0.5 --at slow=0 --out build/refresh/mid_CORNER`` at each corner.
- Load, Iq, divider current and tail voltage: ``python3 build/refresh/loadcur.py``, which adds the meters to each deck of the loop runs and runs it by ``ngspice -b`` with the same settings.
- Capacitance on vreg: ``python3 build/refresh/filtery.py``, the same decks with vreg held by a source at its bench value, read at 1 MHz at both ends of the tune input.
- Stand-in loads, dropout, probe check and output impedance: ``python3 sweeps/regulator_loop.py --cload 0.5p --folder build/refresh/sweep_0p5`` and ``python3 sweeps/regulator_loop.py --cload 30p --folder build/refresh/sweep_30p``, all four corners.
  The dropout decks hold 30 pF on vreg in both runs and give the same figures.
- Bias current, unit and zero resistors and decoupling capacitance: build/regulator/opcheck.py, copied with its helpers to build/refresh/opcheck and run there by ``python3 opcheck.py``, all four corners at vtune 0.25 V and 0.55 V, divider-only load.
  It gives the same tail voltages as the loop decks to 3 mV.
- Source-gate voltage against size: build/regulator/pin_char.py, a single pfet_01v8 at 10 uA, as named in doc/failure_regulator_input_range.rst.
  It was not run again, because the error amplifier has not changed.
