Tuning regulator
================

The regulator (``tunereg``) holds vreg at 2.7 times vtune.
A two-stage Miller error amplifier (``erramp``) compares vtune with the tap of a poly divider and drives the gate of a PMOS pass device from vdd.
The pass device inverts, so the divider tap goes to the non-inverting input ``inp`` and vtune to ``inn``.
A rise of vreg then raises the pass gate and cuts the pass current.

The loop is designed from the divider-only load (vtune = 0.25 V, every cell below threshold) up to the whole filter at vreg = 1.485 V.
It is compensated in three places:

- The Miller capacitor sets the dominant pole inside the error amplifier, so the amplifier is an integrator at the crossover.
- A 1.25 kohm poly resistor in series with the 150 pF decoupling capacitor puts a zero at 0.84 MHz.
  At light load the output pole is near 80 kHz, and this zero returns the phase before the crossover (1.2 MHz to 3 MHz).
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
  It carries the whole filter at vtune = 0.55 V (20.5 mA at fast_hot) and has 96 mV of dropout at 8.3 mA at slow_hot.
- Input pair: pfet_01v8 40 um / 0.18 um, body to source.
  The pfet_01v8 threshold rises with length (source-gate voltage at 10 uA and slow_cold is 1.27 V at 8 um / 1 um and 0.98 V at 40 um / 0.25 um), so a short wide pair leaves the tail 0.27 V at vtune = 0.55 V and slow_cold.
- Tail and bias mirrors: pfet_01v8 32 um / 1 um (20 uA) from a 16 um / 1 um diode, for a low overdrive.
- Mirror load: nfet_01v8_lvt 2 um / 1 um. The output driver is five times the load (10 um / 1 um, 50 uA), which gives no systematic offset with a 50 uA PMOS source.
- Bias resistor: res_high_po 0.35 um / 120 um, 120 kohm, about 9.4 uA at tt.
- Miller capacitor: MIM 30 um x 45 um, 2.7 pF. Nulling resistor: res_high_po 1 um / 24 um, 8.2 kohm.
- Divider: 27 equal res_high_po units (5 um / 6 um, 473 ohm), 17 above the tap and 10 below.
  Equal units keep the head and body resistance in the same ratio at every corner.
  The divider draws 116 uA at 1.485 V, which is the guaranteed minimum load.
- Decoupling: 83 MIM units of 30 um x 30 um (151 pF at tt, 133 pF to 169 pF over the corners) behind the 1.25 kohm zero resistor.
  MIM is used rather than MOS gate capacitance because a gate on vreg is near threshold at 0.675 V and would lose its capacitance at the light-load end.
- Bypass: 6 MIM units of 30 um x 30 um, 11 pF, straight on vreg.

Results with the filter
-----------------------

The loop bench (``benches/loop.sp``) breaks the loop between vreg and the divider top.
It injects a voltage in series and a current in shunt in two AC runs and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2).
This double injection is exact for any source and load impedance at the break.
The phase margin is read where the magnitude of T falls through 1, at the first and the last such crossing, and the smaller is printed.
A sweep with no crossing leaves ``pm_deg`` unprinted and the measures failed, so the run is void.
A loop gain whose phase at 10 Hz is more than 90 degrees from zero (wrong polarity) is treated the same way.

