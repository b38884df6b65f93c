Transconductor (ota)
====================

The ``ota`` cell is Nauta's transconductor: six CMOS inverters between the regulated rail ``vreg`` and ``vss``.
Two signal inverters (g1, g2) carry the signal from ``inp`` to ``outp`` and from ``inn`` to ``outn``.
A cross-coupled pair (g3 from ``outn`` to ``outp``, g6 from ``outp`` to ``outn``) and two diode loads (g4, g5, input tied to output) set the output conductances.
In differential mode the pair's negative conductance cancels the diode loads and the output conductance of g1, so the node integrates.
In common mode the pair acts as two more diodes and the output conductance Gc is about g, which holds every node near the inverter trip point.
The cell g follows ``vreg``, which is how the filter is tuned.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - inp, inn
     - differential input, common mode at the trip point (about vreg/2)
   * - outp, outn
     - differential output current, into nodes held near the trip point
   * - vreg
     - regulated rail, 2.8 x vtune and at most 1.54 V, about 1.04 V to 1.48 V at the 100 MHz point
   * - vss
     - ground and NMOS body

Devices
-------

Every PMOS is drawn in narrow fingers, and every NMOS is nfet_01v8_lvt at 0.46 um in two fingers.

.. list-table::
   :header-rows: 1

   * - Inverter
     - NMOS (nfet_01v8_lvt)
     - PMOS (pfet_01v8)
     - Role
   * - g1, g2
     - 10.65 / 0.46 um, two fingers
     - 14 / 0.15 um, 16 fingers of 0.875 um
     - signal, sets g
   * - g3, g6
     - 6.62 / 0.46 um, two fingers
     - 9.5 / 0.15 um, 10 fingers of 0.95 um, sources on vregq
     - cross-coupled pair, over-cancels at vregq = vreg so the Q loop only lowers vregq
   * - g4, g5
     - 4.79 / 0.46 um, two fingers
     - 6.4 / 0.15 um, 8 fingers of 0.8 um
     - diode loads, common-mode conductance with g3 and g6

cells/ota.spice writes each PMOS as one finger with m and mult equal to its finger count, which the kit's models simulate exactly as that many separate fingers, as extraction gives them; an instance of the whole width with nf does not (the note "Transconductor schematic not written as drawn").
The layout script draws the m fingers of one device side by side.

Linearity at the low end of the fast range
------------------------------------------

THD at full scale is set by the cells' transconductance at the large swings of nodes 2 and 4 (about 170 mV peak differential, Iin over g).
The ladder cancels the cell's nonlinearity at DC, but at 10 MHz the distorted voltages of nodes 2 and 4 reach the damping cell and the capacitors, so about a third of a cell's own distortion reaches the output.
At the 80 MHz rail of the cold corners the earlier cell ran its NMOS near weak inversion (the note "THD at the low end of the fast range").
The cell must run at a higher overdrive for its g, which means a lower K for the same node capacitance, and the headroom for it comes from the PMOS threshold.

- In fingers of 0.65 um to 1 um the pfet_01v8 threshold at 0.15 um is about 65 mV lower than in fingers of 5 um to 7 um (0.820 V against 0.887 V at slow_cold, 0.664 V against 0.720 V at fast_cold, kit models at a 0.75 V gate).
  The fingers stay inside the model bin from 0.55 um to 1 um.
- The NMOS go from 0.35 um to 0.46 um at the gate area of g1's former 14 um, which lowers K by about 30 % at the same input capacitance.
- The longer NMOS cost about 9 % of the tune reach at slow_cold for about 0.3 dB of THD at fast_cold, against about 5 % of reach and 0.7 dB of THD for 4 % more node capacitance, which also costs about 0.2 dB of dynamic range.
  Node 1 is left without a capacitor of its own, because the drawn node already sits near the 435 fF row and the reach at slow_cold near its limit.

The three rows meet together only just: THD at fast_cold's 80 MHz point, the fast range at slow_cold's top and the dynamic range at slow_hot (the Results of the README give the figures of the sign-off run).

