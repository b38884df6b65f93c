Range switch and MIM unit
=========================

Each node's range capacitor floats between two transmission gates (``tgate``), one on each side of the node.
The integrators use repeated unit gates in parallel, and ``rangebuf`` drives ``en`` and ``en_n`` of all of them from the ``slow`` pin.
When ``slow`` is high, ``en`` is high, the gates close and the cutoff moves to 25 MHz.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Description
   * - tgate
     - a
     - node side, common mode vreg/2 (0.35 V to 0.75 V)
   * - tgate
     - b
     - plate of the floating range capacitor
   * - tgate
     - en, en_n
     - gate drive, vss to vdd
   * - tgate
     - vdd, vss
     - PMOS and NMOS bodies
   * - rangebuf
     - slow
     - range bit at vdd level
   * - rangebuf
     - en, en_n
     - en follows slow, en_n is its inverse
   * - rangebuf
     - vdd, vss
     - chip supply

Devices
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size (um)
     - Reason
   * - tgate
     - xn, nfet_01v8_lvt
     - 28 / 0.15, two fingers
     - Ron under 120 ohm at slow_hot and 0.75 V
   * - tgate
     - xp, pfet_01v8
     - 0.42 / 0.15
     - conducts little at the node common mode
   * - rangebuf
     - xn1, xp1
     - 1 and 2.5 / 0.15
     - drive en_n and the second stage
   * - rangebuf
     - xn2, xp2
     - 4 and 12 / 0.15, two fingers
     - en edges under 1 ns into 24 units

At the node common mode the PMOS is nearly off, so the NMOS sets the on-resistance.
We chose the lvt device at minimum length because its lower threshold gives the lowest resistance per width at the highest node common mode.
A pfet_01v8 at that point conducts far less than the NMOS, so the PMOS is kept at minimum width to add the least load.

The NMOS is drawn as two fingers with the node side on the shared inner diffusion.
This halves the node-side junction, and the outer diffusions go to the range capacitor, where their load is harmless.
The node-side off capacitance is 16.3 fF at slow_hot and 0.35 V (table below).

The buffer uses standard-threshold thin-oxide devices because it carries logic only.

Unit on-resistance
------------------

Ron is taken from the AC current at 1 kHz with both terminals held at the common mode and the gate on.
The 0.83 V column is the top of the full-scale swing (83 mV per side) at the highest common mode.

.. list-table:: Unit Ron (ohm)
   :header-rows: 1

   * - Corner
     - 0.35 V
     - 0.55 V
     - 0.75 V
     - 0.83 V
   * - tt
     - 32.6
     - 41.3
     - 61.1
     - 79.9
   * - slow_cold
     - 33.0
     - 45.7
     - 90.9
     - 174.3
   * - slow_hot
     - 47.9
     - 65.1
     - 116.1
     - 183.9
   * - fast_hot
     - 33.5
     - 40.3
     - 53.0
     - 62.0

Note that Ron rises steeply above 0.75 V at the slow corners.
With the source at 0.75 V, the NMOS overdrive is small at the slow corners.
At the highest tuning point in the 25 MHz range, the phase lead therefore swings with the signal, which adds distortion.
The distortion bench should cover the slow range at the highest vtune.

Unit off capacitance
--------------------

The off capacitance is taken from the AC current at 100 MHz into the node side.
The gate is off, and the two sides are driven in antiphase.
The far terminals of the two units meet through a 0.548 pF capacitor, node 1's range capacitor.

.. list-table:: Unit off capacitance, node side (fF)
   :header-rows: 1

   * - Corner
     - 0.35 V
     - 0.55 V
     - 0.75 V
   * - tt
     - 15.27
     - 14.43
     - 13.81
   * - slow_cold
     - 16.02
     - 15.13
     - 14.46
   * - slow_hot
     - 16.29
     - 15.36
     - 14.65
   * - fast_hot
     - 14.26
     - 13.54
     - 13.01

Units per node
--------------

The unit counts follow the ladder, whose node capacitances per side are 0.365, 1.034, 1.506 and 1.462 pF at the planned g of 0.6 mS (parasitics included).
The on-resistance limit is the phase lead 2.25 w Ron Ci of 0.02 rad at 30 MHz.
Ron is the worst unit figure (slow_hot, 0.75 V) divided by the count.
The off capacitance is the worst unit figure (slow_hot, 0.35 V) times the count.

