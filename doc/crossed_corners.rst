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

To run every block bench at every crossing, two at a time::

   make crossed

The runner (``bench/crossed.py``) puts each run in ``build/crossed/BENCH/CROSSING/`` with the
bench's whole output in ``output.txt``. It writes ``build/crossed/results.json`` (figures, verdicts,
start and end times, and the modification time of every source in ``cells/``, ``levels/``,
``bench/`` and ``buckle/`` at the start) and ``build/crossed/table.rst``. It exits non-zero when a run
fails to finish or misses a judged figure. ``make crossed CROSSED_BENCHES="driver serializer"`` runs
only those benches. Every bench runs one ngspice at a time except blocks, which runs up to three.
Note that ``make crossed`` first rebuilds the slice or serializer layout and its extraction when a
source of it is newer than the extracted netlist. The runner prints the files that changed while it
ran, and a run that overlaps such a change must be repeated.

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

The serializer's latch and select boundaries past the three capture levels, its flop-to-flop hold
(``hold_flop*``), its P to N skew and edges, and the driver's edges and currents are recorded in
``results.json`` without a limit. The serializer configuration's own row ``serializer_margin`` is
not judged here, because the runner reads only the lane's limits and the 10-word run's
``margin_ui`` covers one d8 launch.

Results
-------

The runs below ran from 19:51 to 20:11 UTC on 21 December 2026 on the extracted slice
(``build/layout/slice.extracted.spice``, built at 19:51 UTC) and the extracted serializer
(``build/layout/serializer.extracted.spice``, built at 19:49 UTC), with the back-to-back diodes
between vss and vssq in the lane and the resized clock buffers. Up to four benches ran at a time, as
two runners of two jobs each (the serializer, and the driver followed by zcal), because the runner
accepts at most two jobs. The blocks runs followed on a runner of one job once only the serializer at
``slow_cold`` was still running, because each of them runs up to three ngspice at once. The three
runners wrote to ``build/crossed/serializer_pair/``, ``build/crossed/driver_zcal_pair/`` and
``build/crossed/blocks_single/``, each with its own ``results.json`` and ``table.rst``. No source in
``cells/``, ``levels/``, ``bench/`` or ``buckle/`` changed during the runs. ``layout/serializer.py``
changed at 19:53 UTC without moving a shape (an XOR of the layout it draws against the 19:49 one is
empty). The clock delay's first NMOS was widened from 0.45 to 0.5 µm after these runs, which the
serializer bench at the locked corners read as 5.8 to 17.5 ps less duty-cycle error; the crossings
were not rerun on it. Margins are shares of each stage's UI.

