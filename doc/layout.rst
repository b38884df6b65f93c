Core layout (lpf_core)
======================

The drawn core holds the eight transconductors, the node and range capacitor arrays and the 24 transmission gates.
It is drawn by ``layout/lpf_core.py``, a plain klayout.db script that reads every device size from cells/ota.spice, cells/tgate.spice and cells/lpf_core.spice, so a rerun draws the sizes that those files hold.
``make layout`` writes build/gds/lpf_core.gds, and ``make signoff`` builds it first.
The core measures 466.7 um x 124.3 um (58014 um2, ``make layout`` and ``signoff run signoff/lpf_core.toml``).

.. image:: lpf_core.png

The image is made by ``python3 layout/plot.py`` from build/gds/lpf_core.gds and shows wells, diffusion, poly and metal 1 to 4 with capm.

Floorplan
---------

From the top down, the core has four bands:

- The transconductor row.
  The cells sit on shared rails: ``vreg`` in metal 1 with the n-well tap at the top, ``vregq`` in metal 2 under it, and ``vss`` in metal 1 with the substrate tap at the bottom.
- The routing channel, with four metal 2 tracks.
  Nodes 1 and 3 and the outputs share one pair of tracks, and nodes 2 and 4 the other, because their spans do not overlap.
- The switch row, with ``en`` and ``en_n`` in metal 2, ``vdd`` and ``vss`` in metal 1.
  The gates of each node are placed above its range array, the p side to the left of the n side.
- The capacitor arrays, one node after the other: R1, then C2 and R2, C3 and R3, C4 and R4.
  A node-1 capacitor, where cells/lpf_core.spice lists one, is drawn before R1 in the same way as C2 to C4.

The cells are placed in four slices, and the cells set the width of slices 1 to 3.
xdamp, x21 and x12 are the first three cells, next to ``inp`` and ``inn`` at the left end of the node-1 tracks, so node 1 has the shortest wiring.
x32 and x23 sit over slice 2, x43 and x34 over slice 3, and xout over slice 4, next to ``outp`` and ``outn`` at the right end.
Cell pins drop to their track on metal 3, and the switches and node arrays rise to theirs on metal 4.
Where a metal 4 riser would land under a cell's metal 3 drop, it steps along its track in metal 4 to a free place.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - inp, inn
     - metal 2, left end of the node-1 tracks
   * - outp, outn
     - metal 2, right end of the output tracks
   * - vreg, vss
     - metal 1, rails of the transconductor row (``vss`` is strapped to the switch row at the left edge)
   * - vregq
     - metal 2, rail of the transconductor row
   * - vdd
     - metal 1, upper rail of the switch row
   * - en, en_n
     - metal 2, buses of the switch row

Cells and switches
------------------

Each ota PMOS is drawn as the m fingers that cells/ota.spice gives it, and each NMOS as two fingers with its drain on the shared inner diffusion.
The PMOS sources are on the even diffusion columns and rise in metal 1 to ``vreg``, or through via1 to the ``vregq`` rail for g3 and g6.
The drains are on the odd columns and are joined by a metal 1 strap under the diffusion.
The NMOS and PMOS of one inverter share a column, and the NMOS drain strip runs through the gap to the strap in metal 1.
The PMOS fingers end on their own poly bar under the diffusion, and one poly link joins it to the NMOS gate bar, which holds the gate contact.
In the three columns left of the middle the NMOS sits at the right end of its column, and in the other three at the left end, so the gate and drain vias stay near the middle of the cell and the tracks between them are short.
The six columns are ordered g1, g4, g3, g6, g5, g2, so the ``outp`` and ``outn`` tracks in metal 2 overlap only over g3 and g6.

.. list-table::
   :header-rows: 1

   * - Inverter
     - PMOS fingers
     - NMOS fingers
   * - g1, g2
     - 16 x 0.875 um
     - 2 x 5.325 um
   * - g3, g6
     - 10 x 0.95 um
     - 2 x 3.31 um
   * - g4, g5
     - 8 x 0.8 um
     - 2 x 2.395 um