Q control window
----------------

The pair runs from ``vregq``, which the Q loop can only lower below ``vreg``.
Every cell must therefore be over-cancelled at vregq = vreg, at every corner and tune input the loop has to serve, and by more than the sensing's systematic error.
The least over-cancelled point is fast_cold at the 80 MHz rail, and the most over-cancelled is slow_cold at the 120 MHz rail.
We size the PMOS halves of g3 and g6, because only they are in the loop's reach, and leave the NMOS halves where they set Gc with the diode loads.

``make q_window`` (sweeps/q_window.py, schematic cell alone, ``vregq`` from a source, no mismatch) finds the rail of each lock corner at which g is 0.530 mS (80 MHz) and 0.795 mS (120 MHz), and also takes the top of the tune input (1.54 V).
It prints the residual e at vregq = vreg and the drop vreg - vregq at which e is zero, and keeps its full table in doc/records/q_window.txt.

.. list-table::
   :header-rows: 1

   * - PMOS half of g3, g6 (um)
     - e and drop at fast_cold, 80 MHz
     - e and drop at slow_cold, 120 MHz
     - e and drop at slow_hot, 1.54 V
     - 16 abs(e) g at slow_hot, 1.54 V (mS)
   * - 9.2
     - -1.90 %, 4.2 mV
     - -9.65 %, 27.7 mV
     - -8.49 %, 60.6 mV
     - 2.41
   * - 9.5 (drawn)
     - -2.22 %, 4.9 mV
     - -10.42 %, 29.2 mV
     - -9.33 %, 64.8 mV
     - 2.65
   * - 9.8
     - -2.52 %, 5.5 mV
     - -11.17 %, 30.6 mV
     - -10.15 %, 68.7 mV
     - 2.88

We aim at about 2 % of g at fast_cold's 80 MHz rail and no less than 1.8 %, and draw 9.5 um, which gives 2.2 %.
The replica's drive at slow_hot's top is 2.65 mS, under the 3.5 mS that qtune's clamp stage holds.

The lengths come from the threshold sum.
The device length table below was made on an earlier cell (two fingers a device, NMOS at 0.35 um), before the PMOS were split into narrow fingers, and was not run again.
It shows why the PMOS stays at minimum length.

Device length table
-------------------

The table is generated by ``python3 sweeps/device_table.py`` (schematic, corners slow_cold, tt and fast_hot).
Each row is cells/ota.spice with its lengths replaced and its widths kept, with the pair still at 8.1 um on both halves, so Wp = Wn throughout.
Both rails of every cell, vreg and vregq, are the swept rail, so the pair runs at its full over-cancellation.

- The threshold sum is the model's Vth of the NMOS plus the magnitude of the PMOS Vth in g1 of a cell with inputs tied to outputs, with the rail at 1.54 V (the drains of the chosen cell then sit at 0.62 V to 0.71 V over the three corners).
- The overdrive is 1.54 V less the slow_cold sum.
- The headroom ratio is g at slow_cold and 1.54 V, the top of the tune range, over g at tt and 1.2836 V, the tt 100 MHz point of the chosen cell.
  The script finds that rail by bisection as the rail at which the earlier cell (Ln 0.35 um, Lp 0.15 um, g1 14 um) gives 0.619 mS at tt.
  It lies 1.4 mV under the 1.285 V of the ota bench (Operating point below), whose pair runs from the vregq that qtune sets.
- W for 0.619 mS is the width of g1 that gives the 100 MHz g at tt and 1.2836 V, with the other widths scaled with it. The capacitances are the cell's differential input and output capacitance per side over g at that point, and do not depend on the width.

Generated by sweeps/device_table.py (schematic, ota cell with Wp = Wn, kit models).
The tt rail is 1.2836 V, where the earlier cell (Ln 0.35 um, Lp 0.15 um) gives 0.619 mS.

