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
At the slow corners the full supply is exactly 1.71 V, and the chip pin settles about 0.4 mV under it because of the drop in the feed, so a ready moment taken at the pin would never come.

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
A record that stopped soon after the ramp, with its last value taken as final, would pass a rail still 1.2 % high (slow_hot), because at the slow corners the ready moment is the end of the ramp.

The maximum time step is 5 ns.
The regulator loop crosses over at a few MHz, so a step of 5 ns gives about 40 points or more per period of any loop ringing.
The filter poles at 100 MHz are not excited, because the inputs carry no signal and the ramp is slow.
The slow_hot deck with a 1 ns limit gives a rail settle time of 19.87 ns against 19.93 ns, and the same peak during the ramp (9.98 %).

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
     - 0.4549
     - 1.2765
     - 1.2765
     - 9.50
     - 0
     - 0
   * - slow_cold
     - 0.5319
     - 1.4912
     - 1.4912
     - 10.00
     - 0
     - 0
   * - slow_hot
     - 0.4469
     - 1.2536
     - 1.2536
     - 10.00
     - 0.020
     - 0.017
   * - fast_hot
     - 0.3652
     - 1.0274
     - 1.0274
     - 9.05
     - 0.953
     - 0

The limit is 5 us for both settle times at every corner, and every corner meets it.

The rail reaches 90 % of final when the supply passes 0.95 V (fast_hot) to 1.35 V (slow_cold), then overshoots while the ramp is still rising.
The peak is 7.5 % above final at tt, 6.6 % at slow_cold, 10.0 % at slow_hot and 6.6 % at fast_hot, all before the ready moment.
The rail then falls back and is 0.85 % to 1.24 % above final at the end of the ramp, for as long as the supply keeps rising.
When the ramp stops, the rail settles without ringing.
Its largest excursion on the low side is 0.013 % (slow_cold), and it is within 0.1 % of final 130 ns to 210 ns after the end of the ramp.
The node common modes have the same shape once the rail is up, and from 8.5 us on their relative error is within 0.7 % of the rail's.

The settle times are therefore set by the offset during the ramp, not by the loop.
At slow_hot the rail is 1.24 % high at the ready moment and enters the band 20 ns later.
At fast_hot it stays 1.0 % to 1.1 % above final from 9.05 us until the ramp ends, which gives the 0.953 us figure, while the node common modes stay just inside (0.92 % at the end of the ramp).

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
     - 0.4549
     - 0.784
     - 1.41
   * - fast_hot
     - 0.3652
     - 0.840
     - 1.59

The limit is 30 mW at tt.
The fast_hot line is for information only.
At tt the current is 0.745 mA at the start of the record (the operating point without the tone), and the mean over the three 100 ns intervals of the record is 0.773 mA, 0.784 mA and 0.785 mA.

Runs
----

All runs use the schematics cells/haalf.spice, cells/tunereg.spice, cells/erramp.spice, cells/lpf_core.spice, cells/ota.spice, cells/rangebuf.spice and cells/tgate.spice, with the 14 um cell and the divider for vreg = 2.8 x vtune.

- Start-up: ``signoff sim signoff/haalf.toml startup --schematic --corner CORNER -j 1 --out build/refresh/startup_CORNER`` for tt, slow_cold, slow_hot and fast_hot.
- Power: ``signoff sim signoff/haalf.toml power --schematic --corner tt -j 1 --out build/refresh/power_tt``, and the same at fast_hot with ``--out build/refresh/power_fast_hot``.
- Shape of the records (level at 90 %, peaks, fall-back, low-side excursion, node common modes against the rail): ``python3 build/refresh/curves.py tt slow_cold slow_hot fast_hot`` on the raw files of the start-up runs.
- Supply pin at full supply: the operating-point deck of each start-up run with the pin voltage printed, run by ``ngspice -b`` in build/refresh/pin_check (``build/refresh/pin_check.sh``).
- Power intervals and the current at the start of the record: ``python3 build/refresh/power_intervals.py`` on the raw file of the tt power run, averaged by the trapezoidal rule.
- Step check: the slow_hot start-up deck with ``tran 1e-09 3e-05 0 1e-09``, run by ``ngspice -b`` in build/refresh/step_check, and judged against the 5 ns record by the bench's own settle function (``python3 build/refresh/step_judge.py``).
- End check: the slow_hot start-up with the record cut to 10.01 us, run in build/refresh/guard_check with that run's header and cells (``python3 build/refresh/guard_check.py``).
  The bench refused it, because vreg ended at 1.2677 V against 1.2536 V at the operating point.

Each start-up run took 12 s to 15 s of CPU and each power run 9 s to 10 s, including the tune search and the sign-off tool itself.
No run covers mismatch samples, an extracted netlist or the slow range, and the supply ramp was 10 us only.