The cell width is set by the 68 PMOS fingers in one row, and the columns are 0.3 um apart.
The drawn cell measures 48.7 um x 11.78 um.
The row height is set by the 5.325 um NMOS fingers of g1 and g2 and the 0.95 um PMOS fingers of g3 and g6.

Each tgate NMOS has two 14 um fingers with ``a`` on the inner diffusion, as in cells/tgate.spice, and the PMOS continues the inner and right columns above it.
The fingers end more than 15 um from the rail's tap, which Magic's LU.2 rule refuses, so a substrate tap runs beside every NMOS.

MIM arrays
----------

Each floating capacitor is two halves turned over, and each half is four equal units of cap_mim_m3_1.
The rows run A, B, B, A, where A has its top plate on the p side and B on the n side, so both halves share one centroid.
Every active row has a dummy unit at each end and the array has a dummy row above and below.
The dummies have top and bottom plates shorted, so LVS drops them.

A row's bottom plate is one metal 3 strip that reaches the spine of its net, where via3 joins it.
The top plates of a row are reached through two via3 rows along their upper edge and a metal 4 band that runs to the other spine.
The end dummies sit on their row's bottom plate, the upper dummy row hangs on the p spine and the lower one on the n spine, so no plate floats and both sides carry the same dummy load.
The unit side is set so that four units hold the former single half within 0.1 %, by the kit's area and perimeter terms.
The table gives that first split.
C2 to C4 have since been sized from the extracted nodes by ``make node_caps``, and with the present cell their units are 4.62 um, 6.00 um and 6.11 um, which puts nodes 2 to 4 within 0.2 % of the ladder's ratios to node 1 at tt (extracted). The range units were scaled with the node totals to 5.48 um, 9.33 um, 11.31 um and 11.13 um.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Former half (um)
     - Unit (um)
     - Half, former and now (fF)
   * - C2
     - 9.30
     - 4.56
     - 180.1, 180.2
   * - C3
     - 11.87
     - 5.84
     - 290.8, 290.6
   * - C4
     - 12.01
     - 5.91
     - 297.6, 297.4
   * - R1
     - 10.66
     - 5.24
     - 235.4, 235.6
   * - R2
     - 18.03
     - 8.92
     - 663.9, 663.7
   * - R3
     - 21.80
     - 10.81
     - 967.1, 967.7
   * - R4
     - 21.47
     - 10.64
     - 938.2, 938.0

cells/lpf_core.spice lists the units as repeated instances and no longer has the plain wire-load capacitors, because the extraction now gives the wires.

Node 1
------

