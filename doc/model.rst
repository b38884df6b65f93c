Python model
============

The model is the ladder's node equations, filled with figures that block simulations read from the netlist at
each corner. It predicts the cutoff, the passband error against the ideal Butterworth response (DC gain
included) and the output noise integrated to the cutoff, and it runs the records that are too long for the
transistors: the passband error under mismatch over thousands of samples, and the tuning curves.

Equations
---------

Each node of the ladder is one side of a differential pair, so the equations are written per side for nodes
1 to 4 and OUT (the next stage's input). With V the node voltages,

.. code-block:: text

   C dV/dt = G V + b Iin
   Iout    = c V + d dV/dt

A cell from node i to node j with polarity p (-1 when it drives its own side, +1 when crossed) adds

.. code-block:: text

   G[j,i] += p g        G[j,j] -= go
   C[i,i] += cin        C[j,j] += cout
   C[j,i] += p cf       C[i,j] += p cr

where cin and cout are the port capacitances with the other port grounded, and cf and cr are the
transcapacitances between the ports (both equal the input-to-output capacitance of a plain inverter, and cf
also carries the cell's excess phase at the reading point). The passive core adds its capacitance and
conductance matrices over the five nodes, with the wire coupling between nodes off the diagonal. The source
adds 2/R (half of the 100 kohm per side) and 0.1 pF at node 1. Iout is the whole current into the load cell,
so its capacitive current d dV/dt counts, as it does in the testbench's output sense source. Nodes without
capacitance are solved away (Kron reduction) and the rest becomes a ``control.StateSpace`` with Iin and one
noise current for each cell as inputs (``haalf/ladder.py``, ``haalf/model.py``).

The noise of each cell is its differential short-circuit output noise from the cell simulation, injected at
its output node. The load's own noise also reaches Iout directly with the opposite sign, so with nothing else
on OUT it circulates inside the load. The source resistor acts as a differential input current of 16 kT/R.
For ideal cells of white noise 16 kT gamma g the integrated noise to the cutoff is 8.0 cells' worth
(8 x 16 kT gamma g fc), which a test checks.

Inputs
------

The model bench (``signoff sim signoff/haalf.toml model --corner C``) reads every input from the netlist that
signoff gives it, with the extracted core:

* The filter is tuned to 100 MHz by the same counted search as the other benches, and its operating point
  gives vreg, the vregq that qtune sets and the DC level of every node.
* One cell (``haalf/characterise.py``) at those two rails, its ports on ideal sources at a bias cell's trip
  point, is driven at the 100 MHz point from either port: g, go, cin, cout, cf and cr per side. A noise run
  gives its output noise from 10 kHz to 1 GHz.
* The core's subcircuit with its 192 transconductor devices (two fingers each) left out keeps every capacitor, MIM device and
  range switch (72 devices). Each node pair is driven in turn with the others held at their DC levels, which gives the
  capacitance and conductance matrices over the five nodes at the same point.
* The parameter set is written as ``parameters.toml`` in the run folder. ``make model_parameters`` keeps the
  four corners' sets in ``doc/model/``.

In the slow range the blocks are read at 25 MHz, with the range capacitors' far plates held as four more
nodes. Where the model's cutoff lands more than 10 % from the reading point (over the tuning curves), the
blocks are read again at the model's cutoff, at most three times more.

Agreement with the transistors
------------------------------

The records of this note were made on the design of commit ff67ed3 (the earlier cell, before the PMOS were
split into narrow fingers) and were not run again. The sign-off's model row on the present cell is in the
README's results.

Tuned to 100 MHz in the fast range, from ``make model_parameters`` (model bench at each corner, extracted core),
with the transistor figures of the pass and noise benches at the same tune input (pass nominal runs from
``signoff run signoff/haalf.toml``, noise from ``signoff sim signoff/haalf.toml noise --corner C`` and at slow_hot
from the sign-off run).

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune (V)
     - fc, extracted (MHz)
     - fc, model (MHz)
     - fc error (%)
     - passband error, extracted / model (dB)
     - noise to fc, extracted / model (uA rms)
   * - tt
     - 0.4573
     - 100.03
     - 100.03
     - 0.002
     - 0.168 / 0.169
     - 0.2000 / 0.2000
   * - slow_cold
     - 0.5361
     - 100.00
     - 100.67
     - 0.67
     - 0.614 / 0.683
     - 0.1812 / 0.1818
   * - slow_hot
     - 0.4521
     - 100.00
     - 100.48
     - 0.48
     - 0.211 / 0.161
     - 0.2379 / 0.2384
   * - fast_hot
     - 0.3650
     - 100.01
     - 99.57
     - 0.45
     - 0.340 / 0.280
     - 0.2139 / 0.2135

The model's dynamic range at slow_hot is 49.44 dB against 49.46 dB from the noise bench. The cutoff error is
far inside the 5 % of the specification because every input is read at the point where the cutoff lies.

Tuning curves
-------------

``make model_tuning`` runs the model bench at vtune 0.25 V to 0.55 V in 0.05 V steps in both ranges at the four
corners (56 runs, extracted core) and writes ``doc/model/tuning.csv`` and ``doc/model_tuning.png``. Each run
gives the transistor filter's cutoff at that tune input and the model's.

.. image:: model_tuning.png

All 56 points agree within 3.9 %. The largest errors are near the cells' threshold at the bottom of the tune
input (slow_cold 3.9 % at 0.35 V in the fast range, 84 kHz; slow_hot 3.2 % at 0.25 V; fast_hot 2.6 % at
0.25 V), and wherever the cutoff is above 10 MHz the error is under 1 % at every corner in both ranges.
The slow_cold curve is not monotonic between 0.30 V and 0.45 V: there the Q loop pulls vregq far below vreg,
the cells lose DC gain and the -3 dB point falls on a different part of the response, and the model follows
the transistors through it. Two readings made this possible (the note on the model away from the working
tune range):

* In the slow range the range capacitors' far plates are read as four more nodes, so the switches' channels
  enter as conductances and the range capacitors as capacitances.
* Where a node of the filter sits more than 20 mV from the bias cell's trip point, each of the nine cells is
  read at its own input and output levels (``[cells]`` in the parameter set). At the tuned points of the four
  corners the nodes sit at the trip point and one reading serves all nine.

Passband error under mismatch
-----------------------------

``make model_spreads`` runs the ota bench with 20 samples at each corner and keeps the spread of g, of the
residual and of the residual's common part in ``doc/model/spreads.toml``. ``make model_mismatch`` then draws
250 sets of 20 samples at each corner (seed 20261223) from the corner's parameter set: every cell, the load
included, draws its own g and residual, and every sample draws one common residual for all cells. Each sample
is tuned to 100 MHz by scaling g, as the regulator does.

The table is the output of ``make model_mismatch`` (spreads from ``make model_spreads``, schematic cell).

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma g (%)
     - sigma residual, own (% of g)
     - sigma common (% of g)
     - median sample (dB)
     - samples within 1 dB
     - median worst of 20 (dB)
     - sets of 20 within 1 dB
     - worst of the sign-off's 20 samples, extracted (dB)
   * - tt
     - 1.60
     - 1.69
     - 1.09
     - 0.65
     - 78.6 %
     - 1.57
     - 0.4 %
     - 1.70
   * - slow_cold
     - 1.89
     - 2.01
     - 0.96
     - 0.89
     - 58.1 %
     - 1.92
     - 0.0 %
     - 2.08
   * - slow_hot
     - 1.37
     - 1.36
     - 1.03
     - 0.58
     - 84.7 %
     - 1.41
     - 2.8 %
     - 1.74
   * - fast_hot
     - 1.32
     - 1.60
     - 0.46
     - 0.56
     - 90.6 %
     - 1.18
     - 16.4 %
     - 1.44

The yield behind the 20-sample passband row is the last but one column: a set of 20 tuned filters has all of
them within 1 dB in 0 % to 16 % of the sets, and a single filter is within 1 dB in 58 % (slow_cold) to 91 %
(fast_hot) of the samples. The sign-off's own draw of 20 samples on the extracted core (``signoff run
signoff/haalf.toml``) lands above the model's median at every corner. The model draws each cell's g and
residual as independent normal spreads and keeps the capacitors exact, so it leaves out the spread of the
node capacitance and any correlation between g and residual within a cell.

.. image:: model_mismatch.png

Distortion
----------

The model is linear, so it gives no distortion, and THD against amplitude is not among its records. THD is a
transistor figure only (the thd bench at full scale on the extracted core).

Tests
-----

``tests/test_model.py`` checks the ideal parameter set against the Butterworth response to 1e-4, a factor of two
in g and in one node capacitance, the sign of the residual in the DC gain, the half-circuit against the nine
cells wired side by side as in lpf_core (with transcapacitances and wire coupling, both straight and
crossed), the noise of ideal cells against 8 x 16 kT gamma g fc, the state-space noise inputs against the node
equations, the source resistor's 16 kT/R, missing and garbled parameter sets, the reading of the core's
netlist, and the cell and node readings on a linear cell and known capacitors in ngspice.