.. list-table::
   :header-rows: 1

   * - Ln um
     - Lp um
     - Vt sum slow_cold V
     - Vt sum tt V
     - Vt sum fast_hot V
     - overdrive at 1.54 V
     - headroom ratio
     - W for 0.619 mS um
     - Cin/g ps
     - Cout/g ps
   * - 0.15
     - 0.15
     - 1.516
     - 1.227
     - 0.836
     - 0.024
     - 1.33
     - 15.2
     - 51.5
     - 101.8
   * - 0.15
     - 0.25
     - 1.671
     - 1.457
     - 1.191
     - -0.131
     - 1.66
     - 101.1
     - 364.7
     - 712.1
   * - 0.15
     - 0.35
     - 1.709
     - 1.507
     - 1.257
     - -0.169
     - 1.78
     - 221.6
     - 878.4
     - 1646.4
   * - 0.15
     - 0.5
     - 1.729
     - 1.533
     - 1.291
     - -0.189
     - 1.84
     - 377.9
     - 1709.9
     - 3047.8
   * - 0.25
     - 0.15
     - 1.507
     - 1.259
     - 0.934
     - 0.033
     - 1.54
     - 15.7
     - 64.9
     - 117.9
   * - 0.25
     - 0.25
     - 1.661
     - 1.483
     - 1.270
     - -0.121
     - 2.05
     - 97.8
     - 417.5
     - 760.7
   * - 0.25
     - 0.35
     - 1.698
     - 1.531
     - 1.333
     - -0.158
     - 2.27
     - 214.4
     - 983.1
     - 1741.1
   * - 0.25
     - 0.5
     - 1.717
     - 1.556
     - 1.365
     - -0.177
     - 2.40
     - 367.7
     - 1881.5
     - 3207.4
   * - 0.35
     - 0.15
     - 1.472
     - 1.225
     - 0.903
     - 0.068
     - 1.53
     - 14.0
     - 69.1
     - 117.2
   * - 0.35
     - 0.25
     - 1.627
     - 1.450
     - 1.239
     - -0.087
     - 2.10
     - 82.4
     - 411.4
     - 703.9
   * - 0.35
     - 0.35
     - 1.664
     - 1.497
     - 1.301
     - -0.124
     - 2.36
     - 178.1
     - 941.2
     - 1578.3
   * - 0.35
     - 0.5
     - 1.683
     - 1.522
     - 1.333
     - -0.143
     - 2.51
     - 302.8
     - 1760.7
     - 2866.1
   * - 0.5
     - 0.15
     - 1.452
     - 1.209
     - 0.892
     - 0.088
     - 1.53
     - 14.6
     - 89.3
     - 140.4
   * - 0.5
     - 0.25
     - 1.607
     - 1.432
     - 1.224
     - -0.067
     - 2.14
     - 81.7
     - 492.0
     - 786.5
   * - 0.5
     - 0.35
     - 1.644
     - 1.480
     - 1.286
     - -0.104
     - 2.42
     - 175.0
     - 1095.2
     - 1730.3
   * - 0.5
     - 0.5
     - 1.663
     - 1.505
     - 1.318
     - -0.123
     - 2.58
     - 296.2
     - 1998.8
     - 3094.6

This table replaces one made at the first cut's 0.581 mS with the pair on vreg, before the sweep wrote an ngspice start-up file, so its decks ran the kit models without the HSPICE compatibility mode that sign-off uses.
Most figures have moved since.
The tt rail went from 1.2798 V to 1.2836 V and the slow_cold threshold sum at minimum length from 1.519 V to 1.516 V.
The headroom ratio went from 1.58 to 1.53 at the drawn lengths, from 1.53 to 1.54 at Ln = 0.25 um and from 1.37 to 1.33 at minimum length, so Ln = 0.35 um is no longer the knee of the headroom column.
The same script at 0.619 mS with its start-up file left out gives a tt rail of 1.2852 V and headroom ratios of 1.51 at the drawn lengths and 1.46 at Ln = 0.25 um, so the compatibility mode, not the new target, puts 0.25 um level with 0.35 um.

