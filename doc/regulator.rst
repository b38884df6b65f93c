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
  At light load the output pole is near 80 kHz, and this zero returns the phase before the crossover (1.4 MHz to 2.3 MHz with the divider alone at vtune = 0.25 V and 0.5 pF on vreg).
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

- Pass device: pfet_01v8 880 um / 0.15 um (88 units of 10 um).
  It carries the filter, the next-stage cell and the Q replica at vtune = 0.55 V.
  The narrow PMOS fingers of the cells raise that load, and at the crossing ff, 1.71 V, 85 C the chip draws 31.3 mA there.
  With 880 um the rail stands at 1.539 V with the erramp output at 0.25 V and 98 deg of margin (``signoff sim signoff/haalf.toml loop --corner fast_hot --at vdd=1.71 --at vtune=0.55 --at slow=0``, extracted core).
- Input pair: pfet_01v8 40 um / 0.18 um, body to source.
  The pfet_01v8 threshold rises with length, so a short wide pair keeps the tail in saturation at vtune = 0.55 V and slow_cold (the note "Error amplifier input out of its common-mode range").
- Tail and bias mirrors: pfet_01v8 32 um / 1 um (20 uA) from a 16 um / 1 um diode, for a low overdrive.
- Mirror load: nfet_01v8_lvt 2 um / 1 um. The output driver is five times the load (10 um / 1 um, 50 uA), which gives no systematic offset with a 50 uA PMOS source.
- Bias resistor: res_high_po 0.35 um / 120 um, about 10 uA into the diode at tt.
- Miller capacitor: MIM 30 um x 45 um, 2.7 pF. Nulling resistor: res_high_po 1 um / 24 um, 8.2 kohm.
- Divider: 28 equal res_high_po units (5 um / 6 um), 18 above the tap and 10 below.
  Equal units keep the head and body resistance in the same ratio at every corner.
  The divider is the guaranteed minimum load.
- Decoupling: 83 MIM units of 30 um x 30 um (about 150 pF) behind the 1.25 kohm zero resistor.
  MIM is used rather than MOS gate capacitance because a gate on vreg is near threshold at 0.70 V and would lose its capacitance at the light-load end.
- Bypass: 6 MIM units of 30 um x 30 um, 11 pF, straight on vreg.

Results with the filter
-----------------------

The loop bench (``benches/loop.sp``) breaks the loop between vreg and the divider top, with the filter, the next-stage cell and qtune on vreg.
It injects a voltage in series and a current in shunt in two AC runs and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2).
This double injection is exact for any source and load impedance at the break.
The phase margin is the angle between T and -1 where the magnitude of T falls through 1, read at the first and the last such crossing, and the smaller is printed.
The phase is folded into -180 to 180 degrees first, because with the Q loop closed the phase of T can rise through +180 degrees (the note "Loop margin read past a half turn").
A sweep with no crossing leaves ``pm_deg`` unprinted and the measures failed, so the run is void.
A loop gain whose phase at 10 Hz is more than 90 degrees from zero (wrong polarity) is treated the same way.

