Crossed corners
===============

Sign-off runs the three locked corners: tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, resistors,
capacitors and HBT worst case) and fast (ff, 1.26 V, -40 °C, best case). The specification's ranges
(1.2 V ±5%, -40 to 125 °C) also allow corners in which process, supply, temperature and passives do
not move together. The shortest bench of each block runs once at each of these crossings, outside CI,
and every result is recorded here, failures too.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ``slow_cold``
     - ss
     - 1.14 V
     - -40 °C
     - worst case
   * - ``fast_hot``
     - ff
     - 1.14 V
     - 125 °C
     - best case
   * - ``ss_bcs``
     - ss
     - 1.14 V
     - 125 °C
     - best case
   * - ``ff_wcs``
     - ff
     - 1.26 V
     - -40 °C
     - worst case

The crossings stand in ``kit.CROSSED``. ``kit.header(name)`` accepts them, and ``kit.all_corners()``
returns the locked corners followed by the crossings. ``kit.corners()`` still returns only the locked
corners. The benches look the supply up in ``kit.all_corners()`` and take their ``--corner`` from it,
so each of them runs at a crossing by hand too (``python3 bench/driver_bench.py --corner fast_hot``).

Running
-------

To run every block bench at every crossing, two at a time with one ngspice each::

   make crossed

The runner (``bench/crossed.py``) puts each run in ``build/crossed/BENCH/CROSSING/`` with the
bench's whole output in ``output.txt``. It writes ``build/crossed/results.json`` (figures, verdicts,
start and end times, and the modification time of every source in ``cells/``, ``levels/``,
``bench/`` and ``buckle/`` at the start) and ``build/crossed/table.rst``. It exits non-zero when a run
fails to finish or misses a judged figure. ``make crossed CROSSED_BENCHES="driver serializer"`` runs
only those benches. The runner prints the files that changed while it ran, and a run that overlaps
such a change must be repeated.

.. list-table:: Benches and their settings
   :header-rows: 1

   * - Bench
     - Command
     - Run
   * - driver
     - ``bench/driver_bench.py``
     - codes from a DC sweep, impedance at those codes, pad capacitance, de-emphasis reach, edges
   * - serializer
     - ``bench/serializer_bench.py --words 10``
     - 80 PRBS7 bits, 47 counted on each tap
   * - zcal
     - ``bench/zcal.py --nominal``
     - one calibration without mismatch, then the codes on a driver side
   * - blocks
     - ``bench/blocks.py``
     - calibrated codes, de-emphasis, return loss, idle power and the model's eyes

The lane is not run at the crossings. It takes 7.7 to 8.6 CPU seconds a bit at the locked corners, so
its 176 bits would cost about 25 CPU minutes at each crossing. Its error count and eyes at the
crossings therefore rest on the block benches and the model.

Judged figures
--------------