The rows with a long PMOS show a high headroom ratio only because their tt point is deep in weak inversion, where g rises steeply with the rail.
They are ruled out by their width and capacitance.
The chosen cell runs close to its threshold sum at every corner, that is, in moderate inversion.
This is the reason for its mismatch spread below.

Operating point
---------------

The drawn core reads 404.6 fF per side at node 1 (``signoff run signoff/lpf_core.toml``, nodes bench, tt, extracted), which puts the 100 MHz point at g = 0.663 mS (C1 times 2 pi 100 MHz over 0.3827).
The ota bench, the common-mode bench and the Q window sweep use 0.663 mS.

Bench results
-------------

``benches/ota.sp`` finds the rail at which the mean g of eight reference cells equals 0.663 mS, then measures one cell (the DUT) at that rail with its inputs and outputs held at the trip point of a bias cell (inputs tied to outputs).
Each figure is taken at 100 MHz in differential mode, except ``gc_ratio`` (common mode) and ``gamma``.

- ``g_ms`` is the DUT's transconductance, output current difference over input voltage difference.
- ``residual_pct`` is the real part of the differential output admittance per side over g, signed (negative means net negative conductance).
- ``gc_ratio`` is the common-mode output conductance per side over g.
- ``gamma`` is the differential output current noise at 10 MHz, S_i = 16 kT gamma g, with both ports on ideal sources and the current read through noiseless controlled sources. It counts the noise of all six inverters.
- ``cin_ff`` and ``cout_ff`` are the differential input and output capacitance per side, with the other port held.

A rail search that does not converge to 0.2 % of the target ends the run on a failed measure and prints no figure.
Under mismatch each of the ten cells has its own draw.
The bias cell's trip point is not the DUT's own, and the reference cells set the rail as the ladder would, so the DUT's g spreads about the target by about 1.06 times the spread of one cell.

The table below is from ``signoff sim signoff/haalf.toml ota --corner CORNER`` (schematic) before the Q rail, with g3 and g6 on vreg and the target at 0.581 mS. It shows the residual that the Q rail removes. The figures of the present cell on the Q rail, at 0.663 mS, are in the Q rail note.

.. list-table::
   :header-rows: 1

   * - Corner
     - g_ms
     - vreg_v
     - residual_pct
     - gc_ratio
     - gamma
     - cin_ff
     - cout_ff
   * - tt
     - 0.581
     - 1.280
     - -1.03
     - 1.052
     - 1.245
     - 42.7
     - 68.6
   * - slow_cold
     - 0.581
     - 1.485
     - -4.31
     - 1.013
     - 1.129
     - 42.7
     - 69.5
   * - slow_hot
     - 0.581
     - 1.244
     - -3.88
     - 1.013
     - 1.291
     - 41.9
     - 70.2
   * - fast_hot
     - 0.581
     - 1.041
     - +4.21
     - 1.109
     - 1.383
     - 43.1
     - 67.7

The slow_cold rail of 1.485 V is 55 mV under the top of the tune range.
It equals the top of the former 2.7 x vtune rail, so on that rail this cell would have had no headroom at slow_cold.

The residual output conductance cannot be held within 0.5 % of g at every corner with Lp = 0.15 um.
It moves from -4.3 % at slow_cold and -3.9 % at slow_hot through -1.0 % at tt to +4.2 % at fast_hot, a span of 8.5 % of g.
The span is centred between slow_cold and fast_hot (their mean is -0.05 %), which leaves tt at -1.0 %, outside the 0.5 % row as well.
The width ratio of the pair to the diode loads sets the residual at one corner, and the other corners follow from how the inverters' conductances change with process, temperature and rail (these runs did not split the span by device).
Lp = 0.15 um stays, because the headroom at slow_cold needs it (see the table above).

Mismatch, 20 samples with the tool's fixed seeds, from ``signoff run signoff/haalf.toml`` (rows ota_g_spread and ota_residual_spread, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - g sigma/mean
     - residual sigma
   * - tt
     - 2.28 %
     - 2.33 % of g
   * - slow_cold
     - 2.61 %
     - 2.66 % of g