.. list-table:: driver
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot``
     - ``ss_bcs``
     - ``ff_wcs``
     - Limit
   * - N_pu / N_pd
     - 120 / 129
     - 103 / 121
     - 137 / 148
     - 81 / 88
     -
   * - Z_pu / Z_pd
     - 50.71 / 50.37 Ω
     - 50.28 / 50.58 Ω
     - 50.58 / 50.39 Ω
     - 50.14 / 50.26 Ω
     - 45 to 55 Ω
   * - De-emphasis reach / largest step
     - 8.41 / 0.76 dB
     - 8.44 / 0.85 dB
     - 8.25 / 0.63 dB
     - 8.79 / 1.12 dB
     - ≥ 8 dB / ≤ 1.5 dB
   * - Die-pad capacitance
     - 1269.7 fF
     - 1271.9 fF
     - 1277.3 fF
     - 1260.4 fF
     -
   * - Pad rise / fall into 50 Ω
     - not measured
     - not measured
     - not measured
     - not measured
     -
   * - CPU time
     - not printed, 78 s before the stop
     - not printed, 72 s before the stop
     - not printed, 78 s before the stop
     - not printed, 80 s before the stop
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
     - 0.599 / 0.377
     - 0.567 / 0.416
     - 0.602 / 0.371
     - 0.553 / 0.434
     - ≥ 0.15
   * - Setup / hold at 625 MHz
     - 0.314 / 0.668
     - 0.364 / 0.613
     - 0.305 / 0.673
     - 0.396 / 0.589
     - ≥ 0.15
   * - Setup / hold at 1.25 GHz
     - 0.442 / 0.521
     - 0.442 / 0.517
     - 0.421 / 0.527
     - 0.462 / 0.512
     - ≥ 0.15
   * - Duty-cycle error at the final mux2
     - 22.9 ps
     - 22.6 ps
     - 28.4 ps
     - 12.0 ps
     - ≤ 10 ps
   * - Duty-cycle error of the bench clock
     - 10.6 ps
     - 6.0 ps
     - 8.2 ps
     - 5.2 ps
     -
   * - P to N skew at the outputs
     - 104.1 ps
     - 34.4 ps
     - 126.0 ps
     - 21.5 ps
     -
   * - CPU time
     - 926 s
     - 238 s
     - 229 s
     - 352 s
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
     - 119 / 125
     - 104 / 121
     - 139 / 147
     - 81 / 88
     -
   * - Z_pu / Z_pd
     - 51.14 / 51.95 Ω
     - 49.80 / 50.58 Ω
     - 49.86 / 50.73 Ω
     - 50.14 / 50.26 Ω
     - 45 to 55 Ω
   * - Search error, PU / PD steps
     - -2 / -2
     - 1 / 0
     - 1 / 0
     - 0 / 0
     -
   * - CPU time
     - 53 s
     - 48 s
     - 50 s
     - 56 s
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
     - 119 / 125
     - 104 / 121
     - 139 / 147
     - 81 / 88
     -
   * - De-emphasis reach / largest step
     - 8.26 / 0.78 dB
     - 8.38 / 0.58 dB
     - 8.19 / 0.60 dB
     - 8.32 / 1.04 dB
     - ≥ 8 dB / ≤ 1.5 dB
   * - Return loss
     - 12.23 dB
     - 13.10 dB
     - 12.76 dB
     - 12.94 dB
     - ≥ 12 dB
   * - Idle power
     - not simulated
     - not simulated
     - not simulated
     - not simulated
     - 0.5 mW at tt only
   * - Model eye height / width, 14 dB
     - 236.2 mV / 0.831 UI
     - 231.0 mV / 0.831 UI
     - 231.2 mV / 0.832 UI
     - 262.6 mV / 0.827 UI
     - ≥ 40 mV / ≥ 0.35 UI
   * - Model eye height, 16 dB (stretch)
     - 191.0 mV
     - 186.2 mV
     - 188.6 mV
     - 208.5 mV
     - ≥ 0 mV
   * - CPU time
     - 159 s
     - 131 s
     - 135 s
     - 107 s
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
     - 19:52
     - fail
     - stopped in the edge transient, no vector ``v(xside.sigb6)``
   * - driver
     - ``fast_hot``
     - 19:52
     - fail
     - stopped in the edge transient, no vector ``v(xside.sigb6)``
   * - driver
     - ``ss_bcs``
     - 19:54
     - fail
     - stopped in the edge transient, no vector ``v(xside.sigb6)``
   * - driver
     - ``ff_wcs``
     - 19:54
     - fail
     - stopped in the edge transient, no vector ``v(xside.sigb6)``
   * - serializer
     - ``slow_cold``
     - 19:51
     - fail
     - dcd_1g25_ps 22.9 ps, above 10 (plan budget)
   * - serializer
     - ``fast_hot``
     - 19:51
     - fail
     - dcd_1g25_ps 22.6 ps, above 10 (plan budget)
   * - serializer
     - ``ss_bcs``
     - 19:55
     - fail
     - dcd_1g25_ps 28.4 ps, above 10 (plan budget)
   * - serializer
     - ``ff_wcs``
     - 19:59
     - fail
     - dcd_1g25_ps 12.0 ps, above 10 (plan budget)
   * - zcal
     - ``slow_cold``
     - 19:56
     - pass
     - every judged figure met
   * - zcal
     - ``fast_hot``
     - 19:57
     - pass
     - every judged figure met
   * - zcal
     - ``ss_bcs``
     - 19:58
     - pass
     - every judged figure met
   * - zcal
     - ``ff_wcs``
     - 19:58
     - pass
     - every judged figure met
   * - blocks
     - ``slow_cold``
     - 20:05
     - pass
     - every judged figure met
   * - blocks
     - ``fast_hot``
     - 20:06
     - pass
     - every judged figure met
   * - blocks
     - ``ss_bcs``
     - 20:08
     - pass
     - every judged figure met
   * - blocks
     - ``ff_wcs``
     - 20:09
     - pass
     - every judged figure met

Eight of the sixteen runs meet every judged figure, zcal and blocks at every crossing. The driver
fails at every crossing because its bench stops before the end, and the serializer fails at every
crossing on the duty-cycle budget.

The driver bench stops at every crossing in its edge transient with "no such vector as
'v(xside.sigb6)'", because the extracted slice has no net of that name. The codes, impedances,
de-emphasis and pad capacitance are printed before the stop, and the impedances and de-emphasis lie
within their rows, but a run that does not finish fails, and the pad edges were not measured. The
bench's CPU total is printed only at its end, so the CPU row gives the sum of the steps that
finished. The extracted die-pad capacitance (1260 to 1277 fF) carries no limit here, and is about
1.6 times the schematic's 767 to 784 fF.

The serializer runs without an error at every crossing, and every setup and hold margin is at least
0.30 of its stage's UI (the smallest is the 625 MHz setup at ``ss_bcs``, 0.305). It misses the
plan's 10 ps duty-cycle budget at the final mux2 at every crossing, with 22.9 ps at ``slow_cold``,
22.6 ps at ``fast_hot``, 28.4 ps at ``ss_bcs`` and 12.0 ps at ``ff_wcs``. The bench clock's own
error is 5.2 to 10.6 ps, so most of the error arises in the 1.25 GHz clock path, which now runs
through the two-inverter ``clkdelay`` into the resized buffer and the drawn clock wires. The cause
was not examined in these runs.