The figures below come from the loop bench of signoff/haalf.toml, one run for each corner and each of the four points of the regulator_phase_margin row, and the same at fast_hot with the supply at 1.71 V, a crossing of the specification's ranges.
The slow range moves the margin by 0.05 degrees at most, so the table shows the fast range.
Supply is the chip's supply current at the operating point (``supply_ma``).

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune
     - Supply
     - Phase margin
     - Crossover
     - erramp out
     - vreg
   * - tt
     - 0.25 V
     - 1.45 mA
     - 3.9 deg
     - 12.2 MHz
     - 1.102 V
     - 0.707 V
   * - tt
     - 0.55 V
     - 14.07 mA
     - 69.0 deg
     - 5.48 MHz
     - 0.693 V
     - 1.541 V
   * - slow_cold
     - 0.25 V
     - 1.25 mA
     - 9.5 deg
     - 11.4 MHz
     - 0.820 V
     - 0.702 V
   * - slow_cold
     - 0.55 V
     - 5.40 mA
     - 61.7 deg
     - 7.39 MHz
     - 0.602 V
     - 1.540 V
   * - slow_hot
     - 0.25 V
     - 1.29 mA
     - none, wrong sign
     - 
     - 1.051 V
     - 0.712 V
   * - slow_hot
     - 0.55 V
     - 13.69 mA
     - 91.7 deg
     - 1.55 MHz
     - 0.563 V
     - 1.532 V
   * - fast_hot
     - 0.25 V
     - 1.88 mA
     - none, wrong sign
     - 
     - 1.440 V
     - 0.735 V
   * - fast_hot
     - 0.55 V
     - 30.66 mA
     - 86.7 deg
     - 4.01 MHz
     - 0.730 V
     - 1.540 V
   * - fast_hot, 1.71 V
     - 0.25 V
     - 1.80 mA
     - none, wrong sign
     - 
     - 1.228 V
     - 0.731 V
   * - fast_hot, 1.71 V
     - 0.55 V
     - 28.91 mA
     - 124.2 deg
     - 0.67 MHz
     - 0.320 V
     - 1.520 V

At vtune = 0.55 V every point meets the 45 degree row, and the smallest margin is 61.7 degrees (slow_cold).
The table above was run while the erramp's compensation node was named ``null``, which ngspice treats as a global node, so the regulator's compensation was joined to that of the four Q erramps.
That join, not the regulator, made the small margins and the wrong sign at vtune = 0.25 V in the table.
With the node renamed ``zero`` the present design keeps 73.4 deg to 126.3 deg at vtune = 0.25 V and 92.7 deg to 101.1 deg at 0.55 V at every corner and in both ranges (loop bench in ``make signoff`` on the design of commit 28c7ecd, extracted core), and the row is met.