.. list-table::
   :header-rows: 1

   * - Node
     - Units per side
     - Ron (ohm)
     - Required (ohm)
     - Off (fF)
     - Share of Ci
   * - 1
     - 1
     - 116.1
     - 124
     - 16.3
     - 4.5 %
   * - 2
     - 3
     - 38.7
     - 44
     - 48.9
     - 4.7 %
   * - 3
     - 4
     - 29.0
     - 30
     - 65.1
     - 4.3 %
   * - 4
     - 4
     - 29.0
     - 31
     - 65.1
     - 4.5 %

Ron meets the requirement at every node, but the off share exceeds the 3 % budget at every node.
No width meets both limits, as described in the note "Range switch off capacitance over budget".
The off load is a parasitic that is absorbed into the MIM value, like the other parasitics.
It spans 13.0 fF to 16.3 fF per unit over the corners and common modes.

Range buffer
------------

In the testbench, the slow pin is driven through 1 kohm with a 100 ps edge, and the buffer drives all 24 units.
Both ends of every unit are held at 0.35 V, where the NMOS gate load is largest in the on state.
Edges are taken from 10 % to 90 % of vdd, and delays from slow to en at 50 %.

.. list-table:: Range buffer (ns)
   :header-rows: 1

   * - Corner
     - en rise
     - en fall
     - en_n rise
     - en_n fall
     - slow to en, on
     - slow to en, off
   * - tt
     - 0.78
     - 0.66
     - 0.12
     - 0.09
     - 0.37
     - 0.59
   * - slow_cold
     - 0.92
     - 0.67
     - 0.14
     - 0.10
     - 0.45
     - 0.64
   * - slow_hot
     - 0.89
     - 0.84
     - 0.14
     - 0.12
     - 0.44
     - 0.72
   * - fast_hot
     - 0.70
     - 0.67
     - 0.11
     - 0.09
     - 0.33
     - 0.55

The wires to the four nodes are not included.

MIM unit
--------

The kit models sky130_fd_pr__cap_mim_m3_1 as ca (w + dw)(l + dw), with no bottom-plate parasitic.
The load of the bottom plate on the substrate therefore appears only in the extracted netlist, and the turned-over half of each node's unit capacitors is there to share it between the sides.
We measured squares of 5 um and 10 um from the AC current at 100 MHz and fitted C = ca w l + cp 2 (w + l).

.. list-table:: MIM unit
   :header-rows: 1

   * - Corner
     - 5 x 5 (fF)
     - per um2
     - 10 x 10 (fF)
     - per um2
     - ca (fF/um2)
     - cp (fF/um)
   * - tt
     - 53.05
     - 2.122
     - 206.05
     - 2.060
     - 1.999
     - 0.153
   * - slow_cold
     - 61.35
     - 2.454
     - 234.06
     - 2.341
     - 2.227
     - 0.283
   * - slow_hot
     - 61.35
     - 2.454
     - 234.06
     - 2.341
     - 2.227
     - 0.283
   * - fast_hot
     - 45.48
     - 1.819
     - 179.96
     - 1.800
     - 1.780
     - 0.049

The slow corners carry cap high and fast_hot carries cap low.
The capacitor sweeps load the corner's own passive parameter files, as sign-off does.
The sweep's last MIM column, headed nominal files, repeats the corner's own figure (2.060, 2.341, 2.341 and 1.800 fF/um2 for the 10 um square), because kit.model_header already loads the corner's passive files and the sweep's swap to the nominal files does not act.
No run with the nominal files was made, so this note gives no figure for them.

Runs
----

All figures come from ``python3 sweeps/switch.py``, run from the repository root at tt, slow_cold, slow_hot and fast_hot, with the kit models in ngspice's HSPICE compatibility mode as in sign-off.
The earlier figures of this note were made before the sweep wrote that start-up file.
Against them, the on-resistance, off capacitance and MIM figures are unchanged, and the range buffer's edges and delays moved by up to 0.09 ns (en fall at fast_hot, 0.76 ns to 0.67 ns).
The earlier units table quoted node capacitances of 0.35, 1.00, 1.46 and 1.42 pF, not the sweep's, and its required on-resistance, off load and off share now follow the sweep's run.
The schematics are cells/tgate.spice and cells/rangebuf.spice.
The decks and logs are written to build/switch.
The choice of device type, length and folding was made from one-off probe decks that were not kept in the project, so this note gives no figures from them.

We ran no mismatch samples, no extracted netlist and no filter-level bench with the switches in place.