Both spreads are over the 1.5 % aimed at.
The notes "Residual output conductance moves with the process corner" and "Transconductor mismatch spread" give the causes.

Node 1
------

Node 1 holds no capacitor of its own.
The drawn core reads 404.6 fF per side there (tt, extracted), of which the mixer pin makes 100 fF and the cells, their wiring and the off switch the rest.
The budget below is the planning estimate of the first cut, kept for the reasoning that follows it.
Per side at tt, from the ota bench (``signoff sim signoff/haalf.toml ota --corner tt``, schematic), the switch note and cells/lpf_core.spice:

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - inputs of xdamp and x12 (2 x 42.74)
     - 85.48
   * - outputs of xdamp and x21 (2 x 68.63)
     - 137.26
   * - one range switch unit, off
     - 16.30
   * - wire estimate
     - 15.00
   * - mixer pin
     - 100.00
   * - total
     - 354.04

C1 = 0.3827 g / (2 pi 100 MHz), so the parasitic sets the cell's g at 100 MHz: 0.581 mS for 0.354 pF, 3 % under the planned 0.6 mS (0.365 pF).
C2 to C4 are sized from this C1, so the time-constant ratios hold.
The cells make 63 % of C1 and the mixer's fixed 0.1 pF makes 28 %, so a narrower cell lowers g by less than its width.
The dynamic range falls as g rises (see the note "Dynamic range short of 48 dB").
A smaller cell lowers g, but its mismatch spread rises (see the note "Transconductor mismatch spread"), and the mixer's 0.1 pF pulls its headroom ratio at slow_cold down.
The 1.54 V top of the rail gave the earlier cell of the device length table a headroom ratio of 1.53 at 0.619 mS; the present cell's reach at the top of the rail is in the README's results.

Common-mode loop gain
---------------------

The ladder's common mode sees positive feedback through every loop of two cells.
The loop through node 4 is the weakest, because node 4 has one driver (x34) and so one cell's Gc.
With all cells equal and x43's input driven, the node equations give

- node 1: (1 + 2 Gc/g) v1 + v2 = 0
- node 2: v1 + 2 (Gc/g) v2 + v3 = 0
- node 3: v2 + 2 (Gc/g) v3 + v4' = 0
- node 4: v3 + (Gc/g) v4 = 0

and a loop gain T = v4/v4' of 0.616 at Gc = 1.052 g (the tt figure above).
A loop gain over 1 latches the ladder's common mode.

``benches/cm.sp`` measures this on the real lpf_core, fast range (``en`` low), with the mixer model on node 1 and one ota with inputs tied to outputs on the outputs.
The rail comes from the same search as the ota bench, on one probe cell.
Common-mode test currents are injected into node 4 and node 3 by the nodes' flattened names (``xcore.n4p``), since lpf_core has no ports there.
With the injection at node 3, node 4 follows x34 alone, which gives the forward ratio v4/v3.
With the injection at node 4, node 3 follows node 4 through x43 and the rest of the ladder, which gives the return ratio v3/v4.
The loop is cut at the gates of x43, which draw no current at DC, so the product of the two ratios at 1 Hz is the loop gain.
The node common modes are read at the end of a 500 ns transient that kicks node 4 by a few millivolts, because the operating point solver also finds the balanced but unstable state of a latching ladder.

Figures of the first cut from ``signoff sim signoff/haalf.toml cm --corner CORNER`` (schematic); the present figures are in the README's Results:

.. list-table::
   :header-rows: 1

   * - Corner
     - vreg_v
     - loop_gain
     - cm_spread_mv
   * - tt
     - 1.280
     - 0.616
     - under 0.001
   * - slow_cold
     - 1.485
     - 0.688
     - under 0.001
   * - slow_hot
     - 1.244
     - 0.688
     - under 0.001
   * - fast_hot
     - 1.041
     - 0.532
     - under 0.001

The measured loop gain agrees with the node equations, fed with the ota bench's gc_ratio, to 0.001 at every corner.