At fast_hot and 1.71 V the pass device is deep in triode at vtune = 0.55 V, so vreg stands 20 mV under 2.8 x vtune.
This costs only tuning range at a point far above 100 MHz.
The 400 um device of the first cut had no loop left there (the note on the regulator's replica load).

Dropout
-------

Dropout is vdd_pin minus vreg where vreg has fallen 15 mV from its value at vdd = 1.95 V, in a DC sweep of the supply at vtune = 0.55 V, with 30 pF on vreg.
At vdd = 1.71 V the 1.54 V rail has about 170 mV to the supply, less the drop in the 0.5 ohm feed.
The cells load is 26 self-biased ota cells on vregq = vreg, which stand for the eight ladder cells, the next-stage cell and the 17 cells of qtune.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Dropout
     - Pass gate at vdd = 1.71 V
   * - tt
     - 26 cells, 11.48 mA
     - 58 mV
     - 0.580 V
   * - slow_cold
     - 26 cells, 2.68 mA
     - 15 mV
     - 0.663 V
   * - slow_hot
     - 26 cells, 12.44 mA
     - 69 mV
     - 0.571 V
   * - fast_hot
     - 26 cells, 28.17 mA
     - 133 mV
     - 0.254 V
   * - slow_hot
     - 4 mA sink
     - 24 mV
     - 0.821 V

The largest dropout is 133 mV at fast_hot, inside the 156 mV left after the feed at 28 mA, with the pass gate 0.25 V off ground.

Stand-in loads
--------------

``python3 sweeps/regulator_loop.py --cload C`` runs the same loop with the divider alone, a 4 mA current sink and the 26 self-biased cells, with C on vreg.
It reads the two injections from raw files and takes the loop gain and the phase margin (the smallest over every fall through unity) from the project's measurement code, as the qloop bench does, so a loop of the wrong sign or without a crossing stops the sweep.
The gain margin is the loop gain where its unwrapped phase first crosses -180 degrees.
Both 0.5 pF and 30 pF were run.

- With the divider alone at vtune = 0.25 V the margin is 69.2 to 78.9 degrees with 0.5 pF and 54.1 to 58.8 degrees with 30 pF.
- With 30 pF the smallest margin of any load is 54.1 degrees (fast_hot, vtune = 0.25 V).
- With the 26 cells the margin is 93.2 degrees or more with either capacitance.
- The 4 mA sink is the hardest load for gain margin because it adds no conductance.
  The smallest gain margin is 8.7 dB (tt, 0.5 pF, crossover 59.5 MHz). With the cells it is 20.7 dB or more.

Probe accuracy
--------------

On a test loop of known return ratio (gain 1000, a 2 kohm source with 100 pF to ground, a 5 kohm return with 10 pF), the double injection agrees with the exact T to 1.8e-13.
Voltage injection alone is off by up to 40 % on the same loop.
On the regulator with the divider alone and 0.5 pF, voltage injection alone overstates the margin by up to 4.1 degrees (slow_hot, vtune = 0.25 V: 73.4 against 69.2 degrees), so the bench uses the double injection.

Ripple
------

The closed-loop output impedance at 20 MHz (twice the full-scale 10 MHz tone) with the 26 cells and 0.5 pF is 10.5 ohm at tt, 25.9 ohm at slow_cold, 8.3 ohm at slow_hot and 6.7 ohm at fast_hot.
The 5 mV budget therefore allows about 190 uA of supply current at 20 MHz at slow_cold and 480 uA at tt.
The thd bench prints the 20 MHz tone of vreg with the filter tuned to 100 MHz and a full-scale 10 MHz input.

.. list-table::
   :header-rows: 1

   * - Corner
     - vreg ripple
     - vreg - vregq ripple
     - THD
   * - tt
     - 4.02 mV
     - 0.25 mV
     - -39.2 dBc
   * - slow_cold
     - 2.87 mV
     - 0.44 mV
     - -47.7 dBc
   * - slow_hot
     - 2.52 mV
     - 0.40 mV
     - -44.7 dBc
   * - fast_hot
     - 4.33 mV
     - 0.07 mV
     - -36.2 dBc

Every corner meets the 5 mV regulator_ripple row, the 1 mV rail difference row and the THD row.

Runs
----

The loop, start-up and thd runs simulate the schematics cells/tunereg.spice (800 um pass device), cells/erramp.spice, cells/qtune.spice, cells/ota.spice and cells/rangebuf.spice, with the core extracted from build/gds/lpf_core.gds (``make layout``).
The sweep uses cells/erramp.spice, cells/tunereg.spice and cells/ota.spice.

- Loop with the filter: ``signoff sim signoff/haalf.toml loop --corner CORNER --at vtune=0.25,0.55 --at slow=0,1 -j 1 --samples 0`` for tt, slow_cold, slow_hot and fast_hot, and at fast_hot with ``--at vdd=1.71`` as well.
- Stand-in loads, dropout, probe check and output impedance: ``python3 sweeps/regulator_loop.py --cload 0.5p`` and ``python3 sweeps/regulator_loop.py --cload 30p``, all four corners.
  The dropout decks hold 30 pF on vreg in both runs and give the same figures.
  The 0.5 pF figures are from a run after the sweep moved its loop gain and margins from ngspice measures to the measurement code.
  Against a 0.5 pF run of the earlier sweep, which gave the figures of this note as they stood, margins moved by 0.014 degrees or less, crossovers by 0.08 % or less and gain margins by under 0.001 dB, which takes the smallest divider margin from 69.3 to 69.2 degrees in the rounding.
  The 30 pF figures are from the earlier sweep and were not run again.
- Ripple: ``signoff sim signoff/haalf.toml thd --corner CORNER -j 1 --samples 0`` for tt, slow_cold, slow_hot and fast_hot.
