Start-up and power benches
==========================

The start-up bench (``benches/startup.py``) ramps the chip supply of the whole filter from 0 V to full in 10 us and watches the two rails, the Q replica and the common mode of the four ladder nodes come up.
The latch bench (``benches/latch.py``) starts the same circuit at full supply from a latched replica.
The power bench (``benches/power.py``) measures the supply current with a tone running.
All three are command benches of the sign-off configuration, and all use the shared testbench: the mixer model with its 100 kohm and 0.1 pF per pin at the inputs, the next-stage cell as load, the supply fed through 0.5 ohm, and the fast range.
Each bench first tunes the filter to 100 MHz with the testbench search and then keeps that tune voltage.

Start-up
--------

``vregq`` and the replica start with the regulator, because qtune hangs from ``vreg`` and its series device can only drop voltage.
The bench runs two simulations after tuning:

- an operating point of the tuned circuit at full supply, which gives the final value of each signal
- a transient of 30 us with the supply ramped from 0 V to the corner's vdd in 10 us and then held, with the mixer sources at zero

The signals are the regulated rail ``vreg``, the Q rail ``vregq``, the replica outputs (``xq.outp`` and ``xq.outn``) and the common mode (v(np) + v(nn)) / 2 of ladder nodes 1 to 4.
Node 1 is the pair of filter inputs, so it is probed at ``iinp`` and ``iinn``.

The ready moment is the time at which the supply reaches 1.71 V.
It is read at the source ahead of the 0.5 ohm feed.
At the slow corners the full supply is exactly 1.71 V and the chip pin settles under it by the drop in the feed, so a ready moment taken at the pin would never come.

The settle time of a signal is the time from the ready moment until it last enters the band of its final value plus or minus 1 %, interpolated between samples.
It is 0 when the signal stays in the band from the ready moment on.
``vreg_settle_us`` is the rail's own figure.
``op_settle_us`` is the worst of the four node common modes, ``vregq`` and the two replica outputs, and ``vregq_settle_us`` is also printed alone.

The bench fails, with no figure, in these cases:

- any signal at the end of the record is more than 1 % from its operating point (a rail or common mode held at a wrong level)
- the replica's differential output is more than 20 mV from its sensing point, in the operating point or at the end of the record (a latched replica)
- the supply never reaches 1.71 V
- a vector is missing from a raw file
- the operating point did not converge and ngspice fell back to a transient operating point
- any simulation or the tune search fails

The 30 us record leaves at least 20 us after the ready moment, so a rail that is still moving when the ramp ends is not taken as final.
The maximum time step is 5 ns.
The regulator loop crosses over at a few MHz, so a step of 5 ns gives about 40 points or more per period of any loop ringing.
The filter poles at 100 MHz are not excited, because the inputs carry no signal and the ramp is slow.

.. list-table:: Start-up, tuned to 100 MHz, fast range
   :header-rows: 1

   * - Corner
     - vtune (V)
     - vreg final (V)
     - vregq final (V)
     - vreg at end (V)
     - Ready (us)
     - Rail settle (us)
     - vregq settle (us)
     - Operating point settle (us)
   * - tt
     - 0.4538
     - 1.2835
     - 1.2720
     - 1.2835
     - 9.50
     - 0
     - 0
     - 0
   * - slow_cold
     - 0.5361
     - 1.5028
     - 1.4832
     - 1.5028
     - 10.00
     - 0
     - 0
     - 0
   * - slow_hot
     - 0.4499
     - 1.2684
     - 1.2423
     - 1.2684
     - 10.00
     - 0
     - 0
     - 0
   * - fast_hot
     - 0.3546
     - 1.0279
     - 1.0236
     - 1.0279
     - 9.05
     - 0
     - 0
     - 0

The limit is 5 us for both settle times at every corner.
Every signal, the Q rail and the replica included, is already inside its band when the supply reaches 1.71 V, so every settle time is 0 and every corner meets the rows.

Latched start
-------------

A replica that is over-cancelled while ``vregq`` equals ``vreg`` has a second, latched state, with its outputs at the rails.
The latch bench tunes the filter, takes the final values from the same operating point as the start-up bench, and runs two 10 us transients at full supply.
Each starts from initial conditions that put one replica output at ``vreg`` and the other at 50 mV, with ``vregq`` at ``vreg``, so the loop must pull the replica out.
``recover_us`` is the worse of the two, each the time until the rails, the replica outputs and the node common modes last enter their 1 % bands.
A replica still latched at the end of either record fails the run.

The row q_rail_latched_start holds at slow_cold and fast_hot with the supply at 1.71 V.

.. list-table:: Latched start, tuned to 100 MHz, fast range, vdd = 1.71 V
   :header-rows: 1

   * - Corner
     - vtune (V)
     - Latched high (us)
     - Latched low (us)
     - recover_us
   * - slow_cold
     - 0.5361
     - 1.550
     - 0.589
     - 1.550
   * - fast_hot
     - 0.3556
     - 2.291
     - 1.266
     - 2.291

Both corners meet the 5 us limit.

Power
-----

The power bench runs a 300 ns transient at full supply with a half-scale 10 MHz tone (50 uA peak differential, 25 uA into each pin in antiphase) and a 0.1 ns step limit.
The chip current is the negative of the current in the supply source, because ngspice reports the current into its plus terminal.
It is averaged over the last 200 ns, two whole periods of the tone, by the trapezoidal rule, and the power is the corner's vdd times that current.

Note that the next-stage cell takes its supply from ``vreg``, and that the Q replica is on ``vreg`` too, so both currents are included.

.. list-table:: Power, tuned to 100 MHz, fast range
   :header-rows: 1

   * - Corner
     - vtune (V)
     - Current (mA)
     - Power (mW)
   * - tt
     - 0.4538
     - 4.359
     - 7.85
   * - fast_hot
     - 0.3546
     - 4.228
     - 7.99

The limit is 30 mW at tt.
The fast_hot line is for information only.

Runs
----

The tables of this note were run on the design of commit a901d61 (the earlier cell, with the 800 um pass device) and not again; the present start-up, latch and power figures, from ``make signoff`` on the design of commit 28c7ecd, are in the README's results.
Every run of these tables simulates the schematics cells/haalf.spice, cells/tunereg.spice (800 um pass device), cells/erramp.spice, cells/qtune.spice, cells/ota.spice and cells/rangebuf.spice, with the core extracted from build/gds/lpf_core.gds (``make layout``).

- Start-up: ``signoff sim signoff/haalf.toml startup --corner CORNER -j 2 --samples 0`` for tt, slow_cold, slow_hot and fast_hot.
- Latched start: ``signoff sim signoff/haalf.toml latch --corner CORNER --at vdd=1.71 -j 2 --samples 0`` for slow_cold and fast_hot.
- Power: ``signoff sim signoff/haalf.toml power --corner CORNER -j 1 --samples 0`` for tt and fast_hot.

No run covers mismatch samples or the slow range, and the supply ramp was 10 us only.
