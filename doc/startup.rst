Start-up and power benches
==========================

The start-up bench (``benches/startup.py``) ramps the chip supply of the whole filter from 0 V to full in 10 us and watches the regulated rail and the common mode of the four ladder nodes come up.
The power bench (``benches/power.py``) measures the supply current of the same circuit with a tone running.
Both are command benches of the sign-off configuration, and both use the shared testbench: the mixer model with its 100 kohm and 0.1 pF per pin at the inputs, the next-stage cell as load, the supply fed through 0.5 ohm, and the fast range.
Each bench first tunes the filter to 100 MHz with the testbench search and then keeps that tune voltage.

Start-up
--------

The bench runs two simulations after tuning:

- an operating point of the tuned circuit at full supply, which gives the final value of each signal
- a transient of 30 us with the supply ramped from 0 V to the corner's vdd in 10 us and then held, with the mixer sources at zero

The signals are the regulated rail ``vreg`` and the common mode (v(np) + v(nn)) / 2 of ladder nodes 1 to 4.
Node 1 is the pair of filter inputs, so it is probed at ``iinp`` and ``iinn``.

The ready moment is the time at which the supply reaches 1.71 V.
It is read at the source ahead of the 0.5 ohm feed.
At the slow corners the full supply is exactly 1.71 V, and the chip pin settles about 0.6 mV under it because of the drop in the feed, so a ready moment taken at the pin would never come.

The settle time of a signal is the time from the ready moment until it last enters the band of its final value plus or minus 1 %, interpolated between samples.
It is 0 when the signal stays in the band from the ready moment on.
``op_settle_us`` is the worst of the four node common modes.

The bench fails, with no figure, in these cases:

- any signal at the end of the record is more than 1 % from its operating point (a rail or common mode held at a wrong level)
- the supply never reaches 1.71 V
- a vector is missing from a raw file
- the operating point did not converge and ngspice fell back to a transient operating point
- any simulation or the tune search fails

The 30 us record leaves at least 20 us after the ready moment.
A record that stopped soon after the ramp, with its last value taken as final, would pass a rail still 1.8 % high, because at the slow corners the ready moment is the end of the ramp.

The maximum time step is 5 ns.
The regulator loop crosses over at a few MHz, so a step of 5 ns gives about 40 points or more per period of any loop ringing.
The filter poles at 100 MHz are not excited, because the inputs carry no signal and the ramp is slow.
We repeated the slow_hot deck with a 1 ns limit, and the rail settle time moved from 21.5 ns to 20.8 ns and the peak during the ramp from 8.34 % to 8.25 %.

.. list-table:: Start-up, tuned to 100 MHz, fast range
   :header-rows: 1

   * - Corner
     - vtune (V)
     - vreg final (V)
     - vreg at end (V)
     - Ready (us)
     - Rail settle (us)
     - Operating point settle (us)
   * - tt
     - 0.4617
     - 1.2490
     - 1.2490
     - 9.50
     - 0
     - 0
   * - slow_cold
     - 0.5422
     - 1.4655
     - 1.4655
     - 10.00
     - 0
     - 0
   * - slow_hot
     - 0.4502
     - 1.2177
     - 1.2177
     - 10.00
     - 0.022
     - 0.019
   * - fast_hot
     - 0.3674
     - 0.9965
     - 0.9965
     - 9.05
     - 0.897
     - 0

The limit is 5 us for both settle times at every corner, and every corner meets it.

The rail comes up when the supply passes 0.9 V to 1.2 V, then overshoots while the ramp is still rising.
The peak is 6.0 % above final at tt, 5.4 % at slow_cold, 8.3 % at slow_hot and 4.9 % at fast_hot, all before the ready moment.
The rail then falls back and is 0.8 % to 1.2 % above final at the end of the ramp, for as long as the supply keeps rising.
When the ramp stops, the rail settles without undershoot or ringing (no excursion beyond 0.01 % on the low side) and is within 0.1 % of final 140 ns to 240 ns after the end of the ramp.
The node common modes have the same shape once the rail is up, and from 8.5 us on their relative error is within 0.6 % of the rail's.

The settle times are therefore set by the offset during the ramp, not by the loop.
At slow_hot the rail is 1.23 % high at the ready moment and enters the band 22 ns later.
At fast_hot it is exactly at the band edge from 9.05 us until the ramp ends, which gives the 0.897 us figure, while the node common modes stay just inside.

Power
-----

The power bench runs a 300 ns transient at full supply with a half-scale 10 MHz tone (50 uA peak differential, 25 uA into each pin in antiphase) and a 0.1 ns step limit.
The chip current is the negative of the current in the supply source, because ngspice reports the current into its plus terminal.
It is averaged over the last 200 ns, two whole periods of the tone, by the trapezoidal rule, and the power is the corner's vdd times that current.

Note that the next-stage cell takes its supply from ``vreg``, so its current is included.

.. list-table:: Power, tuned to 100 MHz, fast range
   :header-rows: 1

   * - Corner
     - vtune (V)
     - Current (mA)
     - Power (mW)
   * - tt
     - 0.4617
     - 1.324
     - 2.38
   * - fast_hot
     - 0.3674
     - 1.442
     - 2.73

The limit is 30 mW at tt.
The fast_hot line is for information only.
At tt the current is 1.303 mA at the start of the record (the operating point without the tone), and the mean over the three 100 ns intervals of the record is 1.317 mA, 1.323 mA and 1.325 mA.

Runs
----

All runs use the schematics cells/haalf.spice, cells/tunereg.spice, cells/erramp.spice, cells/lpf_core.spice, cells/ota.spice, cells/rangebuf.spice and cells/tgate.spice.

- Start-up: ``signoff sim signoff/haalf.toml startup --corner CORNER --out build/startup/startup_CORNER`` for tt, slow_cold, slow_hot and fast_hot.
- Power: ``signoff sim signoff/haalf.toml power --corner tt --out build/startup/power_tt``, and the same at fast_hot with ``--out build/startup/power_fast_hot``.
- Step check: the slow_hot start-up deck with ``tran 1e-09 3e-05 0 1e-09``, run by ``ngspice -b`` in build/startup/step_check.
- End check: the slow_hot start-up with the record cut to 10.01 us, run in build/startup/guard_check with that run's header and cells.
  The bench refused it, because vreg ended at 1.2313 V against 1.2177 V at the operating point.

Each start-up run took 13 s to 15 s of CPU and the power run about 9 s, including the tune search and the sign-off tool itself.
We ran no mismatch samples, no extracted netlist and no slow-range case, and the supply ramp was 10 us only.