The figures below come from ``signoff sim -j 2`` on ``benches/loop.sp``, through a trial configuration that adds only this bench to the cells of signoff/haalf.toml, at all four corners and the four points of the regulator_phase_margin row, with the schematics of cells/ota.spice, cells/lpf_core.spice, cells/tgate.spice and cells/rangebuf.spice as they stood on this run.
The slow range changes the phase margin by less than 0.3 degrees, so one row is shown for both ranges.
The load is the filter current into vreg, and Iq is the error amplifier, bias and divider current from ``sweeps/regulator_loop.py`` at the same point.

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
     - 77.8 deg
     - 2.45 MHz
     - 1.253 V
     - 0.678 V
     - 135 uA
   * - tt
     - 0.55 V
     - 7.27 mA
     - 99.2 deg
     - 1.86 MHz
     - 0.699 V
     - 1.487 V
     - 198 uA
   * - slow_cold
     - 0.25 V
     - 0.00 mA
     - 80.4 deg
     - 2.44 MHz
     - 0.949 V
     - 0.677 V
     - 114 uA
   * - slow_cold
     - 0.55 V
     - 1.32 mA
     - 105.7 deg
     - 2.64 MHz
     - 0.669 V
     - 1.487 V
     - 171 uA
   * - slow_hot
     - 0.25 V
     - 0.01 mA
     - 76.6 deg
     - 1.56 MHz
     - 1.214 V
     - 0.678 V
     - 113 uA
   * - slow_hot
     - 0.55 V
     - 8.30 mA
     - 94.0 deg
     - 0.62 MHz
     - 0.548 V
     - 1.486 V
     - 167 uA
   * - fast_hot
     - 0.25 V
     - 0.08 mA
     - 87.0 deg
     - 3.00 MHz
     - 1.581 V
     - 0.681 V
     - 159 uA
   * - fast_hot
     - 0.55 V
     - 20.5 mA
     - 95.0 deg
     - 1.28 MHz
     - 0.636 V
     - 1.487 V
     - 233 uA

Between the ends (vtune 0.30 V to 0.50 V in steps of 0.05 V, fast range) the margin stays between 83 and 108 degrees at every corner.
vreg sits 2 mV to 6 mV above 2.7 x vtune, mostly from the amplifier offset.

Dropout
-------

Dropout is vdd_pin minus vreg where vreg has fallen 15 mV from its value at vdd = 1.95 V, in a DC sweep of the supply at vtune = 0.55 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Dropout
     - Pass gate at vdd = 1.71 V
   * - slow_cold
     - nine cells, 1.32 mA
     - 16 mV
     - 0.669 V
   * - slow_cold
     - 4 mA sink
     - 53 mV
     - 0.556 V
   * - slow_hot
     - nine cells, 8.30 mA
     - 96 mV
     - 0.548 V
   * - slow_hot
     - 4 mA sink
     - 51 mV
     - 0.733 V

Stand-in loads
--------------

``python3 sweeps/regulator_loop.py --cload C`` runs the same loop with the divider alone, a 4 mA current sink and nine self-biased ota cells, with C on vreg.
The filter puts only about 0.5 pF on vreg in the schematics, far less than the 30 pF first assumed, so both values were run.

- With 30 pF the smallest phase margin is 54.7 degrees (fast_hot, vtune = 0.25 V) and the tt figure is 57.3 degrees.
- With 0.5 pF the smallest is 70.6 degrees (slow_hot, vtune = 0.25 V).
- The 4 mA sink is the hardest load for gain margin because it adds no conductance.
  The smallest gain margin is 7.8 dB (tt, 0.5 pF, crossover 67 MHz). With the nine cells it is 17 dB or more.

Probe accuracy
--------------

On a test loop of known return ratio (gain 1000, a 2 kohm source with 100 pF to ground, a 5 kohm return with 10 pF), the double injection agrees with the exact T to 2e-13.
Voltage injection alone is off by up to 40 % on the same loop.
On the regulator, voltage injection alone overstates the margin by up to 4.4 degrees at light load (slow_hot, vtune = 0.25 V, 0.5 pF: 75.0 against 70.6 degrees).
The output impedance at the break (the zero resistor and the pass device) is not small next to the 12.8 kohm divider there, so the bench uses the double injection.

Ripple
------

The closed-loop output impedance at 20 MHz (twice the full-scale 10 MHz tone) with nine cells as the load is 16 ohm at tt, 47 ohm at slow_cold, 14 ohm at slow_hot and 9 ohm at fast_hot.
The 5 mV budget therefore allows about 100 uA of supply current at 20 MHz at slow_cold and 300 uA at tt.
The ripple itself has not been simulated with the filter.