A figure is judged against the locked row that measures it when that row holds at every corner.
Rows set at one corner only (``idle_power`` at tt, the lane's eye at slow) are printed but not judged,
and the stretch row ``eye16_height`` is printed without gating. Figures that no row covers are held to
the plan's budgets.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - Source
   * - driver
     - ``zpu_ohm``, ``zpd_ohm``
     - 45 to 55 Ω
     - rows ``zout_pu`` and ``zout_pd`` (codes from the DC sweep, not from calibration)
   * - driver
     - ``deemph_range_db``, ``deemph_step_db``
     - at least 8 dB, steps at most 1.5 dB
     - rows ``deemph_range`` and ``deemph_step`` (from the bank counts)
   * - serializer
     - ``errors_main``, ``errors_pre``, ``errors_post``
     - 0
     - error-free
   * - serializer
     - setup and hold at 312.5 MHz, 625 MHz and 1.25 GHz
     - at least 0.15 of that stage's UI
     - plan budget
   * - serializer
     - ``dcd_1g25_ps``
     - at most 10 ps
     - plan budget
   * - zcal
     - ``zpu_ohm``, ``zpd_ohm``
     - 45 to 55 Ω
     - rows ``zout_pu`` and ``zout_pd``, one sample without mismatch
   * - blocks
     - de-emphasis, return loss, model eye height and width
     - as the rows
     - rows ``deemph_range``, ``deemph_step``, ``return_loss``, ``model_eye_height``,
       ``model_eye_width``

The serializer's flop-to-flop hold (``hold_flop*``), its P to N skew and edges, and the driver's
edges and currents are recorded in ``results.json`` without a limit.

Results
-------

The runs below ran from 05:20 to 05:47 UTC on 20 December 2026, with every source in ``cells/`` and
``levels/`` as last changed at 05:00 UTC. Only ``buckle/lane.py`` changed during them (05:46 UTC),
after every blocks run had loaded it. The driver bench gained progress lines at 06:00 UTC, and a
rerun at every crossing from 06:09 UTC printed the same figures.
``levels/tx_lane.spice`` gained a second decap leaf on the driver pair at 06:40 UTC, after these runs;
it bears only on the idle power of the blocks runs, which no crossing judges.
Margins are shares of each stage's UI. Every figure comes from the schematic.

.. list-table:: driver
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot``
     - ``ss_bcs``
     - ``ff_wcs``
     - Limit
   * - N_pu / N_pd
     - 119 / 125
     - 102 / 119
     - 136 / 144
     - 80 / 86
     -
   * - Z_pu / Z_pd
     - 50.17 / 50.01 Ω
     - 49.81 / 49.95 Ω
     - 50.02 / 50.10 Ω
     - 49.81 / 49.97 Ω
     - 45 to 55 Ω
   * - De-emphasis reach / largest step
     - 8.07 / 0.71 dB
     - 8.07 / 0.87 dB
     - 8.20 / 0.64 dB
     - 8.06 / 1.16 dB
     - ≥ 8 dB / ≤ 1.5 dB
   * - Die-pad capacitance
     - 784.0 fF
     - 767.1 fF
     - 772.5 fF
     - 774.8 fF
     -
   * - Pad rise / fall into 50 Ω
     - 61.0 / 60.6 ps
     - 51.9 / 57.5 ps
     - 59.8 / 64.6 ps
     - 48.6 / 52.2 ps
     -
   * - CPU time
     - 194 s
     - 179 s
     - 194 s
     - 187 s
     -

.. list-table:: serializer
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot``
     - ``ss_bcs``
     - ``ff_wcs``
     - Limit
   * - Errors on main, pre and post
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0
   * - Setup / hold at 312.5 MHz
     - 0.579 / 0.418
     - 0.556 / 0.440
     - 0.583 / 0.413
     - 0.544 / 0.454
     - ≥ 0.15
   * - Setup / hold at 625 MHz
     - 0.360 / 0.622
     - 0.397 / 0.588
     - 0.358 / 0.628
     - 0.421 / 0.570
     - ≥ 0.15
   * - Setup / hold at 1.25 GHz
     - 0.257 / 0.710
     - 0.316 / 0.649
     - 0.250 / 0.721
     - 0.362 / 0.619
     - ≥ 0.15
   * - Duty-cycle error at the final mux2
     - 7.6 ps
     - 13.2 ps
     - 3.9 ps
     - 5.1 ps
     - ≤ 10 ps
   * - Duty-cycle error of the bench clock
     - 11.2 ps
     - 4.8 ps
     - 9.7 ps
     - 4.8 ps
     -
   * - P to N skew at the outputs
     - 11.1 ps
     - 12.7 ps
     - 8.5 ps
     - 7.6 ps
     -
   * - CPU time
     - 580 s
     - 205 s
     - 189 s
     - 234 s
     -

.. list-table:: zcal
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot``
     - ``ss_bcs``
     - ``ff_wcs``
     - Limit
   * - N_pu / N_pd
     - 118 / 124
     - 103 / 120
     - 137 / 145
     - 80 / 87
     -
   * - Z_pu / Z_pd
     - 50.59 / 50.40 Ω
     - 49.33 / 49.56 Ω
     - 49.65 / 49.76 Ω
     - 49.81 / 49.38 Ω
     - 45 to 55 Ω
   * - Search error, PU / PD steps
     - -2 / -2
     - 1 / 0
     - 0 / -1
     - 0 / 0
     -
   * - CPU time
     - 40 s
     - 36 s
     - 38 s
     - 40 s
     -

.. list-table:: blocks
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot``
     - ``ss_bcs``
     - ``ff_wcs``
     - Limit
   * - N_pu / N_pd
     - 118 / 124
     - 103 / 120
     - 137 / 145
     - 80 / 87
     -
   * - De-emphasis reach / largest step
     - 8.37 / 0.79 dB
     - 8.05 / 0.62 dB
     - 8.05 / 0.53 dB
     - 8.49 / 1.07 dB
     - ≥ 8 dB / ≤ 1.5 dB
   * - Return loss
     - 13.52 dB
     - 15.79 dB
     - 14.54 dB
     - 15.60 dB
     - ≥ 12 dB
   * - Idle power
     - 0.0052 mW
     - 0.2845 mW
     - 0.0208 mW
     - 0.1188 mW
     - 0.5 mW at tt only
   * - Model eye height / width, 14 dB
     - 245.8 mV / 0.832 UI
     - 236.9 mV / 0.831 UI
     - 242.0 mV / 0.833 UI
     - 266.9 mV / 0.828 UI
     - ≥ 40 mV / ≥ 0.35 UI
   * - Model eye height, 16 dB (stretch)
     - 199.1 mV
     - 192.1 mV
     - 196.7 mV
     - 212.9 mV
     - ≥ 0 mV
   * - CPU time
     - 309 s
     - 164 s
     - 205 s
     - 163 s
     -

.. list-table:: Verdicts
   :header-rows: 1

   * - Bench
     - Crossing
     - Started
     - Result
     - Reason
   * - driver
     - ``slow_cold``
     - 05:20
     - pass
     - every judged figure met
   * - driver
     - ``fast_hot``
     - 05:20
     - pass
     - every judged figure met
   * - driver
     - ``ss_bcs``
     - 05:23
     - pass
     - every judged figure met
   * - driver
     - ``ff_wcs``
     - 05:23
     - pass
     - every judged figure met
   * - serializer
     - ``slow_cold``
     - 05:26
     - pass
     - every judged figure met
   * - serializer
     - ``fast_hot``
     - 05:26
     - fail
     - dcd_1g25_ps above 10 (plan budget)
   * - serializer
     - ``ss_bcs``
     - 05:30
     - pass
     - every judged figure met
   * - serializer
     - ``ff_wcs``
     - 05:33
     - pass
     - every judged figure met
   * - zcal
     - ``slow_cold``
     - 05:36
     - pass
     - every judged figure met
   * - zcal
     - ``fast_hot``
     - 05:37
     - pass
     - every judged figure met
   * - zcal
     - ``ss_bcs``
     - 05:37
     - pass
     - every judged figure met
   * - zcal
     - ``ff_wcs``
     - 05:37
     - pass
     - every judged figure met
   * - blocks
     - ``slow_cold``
     - 05:38
     - pass
     - every judged figure met
   * - blocks
     - ``fast_hot``
     - 05:38
     - pass
     - every judged figure met
   * - blocks
     - ``ss_bcs``
     - 05:41
     - pass
     - every judged figure met
   * - blocks
     - ``ff_wcs``
     - 05:43
     - pass
     - every judged figure met

Fifteen of the sixteen runs meet every judged figure. The serializer at ``fast_hot`` misses the plan's
duty-cycle budget with 13.2 ps at the final mux2, against 3.9 to 7.6 ps at the other crossings. The
bench clock itself is off by 4.8 ps there, so the clock buffer adds most of the error. The 1.25 GHz
buffer's true output is high for 392.0 ps on average and its complement for 411.4 ps. The two stacked
NMOS devices of the gate (``XN1``, ``XN2`` in ``clkbuf``) pull the gate's output down more slowly,
against its single PMOS, when the MOS is fast, hot and at the low supply. Widening both from 1.45 to
1.65 µm in a copy of the cell gave 3.7 ps at ``fast_hot`` and 5.3 ps at fast, but 17.1 ps at tt and
17.5 ps at slow (7.7 ps at tt before), so one width cannot hold the whole range. The gate needs edges
that track over process and temperature, for example the enable applied where the clock is low rather
than in series with it.

The clock buffer now latches ``clk_en`` while its clock is low and passes each clock edge through one
gate device over a static ground device (see the design notes). The serializer at ``fast_hot``
(``python3 bench/crossed.py --benches serializer --crossings fast_hot``, 185 CPU s) then gives
7.9 ps of duty-cycle error and 12.5 ps of P to N skew, with no error, so the miss above is mended.
That run used the cell before the inner mux2 levels gained their hold delay, which does not touch the
clocks. The other crossings were not rerun with the new cell.

The serializer's P to N skew at the outputs (7.6 to 12.7 ps) and its flop-to-flop hold (240 ps and
more) carry no limit at this level and are recorded only. The idle power is set at tt only, and
reads 0.28 mW at ``fast_hot``, where leakage is highest.

Earlier runs
------------

The first runs, from 04:04 to 04:50 UTC, met three failures on the tree of that time. Each is gone
in the runs above.

- The serializer at ``slow_cold`` stopped with "Transient op failed, timestep too small": gmin and
  source stepping both failed with the open delay latches of the 04:16 ``mux2`` and ``serializer``
  levels. The 04:27 levels converge by source stepping, which takes about 120 CPU seconds at this
  crossing.
- The calibration at ``slow_cold`` gave 55.28 Ω for the pull-up (12 steps of search error). The
  ``tgate`` pass pair (1 and 2 µm) measures 51 kΩ at mid-rail at ``slow_cold``, against 8 kΩ at
  slow, so the comparator inputs did not settle between decisions. The pass pair at 4 and 8 µm gives
  50.59 Ω.
- The calibration, and so the blocks bench, at ``fast_hot`` stopped with "Timestep too small" at the
  ZQ pad's ESD diode during a comparator decision. With the same deck, a 50 ps maximum step or
  ``method=gear`` ran through. The later front end runs through without either.