The ``nodes`` bench (benches/nodes.sp) drives 1 A of AC current into ``inp`` and out of ``inn`` at 2 GHz, with ``vreg`` and ``vregq`` fixed at 1.28 V (the tt 100 MHz rail), the fast range, the source's 100 kohm and 0.1 pF per pin, and the outputs held at 0.64 V.
It prints node1_ff, twice the imaginary part of the differential admittance over omega, which is the capacitance per side.
At 2 GHz the feedback through node 2 takes about 2 fF off the reading.
The same deck at 1 GHz and 4 GHz read 370.6 fF and 378.4 fF with the pair at 8.1 um (tt, extracted, run by hand from the sign-off run's deck), as that term predicts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (fF)
     - Extracted (fF)
     - Drawn wiring (fF)
   * - tt
     - 326.2
     - 404.6
     - 78.4
   * - slow_cold
     - 316.4
     - 394.9
     - 78.5
   * - fast_hot
     - 316.4
     - 396.4
     - 80.0

The transconductor note estimates 354 fF per side at tt (2 x 42.7 fF inputs, 2 x 68.6 fF outputs, 16.3 fF switch, 15 fF wire and the source's 100 fF).
The table is from ``signoff run signoff/lpf_core.toml`` (extracted) and ``signoff sim signoff/lpf_core.toml nodes --schematic`` with the present cell.
The drawn core reads 404.6 fF at tt, 50.5 fF (14 %) over the estimate.
The wiring inside the three cells, each 48.7 um wide with its 68 PMOS fingers, and the node-1 tracks adds about 78 fF where 15 fF was assumed.
That is within the 81 fF per side by which C1 can grow before the dynamic range is lost (the architecture, power and noise).
The row node1_capacitance holds the extracted figure between 300 fF and 435 fF at every corner.
The upper limit is the estimate plus that 81 fF.
The lower limit sits under the schematic figure at every corner, so a reading below it means that the drawn node has lost devices.

Wire capacitance
----------------

The table gives each node's extracted wire capacitance (``python3 layout/wire_caps.py`` on the netlist of ``signoff run signoff/lpf_core.toml``, tt, present cell).
A side's figure is all wire capacitance on that net, coupling to other nets included.
The load per side for a differential signal adds the coupling between the two sides once more, because the other side moves the opposite way.

.. list-table::
   :header-rows: 1

   * - Node
     - p side (fF)
     - n side (fF)
     - p to n (fF)
     - Differential load per side (fF)
   * - 1 (inp, inn)
     - 62.6
     - 61.1
     - 10.6
     - 72.5
   * - 2
     - 112.7
     - 106.6
     - 29.1
     - 138.8
   * - 3
     - 125.8
     - 123.8
     - 34.4
     - 159.2
   * - 4
     - 107.9
     - 104.5
     - 31.8
     - 138.0
   * - out
     - 24.8
     - 24.1
     - 5.1
     - 29.6
   * - r1
     - 44.4
     - 45.0
     - 21.6
     - 66.3
   * - r2
     - 87.2
     - 88.9
     - 34.0
     - 122.1
   * - r3
     - 110.5
     - 112.6
     - 40.6
     - 152.2
   * - r4
     - 109.1
     - 111.1
     - 40.0
     - 150.1

Nodes 2 to 4 carry 138 fF to 159 fF per side against the 15 fF that their MIM sizing assumed, which is 8 % to 12 % of C2 to C4.
Node 1 moves by a different share, so the nodes do not scale together, and ``make node_caps`` sizes the units of C2 to C4 from the extracted nodes.
The C2, C3 and C4 arrays alone (earlier scratch extractions of the same drawing routine, tt) give 12.1 fF, 16.0 fF and 16.3 fF per side to the substrate and 17.7 fF, 21.8 fF and 22.1 fF between the sides.
That is about 40 % of the load per side of nodes 2 to 4, and the tracks, switches and cells make the rest.
Most of the array coupling lies along the rows, where each top-plate band and tail runs beside the other side's bottom plate.
It changes little with the unit count (16.7 fF, 17.7 fF and 21.3 fF for two, four and eight units a half of C2's area), so finer units cost little.

Results
-------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (sky130A_mr.drc) and in Magic's drc(full) rules
   * - lvs
     - 200 devices and 10 ports match
   * - pex
     - 1790 fF of wiring, capacitance only
   * - spec, node1_capacitance
     - met, 394.9 fF to 404.6 fF at tt, slow_cold and fast_hot
   * - faults, capacitor_half_not_turned
     - caught by lvs

All come from ``signoff run signoff/lpf_core.toml -j 4`` on the extracted core, which takes about 30 s.
The schematic figures of node 1 come from ``signoff sim signoff/lpf_core.toml nodes --corner C --schematic -j 2``.

The planted fault tests/faults/capacitor_half_not_turned.patch draws every unit row as the first half.
LVS then finds one orientation of each capacitor (7 merged capacitors in the layout against 14 in the schematic).

Size changes
------------

A change of widths in cells/ota.spice or of unit sides in cells/lpf_core.spice needs only ``make layout`` and a new sign-off run.
The script refuses what it cannot draw:

- every ota NMOS is drawn as two fingers, so its width must give fingers of 0.42 um or more;
- every ota PMOS needs an even nf, so both ends of its diffusion are sources;
- each capacitor needs two halves with an equal, even number of units, and a half of six units gives rows of three;
- the tgate is a two-finger NMOS and a one-finger PMOS of equal length, and any number of units per node is placed above its range array.