In this serializer the ed and od slaves drive the final row directly, and in the final mux2 the b
flip-flop's slave drives the b latch directly, without the open delay latches of the schematic. Only
the single-output mux2 levels keep a delay latch on b. The clock buffer latches ``clk_en`` while its
clock is low and passes each clock edge through one gate device over a static ground device.

The serializer's P to N skew at the outputs is 21.5 to 126.0 ps (104.1 ps at ``slow_cold`` and
126.0 ps at ``ss_bcs``), and its 10 to 90% output edges take 57 to 102 ps. The flop-to-flop hold at
1.25 GHz is 121 ps (0.1515 UI) at ``ff_wcs`` and at least 157 ps elsewhere. None of these carries a
limit at this level, so they are recorded only. The ``slow_cold`` run took 926 CPU seconds, against
229 to 352 s at the other crossings.

The blocks bench meets every judged figure at every crossing. The nearest to their rows are the
return loss at ``slow_cold`` (12.23 dB against 12 dB, 13.52 dB in the schematic runs) and the
de-emphasis range at ``ss_bcs`` (8.19 dB against 8 dB). The bench simulates idle power only at tt,
where its row is set, so the crossings have no idle figure.

Serializer with the matched final level
---------------------------------------

The serializer was rerun at the four crossings once its final level was rebuilt from latch pairs and
pass-gate selects (``python3 bench/crossed.py --benches serializer --jobs 2``, 03:17 to 03:27 UTC on
22 December 2026, on the extraction of commit ef3a5f8 with its wiring at each crossing's
capacitance). The runner wrote ``build/crossed_ser/results.json`` and the table below. Each run is
one deck of 10 words with d8 at the ck312 falling edge, 47 bits counted on each tap.

.. list-table:: serializer with the matched final level
   :header-rows: 1

   * - Bench
     - Crossing
     - Started
     - Judged figures
     - CPU s
     - Result
     - Reason
   * - serializer
     - slow_cold
     - 03:17
     - errors_main 0, errors_pre 0, errors_post 0, setup_312_ui 0.575, setup_625_ui 0.2876, setup_1g25_ui 0.4893, hold_312_ui 0.3741, hold_625_ui 0.6574, hold_1g25_ui 0.3015, dcd_1g25_ps 6.5
     - 380
     - pass
     - every judged figure met
   * - serializer
     - fast_hot
     - 03:17
     - errors_main 0, errors_pre 0, errors_post 0, setup_312_ui 0.549, setup_625_ui 0.3622, setup_1g25_ui 0.4707, hold_312_ui 0.4174, hold_625_ui 0.5909, hold_1g25_ui 0.3698, dcd_1g25_ps 11.38
     - 187
     - fail
     - dcd_1g25_ps above 10 (plan budget)
   * - serializer
     - ss_bcs
     - 03:20
     - errors_main 0, errors_pre 0, errors_post 0, setup_312_ui 0.5735, setup_625_ui 0.2937, setup_1g25_ui 0.4686, hold_312_ui 0.3763, hold_625_ui 0.6483, hold_1g25_ui 0.3102, dcd_1g25_ps 4.957
     - 176
     - pass
     - every judged figure met
   * - serializer
     - ff_wcs
     - 03:23
     - errors_main 0, errors_pre 0, errors_post 0, setup_312_ui 0.5386, setup_625_ui 0.3871, setup_1g25_ui 0.4845, hold_312_ui 0.432, hold_625_ui 0.5777, hold_1g25_ui 0.3853, dcd_1g25_ps 5.113
     - 197
     - pass
     - every judged figure met

The serializer runs without an error at every crossing. Its smallest margin over every latch and
select boundary is 0.192 to 0.221 UI (``margin_ui``: 0.195 at ``slow_cold``, setup of oddb into
xpostb; 0.221 at ``fast_hot``, hold of od into xpreb; 0.219 at ``ss_bcs``, setup of mainbb into its
select; 0.192 at ``ff_wcs``, hold of odm into xods). The P to N skew at the outputs is 3.8, 9.3, 6.6
and 5.6 ps, under the locked 10 ps at every crossing. The duty-cycle error of the 1.25 GHz clock at
the final mux2 is 6.5, 11.4, 5.0 and 5.1 ps: ``fast_hot`` (ff at 1.14 V and 125 °C) misses the plan's
10 ps budget by 1.4 ps, with the bench clock's own error at 4.8 ps there. These runs read one d8
launch each, so they do not stand for the row ``serializer_margin``.

Earlier runs
------------

The schematic runs from 05:20 to 05:47 UTC on 20 December 2026 met every judged figure except the
duty-cycle error at the final mux2 at ``fast_hot`` (13.2 ps). The clock buffer with the latched
enable and the static ground device then gave 7.9 ps there, in a rerun at that crossing only. Their
P to N skew was 7.6 to 12.7 ps.

A first start of the driver runs at 19:51 UTC on 21 December read the schematic slice, because the
slice extraction was being rebuilt at that moment. It was stopped after the codes and repeated, and
none of its figures are used above.

The first runs, from 04:04 to 04:50 UTC on 20 December, met three failures on the tree of that time.
Each is gone in the runs above.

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
