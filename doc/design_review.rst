Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the
plan. They worked concrete cases by hand and reported only faults they could show. Each fault below
keeps its failing case, the fix taken into the plan, and the test or run that covers it. A fault whose
part is not built yet names the part that will bring its test, and stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - D1
     - At tt with a 50 Ω reference and no comparator offset, both swapped decisions agree at every
       code, the loop dithers between two codes and flags a time-out after 1024 word clocks. The lane
       then runs on the reset code (about 84 Ω at slow, 36 Ω at fast).
     - Breaks the impedance, PRBS and eye rows
     - Each of the two decisions is followed to its flip code, and the code settles on their mean. The
       flag is set only when a decision never flips before an end of the range, or at 1024 word clocks.
     - The logic bench (``signoff run``, bench ``logic``) runs 37 calibration cases in Icarus on replica
       tables from the model's equations: targets at codes 6, 64, 104, 168 and 186 with offsets of 0,
       ±0.4, ±4 and ±9 steps at both supply ends, and five references that must flag (10 Ω, 20 kΩ, a
       pull-down beyond the range and a 60-step offset that meets the 1024-clock watchdog). Result:
       ``failures = 0``, ``timeout_flagged = 1``.
   * - D2
     - At fast about 17 units make 50 Ω, so a half-unit step is 2.9%, and the pull-down inherits the
       pull-up error through replica PU-B. The stack reaches 11 to 12%.
     - Breaks ``zout_pd`` at fast
     - A quarter-unit group in the main bank and the replicas (1.5% step), and a pull-down budget line
       of its own (8%).
     - The quarter-unit group is built in the driver and the replicas (``seg_quarter``, main bit 0).
       The zcal bench (``signoff sim``, bench ``zcal``, 8 mismatch samples at each corner, under the
       lane's supply noise) gives the pull-down 49.20 to 52.84 Ω and the pull-up 49.13 to 51.22 Ω over
       the 24 samples, with a search error of -2 to +1 steps for the pull-down and -1 to +1 for the
       pull-up (``pd_search_error_steps``, ``pu_search_error_steps``).
   * - D3
     - In idle with codes held, replica PU-A sinks 12 mA into the ZQ resistor and PU-B against PD passes
       another 12 mA, 28.8 mW against 0.5 mW.
     - Breaks ``idle_power``
     - The replica enables are gated by ``cal_en``, so no replica conducts outside a decision.
     - The replica enables are ANDed with ``cal_en`` in ``levels/replica.spice``, and the logic bench
       fails on any replica enable outside a decision. The blocks bench measures ``idle_mw`` on the
       assembled transistor lane in idle with the zcal front end and the ZQ resistor, and adds the
       routed logic's idle power from OpenSTA: 0.253 mW at tt (0.221 at slow, 0.355 at fast), of which
       the logic is 0.176 mW.
   * - D4
     - Every unit hangs on the pad, so the die pad carries 0.75 to 0.9 pF and return loss is 13.5 to
       14.8 dB with the channel's 200 fF, against a 0.6 pF budget.
     - Costs return-loss margin
     - Re-budgeted at 0.8 pF with disabled groups counted in full. The fallback is a pool of about 48
       units with per-group tap select.
     - The slice bench prints the die-pad capacitance and the blocks bench the return loss of two
       slices with the channel's 200 fF in each state of the data. On the extracted slice they are
       1177, 1224 and 1128 fF and, in the least state, 12.24, 12.68 and 12.14 dB at tt, slow and fast,
       so the 12 dB row is met and the plan's 0.8 pF and 14 dB are not. The fallback pool is not drawn,
       and the miss is pending as ``die_pad``.
   * - D5
     - A self-synchronising PRBS7 checker reads an all-zero stream as error-free, so a dead link passes
       the wake row, and a generator stuck at zero passes the lane on 127 zeros.
     - Wake and PRBS rows can pass on a broken link
     - The generator forces a 1 into an all-zero state, the checker locks only on non-zero data and
       counts a long zero run as an error, and the lane fails unless the counted sent bits are one whole
       PRBS7 period.
     - The lane's period check (``buckle.eye.measure`` raises unless the counted bits are one period,
       tested in ``tests/test_eye.py``). The logic bench wakes with the driver enables held off and
       checks that no wake is reported, and counts wake to the first of four locked, error-free words
       read through its modelled lane: ``wake_word_clocks = 15``, and the dead-driver case reports none.
   * - D6
     - A vref divider of about 5 kΩ on 75 fF dips about 20 mV on the StrongARM kickback, against 3 mV
       on node X. The swap cannot cancel it, and a table with one offset would hide it.
     - The impedance figure would not be the circuit's
     - The transistor bench finds the X and Y thresholds through the whole front end for each swap
       state, and the table carries both.
     - ``zout_pu`` and ``zout_pd`` take their four thresholds from transients of the sense path (ZQ pad
       with ESD diodes, vref with its MIM bypass, select and swap gates, StrongARM) with real
       ``cal_clk`` edges in every sample. The thresholds spread by about 8.5 mV (one sigma) between
       samples, and both rows hold in all 24 samples (49.1 to 52.8 Ω).
   * - D7
     - A main-tap edge draws about 0.5 pC in 30 ps. With only 1 to 2 pF of incidental capacitance
       behind 0.5 nH the supply drops 0.25 to 0.5 V and rings near 4 GHz.
     - Risks the eye, duty-cycle and skew budgets
     - Two supply pairs and a ``decap`` leaf of kit MOS capacitors with series damping, at least 20 pF
       on each pair.
     - Built, with ten decap leaves on the core pair, since the pre-driver edges rang one, and two on
       the driver pair. The lane bench prints the worst droop of each pair at every corner: the core
       pair 13.3, 17.4 and 14.1 mV and the driver pair 13.2, 12.5 and 15.4 mV at tt, slow and fast.
   * - D8
     - A mux2 output changes on both edges of its clock, which fall on rising edges of the next faster
       clock. Retiming every level on its true clock leaves a hold race of a few tens of ps.
     - Risks PRBS at the fast corner
     - Each level captures mid-bit: the first on the rising edge of the falling-edge-launched d8, the
       625 MHz and 1.25 GHz levels (Ed and Od too) on the complement clock.
     - Built. The serializer bench (10 words) prints the setup and hold margin at every boundary: the
       smallest is 0.249 UI (1.25 GHz setup at slow), and the flip-flop paths into the final mux2 hold
       0.24 to 0.48 UI. The b paths inside the 312.5 MHz and 625 MHz mux2 have a long-channel delay
       pair ahead of their delay latch and hold at least 0.19 of their own UI. The PRBS rows run at
       every corner.

Second review of the plan
-------------------------

A second reading of the plan and the specification found five more cases. Each was checked with the
shortest run that shows it, where a part existed to run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - The idle row is not limited to the mux tree, clocks and driver, but ``clk_en`` gates only the
       analog clock buffers. The divider, gearbox and word-clock logic keep running, and about 250
       flip-flops at 156.25 MHz take about 0.4 mW on top of the lane's budgeted 0.4 mW.
     - Breaks ``idle_power`` on silicon while the bench passes
     - In idle, the logic clocks are gated except for a small wake circuit, and the idle budget gains a
       line for the routed logic's leakage and remaining clock power, added into ``idle_mw``.
     - Built. The logic gates its own clocks in idle apart from ``wake.sv``, and the blocks bench adds
       the routed logic's idle power (OpenSTA on the routed netlist, typical Liberty, 0.176 mW) to the
       transistor lane's: ``idle_mw`` is 0.253 mW at tt. The logic's share misses the plan's 0.05 mW
       and stands in ``signoff/pending`` as ``idle_logic_budget``.
   * - R2
     - The rows that need the extracted driver would see only extracted leaf cells. The pad bus that
       joins 70.75 units, the sigb and enable routing and the shared rails stay schematic, with no
       DRC or LVS. A bus of 0.25 pF would break return loss on silicon, and 2 Ω of shared rail adds 4%
       to the output impedance.
     - Return loss and impedance rows can pass on a wrong layout
     - ``driver_side`` with its pad is drawn, checked and extracted as one block, and its whole
       extracted netlist replaces the leaves in the lane, return-loss and impedance benches.
     - Built. The slice (driver_side with its bondpad and ESD cells) is drawn as one block by
       ``layout/slice.py``, passes DRC and LVS in ``signoff/slice.toml``, and its whole extraction
       (``layout/extract.py``) replaces the driver side and pad in the lane, zcal and blocks benches.
   * - R3
     - The plan has no port for user data: the only source of words is the PRBS generator, and the
       checker can be fed from the generator inside the core, so the wake row would pass with the
       clocks or the driver still off.
     - The IP cannot carry a user's data, and the wake row can pass on a dead link
     - A 16-bit payload input with a ready signal and a payload or PRBS select, and a received-word
       input for the checker. Payload after wake is tested with the checker fed through the modelled
       lane.
     - Built: ``tx_core`` has ``payload``, ``payload_ready``, a payload or PRBS select and ``rx_word``.
       The logic bench carries user words through its modelled lane to the checker side, and its
       checker reads only ``rx_word``.
   * - R4
     - d8 is launched on the falling 312.5 MHz edge and captured on the next rising edge, but no
       arrival window is specified and the flow has no output constraint. A slow clock tree and output
       buffer can move d8 past the capture edge while the logic's own slack is positive.
     - Corrupts words in the assembled product
     - The serializer bench now takes a d8 launch delay. The tree is error-free with d8 launched
       1.55 ns after the falling edge at every corner, where 0.077 (tt), 0.102 (slow) and 0.061
       (fast) of the 3.2 ns word period of setup remain at the first level. The window is stated with
       the lane's ports, and the flow must constrain d8 to it.
     - Built. The flow's SDC holds d8 to arrive by 1.55 ns after the falling edge, and the routed d8
       arrives 0.373 (fast) to 1.027 ns (slow) after it. ``make d8-window`` drives the serializer's
       d8 at both ends at slow and fast, error-free in all four runs. The serializer bench holds the
       whole d8 path, from the bench's d8 buffers to the first mux2 and its clock buffer, so the lane
       is not rerun at the two ends.
   * - R5
     - Codes found after reset at 25 °C drift as the die warms, and only a reset recalibrates. The
       rsil alone moves the impedance by about 8% from 27 °C to 85 °C.
     - Breaks the impedance rows in use, though every bench calibrates and measures at one temperature
     - A recalibrate command that searches on the replicas, keeps the FFE registers and loads the new
       codes while the driver is off. Ordinary idle still keeps the codes.
     - The case holds, and the fix was later replaced by tracking (F1): recalibrate now starts a
       tracking search at once and steps the codes with the driver on. The logic bench recalibrates on
       a table drifted by 11% in 12 code steps with no step fault and no error in the modelled lane,
       and keeps the FFE registers.

Review of the plan's second revision
------------------------------------

After the first lane, the plan gained registers in 128ths, a recalibrate command, idle gating of the
logic, two rows for the model's statistical eye, the analog configuration of the drawn slice and a
CPU budget. A reading of these parts against each other found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - E1
     - A vref divider of about 5 kΩ on 75 fF dips about 17 mV on a StrongARM kickback. A comparator
       error Δ moves the pull-up by 4Δ/VDD, so the kickback alone costs 5.7% and the pull-up stack
       reaches 10.1 to 10.3%.
     - Breaks ``zout_pu``
     - vref carries at least 2 pF of MIM bypass, so a 1.5 fC kickback moves it by under 1 mV.
     - ``cells/vref.spice`` has 1 kΩ legs and 2.4 pF of MIM, 1.2 pF to each rail since G4. The zcal
       bench prints vref's dip on a decision (``vref_dip_mv``), and ``zout_pu`` holds in all 24
       samples (figures in the datasheet).
   * - E2
     - Lanes at 3 s a bit with their block steps, 24 zcal samples at 90 s, a front-end fault that
       reruns all 24 samples, the blocks runs and their faults and the flow add up to about 9,500 CPU
       seconds, over the 2-core share of 120 minutes.
     - CI can miss 120 minutes on 2 cores
     - zcal samples at most 60 s, every fault on a short bench without mismatch samples, block steps
       split so a fault reruns only the bench it needs.
     - The README gives the CPU seconds of every bench at every corner from the sign-off run. On the
       extracted slice the lane took 3.4 to 3.5 CPU seconds a bit with the machine loaded when this
       was written, and 2.8 to 3.1 s in the CI run of 90f81ee (pending as ``lane_cpu``). A zcal sample
       takes 35 to 57 s and a blocks run 135 to 222 s, and the two circuit faults rerun only the
       blocks bench. The whole CI run of 90f81ee took 7,202 CPU s.
   * - E3
     - An analog configuration for a block that is not drawn keeps its row pending for good.
     - Blocks a release
     - Analog limits are locked only for the slice, whose drawing is planned.
     - Only ``signoff/slice.toml`` is of kind analog. Its row is met on two extracted slices (12.93,
       13.37 and 12.68 dB at tt, slow and fast from ``bench/blocks.py --slice``).
   * - E4
     - Capacitance-only extraction hides the pad bus and rail resistance. About 2 Ω adds 4% to a 50 Ω
       driver, and a narrow pad wire passes DRC and LVS and lowers the capacitance, so that fault is
       never caught.
     - Impedance rows on silicon, and an uncatchable layout fault
     - The layout script computes the pad bus and rail resistance from its metal and holds it at or
       under 0.5 Ω; the benches put it in series with the slice's pad.
     - Built. ``make layout`` prints the pad bus (0.290 Ω) and the vddq, vssq, vdd and vss rails (0.489,
       0.428, 0.427 and 0.485 Ω) and fails over 0.5 Ω. The project's extraction puts them in series at
       the slice's ports, and the replicas carry the same values, which a test holds to the layout
       script's. The layout fault draws a segment's rsil at half length and LVS catches it.
   * - E5
     - The idle row reads the blocks bench, benches share no results, and the flow times only the slow
       and fast corners, so the routed logic's idle power could never reach ``idle_mw``.
     - ``idle_power`` passes on a lane that misses it
     - The flow runs once in the build before sign-off, and the blocks bench adds the routed logic's
       idle power from OpenSTA on the routed netlist.
     - Built. ``make flow`` runs before the sign-off in ``make check``, and the blocks bench adds the
       logic's 0.176 mW from OpenSTA to ``idle_mw`` (0.253 mW at tt).

Review of the landed lane
-------------------------

Once every binding row was met, the landed netlists, benches and results were read again for faults
that the benches hide, with three short DC runs and one clock-buffer sweep.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - F1
     - Codes found at tt and -40 °C give about 56 Ω at 27 °C and 64 Ω at 125 °C, and the only remedy,
       recalibrate, held the driver off for 32 UI to load the codes.
     - Breaks the output impedance in use, and drops the link
     - Tracking: the logic searches on the replicas about once a millisecond while data runs and moves
       the driver's codes a quarter-unit a step with the driver on. No state turns the driver off.
     - Built (``rtl/code_stepper.sv``, ``rtl/bringup.sv``). ``make drift`` (extracted slice) holds the
       codes of a -40 °C calibration and tracks them: held, the pull-up and pull-down reach 64.5 and
       65.1 Ω at tt, 63.0 and 62.9 Ω at slow and 66.2 and 68.7 Ω at fast at 125 °C; tracked, 50.0 to
       51.0 Ω at every process. The logic bench ramps tt replica tables from -40 to 125 °C and back
       while PRBS runs through its modelled lane: 16002 words with 0 errors, 64 code steps, codes on
       each table's target, and the enables never all off. The ``transitions`` bench holds the steps
       across both carries (G1).
   * - F2
     - The routed ``clk_en`` arrives 1.2 to 2.8 ns after the word clock's edge, across ck1g25 rising
       edges, and an edge 20 to 40 ps before one cuts a 225 to 342 ps first pulse.
     - Corrupts bits at wake and idle entry
     - A ``clk_en`` retiming cell beside the clock buffers on the ungated 312.5 MHz rising edge, and
       the lane switching at the logic's latest arrival.
     - Built. ``cells/en_retime.spice`` samples ``clk_en`` on the free 312.5 MHz rising edge and
       passes it through two flops on falling edges of the free 1.25 GHz clock, and the SDC times
       ``clk_en`` to that edge with 0.3 ns of setup (slack 0.08 ns at slow in the routed logic, whose
       ``clk_en`` arrives 1.05 to 2.82 ns after its edge). The lane switches ``clk_en`` and the
       enables at the routed logic's latest arrival at slow, read from the flow's report. The
       ``transitions`` bench's sweep (G3) holds the row.
   * - F3
     - ``bringup`` kept ``vref_en`` on in RUN and after wake: 0.72 mW, 0.29 pJ a bit outside the
       energy row.
     - Wastes power that the figures do not show
     - vref and the replicas are on only during a search, its settle time included.
     - Built. The logic bench fails on ``vref_en`` outside a search (scenario and ramp) and on a
       replica enable outside a decision. The datasheet gives the whole lane's running power at tt:
       the energy row's parts from the lane bench, the routed logic from OpenSTA with running
       activity (``running_logic_mw``), and the front end's simulated draw averaged over the
       tracking interval (``bench/frontend_power.py``).
   * - F4
     - ``deemph_range`` reports the first setting at or above 8 dB, not how far the map reaches.
     - Hides the design's margin
     - The blocks bench also prints the largest de-emphasis reached with every step up to it at most
       1.5 dB.
     - Built. The blocks bench prints ``deemph_reach_db``, the largest de-emphasis reached while the
       w_post ladder is walked up from 0 with no step over 1.5 dB, on the extracted driver at every
       corner: 17.96 dB at tt (w_post 57, the next step is 1.60 dB), 13.64 dB at slow (the post
       bank's top) and 14.56 dB at fast (w_post 53, the next step is 1.53 dB), beside the row's
       8.12, 8.10 and 8.35 dB (runs by hand).
   * - F5
     - The SDC holds d8 to 1.55 ns after the falling edge, the serializer's error-free limit, where the
       first level keeps only 0.06 to 0.10 of its UI as setup.
     - Risks corrupt words after a re-route
     - The SDC holds d8 to the latest launch that leaves 15% of the first level's UI at slow.
     - Built in the SDC. Two serializer runs at slow with the present tree (0.2718 of the UI at a
       1.00 ns launch, 0.2090 at 1.20 ns) put the latest launch that leaves 20% at about 1.229 ns, a
       guard above the plan's 15%, and the SDC now holds d8 to 1.22 ns (the routed d8 arrives by
       0.996 ns at slow). The drawn serializer's ``serializer_margin`` row, pending with the drawing,
       will judge both ends of that constraint.

Review of the plan's third revision
-----------------------------------

The plan then gained tracking, the retiming cell, the ``transitions`` bench, the drawn serializer and
new rows. A reading of these parts against each other found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - G1
     - With w_post = 45, N 97 to 98 moves the main count from 63 to 64. If groups 0 to 5 drop before
       group 6 rises, only the post tap drives and a run takes the wrong sign. N 88 to 89 moves the
       post count from 15 to 16 half-units, the opposite hazard.
     - A row passes while tracking corrupts data
     - A step over two word clocks: a bridge word with the main bank's groups of both codes and only
       the post and pre groups that both share, then the new codes. The SDC bounds the skew between
       enable bits.
     - Built. The ``transitions`` bench steps both codes up and down across both carries, each step
       inside the run of seven ones or six zeros of PRBS7, with the enable words from the RTL and the
       edges skewed both ways by the SDC's bound. The SDC bounds the bits to one UI (0.4 ns) of each
       other, and the routed logic spreads them by 0.281 ns at slow. ``code_step_errors = 0`` and
       ``code_step_bits = 128`` at tt, slow and fast on the extracted slices, with the worst sample
       41.7 mV from the slicing level at slow. The bridge word was later found to drop the
       de-emphasis for a whole word clock (H1) and has been replaced by direct switches through the
       lane's enable drivers, with the pre-drivers enabled a word clock ahead (I1). Its planted fault
       gave way to ``logic_pre_en_late``, which releases a pre-driver in the same word clock as its
       segments and which the logic bench's enable monitor catches.
   * - G2
     - An idle request in the middle of a tracking search let the watchdog expire in idle, so the codes
       went to the reset value or the flag was set after every long idle.
     - Breaks codes held through idle
     - A tracking time-out keeps the codes, the reset value applies only at power-up, idle aborts a
       search with no flag, and wake starts a fresh search after vref settles.
     - Built. The logic bench enters idle at three points of a pull-up search and three of a
       pull-down search, holds it for 1100 word clocks, past the 1024-clock watchdog, and wakes: no
       code lost, no flag, wake in 16 word clocks, and the next search reaches the new table's codes.
   * - G3
     - A sweep of ``clk_en`` over the whole 1.2 to 2.8 ns window behind a retiming cell gives one
       waveform many times, and would cost about 1,600 CPU s a corner.
     - A vacuous row, and a CPU overrun
     - Sweep ``clk_en`` across the retiming cell's own sampling edge and the hold side of the edge
       before it, with the clock buffers and their loads only.
     - Built. The sweep runs offsets from -160 to +80 ps around the sampling edge 20 ps apart, the
       hold side of the edge included, and a second pass of three offsets 5 ps apart in each step
       where the first flop changes edge. Each trial drives one retiming cell and the three clock
       buffers with their loads, 128 to 180 CPU s a corner. ``clock_gate_errors = 0`` of 38 switches
       at tt, slow and fast (runs by hand on the final cell). With the retiming bypassed in a copy,
       the sweep counted 2 errors at tt.
   * - G4
     - While data runs the supplies droop 9 to 15 mV, and node X moves by several mV against a
       quarter-unit step of 1.9 to 4.3 mV. The zcal thresholds came from quiet runs.
     - Breaks the output impedance in use while its rows pass
     - A budget line for decisions during traffic (at most 0.5% each on PU-A and PD), and the front
       end's thresholds taken with the lane's supply noise.
     - Built. The zcal bench takes every threshold with a seeded replay of the lane's measured supply
       noise at its corner (``buckle/supply_noise.py``), and ``zout_pu`` and ``zout_pd`` hold in all
       24 samples. vref now divides the driver pair with its bypass split between the rails, and the
       noise moves the pull-down by -0.23 to +0.25% and the pull-up by 0 to 0.58%. The pull-up misses
       the 0.5% line in four of eight samples at fast, pending as ``traffic_decisions``.
   * - G5
     - The CPU budget did not bound the wall time, and every fault rebuilt all layouts.
     - CI misses its 30 minutes
     - A wall-time line by stage, ``make layout`` by block, and CPU lines from the measured run.
     - Built. ``make check`` prints each stage's wall and CPU time, and the README gives them with
       every bench's CPU from the CI run of 32c6636: 1720 s (28.7 minutes) and 8,391 CPU s on eight
       cores, of which the spec rows took 925 s and the four faults 383 s. ``make layout`` builds each
       drawn block on its own target (``make layout-slice``), which the faults name. The blocks bench
       simulates idle only at tt, where its row is set, leaves the die-pad slice to the slice
       configuration, and runs the de-emphasis as operating points by source stepping. The zcal,
       blocks and transitions benches now run ten steps nicer than the lane, whose three runs set
       the spec rows' wall time, and the CI run of 90f81ee took 1375 s (22.9 minutes) and 7,202 CPU s,
       the spec rows 720 s and the faults 354 s.

Review of the landed tracking
-----------------------------

With tracking, the retiming cell and the code-step rows met, the landed logic, netlists, benches and
results were read again, the stepper and the bank map were run in Icarus on copies, and eyes were
estimated from the project's channel model. Four cases were found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - H1
     - At w_post = 45, N 88 to 89 moves the post count from 15 to 16 half-units, which share no group,
       so the bridge word drove main alone with no de-emphasis for 16 UI. The bench placed the
       bridge's two edge sets 3 UI apart inside one run, where a lost de-emphasis only raises the
       level.
     - Breaks the error-free and eye rows in use while ``code_step_errors`` reads 0
     - No bridge word: the stepper switches straight from one mapped word to the next, and the
       lane's enable drivers bring the new word to every segment within 40 ps.
     - Built. A deck of the design with the bridge held for 16 UI (fast process, 1.26 V, 34 °C,
       where N 88.5 gives 47.6 / 52.4 Ω, across a run's exit and an isolated bit both ways) counted
       6 errors in 172 bits with its smallest sample at -40.4 mV, against 0 and +150.5 mV with the
       codes held (run by hand, design notes). The ``transitions`` bench now drives the lane's
       enable drivers from the RTL's words with no bridge, with each step inside a run, at a run's
       exit and on an isolated bit at each process's own carries (H3): 0 errors in 226 counted bits
       at tt, slow and fast, with the worst sample 126.5, 131.0 and 145.0 mV from the slicing level
       (CI run of 3c10aec). Fast's post carry, 90 ↔ 91 at w_post 44, moves the post count from 15 to
       16 half-units, and its exit and isolated-bit steps keep 145.0 and 145.9 mV.
   * - H2
     - A write of the tap registers skipped the bridge, and the logic's enable pins, loaded by a
       quarter-unit to 32 units of inner gates, crossed up to 1.49 ns apart, while the SDC's 10 fF
       load let the routed spread read 0.28 ns.
     - The wrong-sign level in a run for about 1.3 ns at every tap write
     - The enable drivers are part of the lane, the SDC times the enables to their flops with the
       flops' input load, and a tap write passes through the same flops as a code step.
     - Built. ``levels/enable_drive.spice`` spreads the inner-gate crossings by 18.2, 25.6 and
       13.5 ps at tt, slow and fast over seven word changes that move every group both ways
       (``make enable-drive``, runs by hand). The SDC times ``en_pu_b``, ``en_pd`` and ``en_load``
       to ``clk312`` with 0.3 ns of setup and 3 fF of input. The logic bench writes the taps while
       PRBS7 runs (w_post up and back, and across the main carry at N 116) and 0 to 5 word clocks
       into a main-carry step, with a monitor that fails on any inner-enable word that is not the
       map of a (code, taps) set the logic held, on a group turned on without its pre-driver a word
       clock earlier or turned off with it, and on ``en_load`` off a change: ``failures = 0``, with
       122 word changes and 110 steps seen (CI run of 4d603cd). The planted fault ``logic_pre_en_late``
       gave ``failures = 85`` in a run by hand, and signoff's fault check caught it in that CI run.
       The transitions bench writes w_post by one across each process's main carry and back while
       PRBS7 runs, through both extracted slices and the enable drivers: 0 errors, with 136.9 and
       148.8 mV of margin at tt, 140.0 and 131.0 mV at slow, and 149.7 and 152.5 mV at fast (CI run
       of 3c10aec).
   * - H3
     - The code-step decks took w_post = 45 and N 88 to 98 at every corner, codes that slow and tt
       never hold, so at slow they ran a 77 to 85 Ω driver.
     - A row met on operating points that do not occur
     - Each corner steps across the carries of its own code range at its trained taps.
     - Built. ``make drift`` writes each process's codes at -40, 27 and 125 °C and its trained taps
       (``bench/code_range.json``), and the transitions bench steps the main and post carries that
       switch the most groups in that range: 99 ↔ 100 and 108 ↔ 109 at w_post 46 (tt), 149 ↔ 150
       and 130 ↔ 131 at 46 (slow), 97 ↔ 98 and 90 ↔ 91 at 44 (fast). It prints each deck's N and
       impedance and fails outside 45 to 55 Ω. In the CI run of 3c10aec the decks read 46.92 to
       53.31 Ω, 0 errors in 226 bits at each corner and at least 126.5 mV of margin.
   * - H4
     - A search's replica decisions switch about 12 mA on and off on the driver pair while data
       runs, about 19 mV into its decoupling on top of the data's own droop.
     - May cost eye margin every millisecond
     - Measure first, then size the decoupling or the replica enables' edges from it.
     - Built and measured. The post carry deck of the transitions bench runs a tracking search from
       the RTL on the calibration front end while PRBS7 runs. The driver pair droops 30.2, 28.7 and
       30.9 mV at tt, slow and fast against 14.5, 12.9 and 16.1 mV in the main carry deck without
       it, set by the pull-down decisions. The same deck at tt without the front end reads 134.2 mV
       of margin against 133.9 mV, so the decisions cost at most 0.3 mV (CI run of 3c10aec and a
       run by hand). The droop misses the plan's 20 mV and stands in ``signoff/pending``
       (``decision_droop``) with one attempt at slower replica enables.

Review of the plan's fourth revision
------------------------------------

The plan then gained the lane's enable drivers, direct word switches, the widened code-step rows
and the drawn front end. A reading of these parts, hand calculation and three short decks of the
schematic pre-driver and segment found five cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - I1
     - A group that is off holds sigb high through its pre-driver, which shared the group's enable
       nets. Switched straight on, group 6 pulls the wrong way for 139 to 264 ps until sigb follows
       the data, about 84 mV of far-end dip at tt when both codes cross the main carry in one word.
     - Costs about 60% of the eye's margin at every main carry and tap write
     - Each group's pre-driver has its own enable, on for the union of the old and the new word
       from a word clock before the inner gates switch to a word clock after.
     - Built. ``predrv`` takes ``preen`` in place of its decode of the enables, the drawn slice
       carries the 17 new pins (DRC clean, LVS 235 devices and 59 ports), and the logic leads every
       change by a word clock. The transitions decks check that every pre-driver enable rose at least
       a word clock before its group (7.21 ns at least) and stayed on until the group turned off
       (CI run of 4d603cd). A deck at tt that steps both codes 99 ↔ 100 at w_post 46 and the
       pull-down code alone, on an isolated bit and at a run's exit, both ways, reads a far-end
       disturbance of at most 22.9 mV and 9.2 mV, with spreads of at most 16.6 ps (``make
       transitions-full``, run by hand). The main carry's up steps at w_post 45 read 25.02 mV at tt
       and 27.18 mV at slow, over the plan's 25 mV (``step_disturbance`` in ``signoff/pending``).
   * - I2
     - The carry decks run at the corner's own temperature, where the carry's codes give 40 to
       58 Ω.
     - Rows judged on operating points that never occur
     - Each carry deck runs at the temperature where that process's tracked code reaches the carry,
       and checks 45 to 55 Ω there.
     - Built. Each deck runs where the mean of the tracked codes, linear between the calibrations at
       -40, 27 and 125 °C, reaches the middle of its step: -18.8 and 40.6 °C (tt), 109.5 and 9.5 °C
       (slow), 87.5 and 47.2 °C (fast). The fast post carry deck reads 47.36 to 52.91 Ω there, and
       the search that the deck runs on its own replicas finds 86 / 95 against the tracked 85.9 /
       95.1 (CI run of 3c10aec).
   * - I3
     - The retiming cell and the enable flops have no reset, so with the clocks still a random
       enable word could reach the inner gates: up to about 14 mA a pad and current into an
       unpowered partner.
     - Power-up current and back-drive on every lane
     - The enable drivers' outputs are off while either the logic's ``clk_en`` or the retimed one
       is low.
     - Built. The power-up deck (``make power-up``: enable drivers, retiming cell, both extracted
       slices, channel and receiver, clocks still, logic pins at reset, every flop and the retiming
       cell set on by ``.ic``) keeps every enable off at tt, slow and fast. The pads carry only the
       common settling of the ``.ic``'s release, 8.6 to 23.5 µA after the first 0.1 ns and 0.30 to
       0.85 µA in the last nanosecond (runs by hand). The same deck on the design before the enable
       drivers, with only the retiming cell set on, gave at most 3.0 nA.
   * - I4
     - The front end's row bounded the larger of ΔX and ΔY, not ΔY − ΔX, which sets the pull-down.
     - ``zout_pd``'s residue line can be exceeded while the block's row passes
     - The row takes the larger of \|ΔX\| and \|ΔY − ΔX\|.
     - Locked as ``front_end_error``; its bench comes with the drawn front end
       (``zcal_front:spec:front_end_error`` and ``review_I4`` in ``signoff/pending``).
   * - I5
     - The CPU and wall-time lines had no room for the enable drivers, more step events, the
       serializer's margin row and the front end's samples.
     - CI misses its 30 minutes and its CPU line
     - The enable flops clocked only when the word changes, the lane's settling cut to what wake
       needs, several events a deck, and the lines reset from one lane and one transitions deck
       measured at tt.
     - Built and measured. The enable flops are clocked only in the word clock of a change and draw
       6 to 8 µW. The lane's settling bits went from 40 to 16, which keeps 192 bits with the
       enables a word clock later, and the signed-off transitions decks hold the two carries up and
       down inside runs (208 UI a corner) while every placement and the references run by hand.
       The CI run of 4d603cd still took 1972 s and 10,653 CPU s: the lanes 5.2, 4.9 and 5.9 CPU s a
       bit (3,213 s) and the transitions bench 2,981 s for three corners, against the plan's
       2,200 s and 1,500 s. With each process's own carries, every placement, tap writes, a search
       and the timing cases, the transitions decks switch in consecutive word clocks (288 UI a
       corner), and the CI run of 3c10aec took 2468 s and 13,152 CPU s on a shared machine, the
       transitions bench 4,186 s. These stand in ``signoff/pending`` (``lane_cpu``,
       ``transitions_cpu``, ``ci_cpu``).

Review of the drawn serializer
------------------------------

With the enable drivers, the widened code-step decks and the drawn serializer landed, one reviewer
read the netlists, layout script, extraction script, benches and RTL, and ran four serializer decks
on the extracted serializer by hand. J3 and J4 belong to the reset and the carry decks and are not
built yet (``review_J3`` and ``review_J4`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - J1
     - In every final mux2 the P select took the latches' complement outputs, one inverter behind
       the true outputs that fed the N select. At slow the complements reached their select 3 to
       107 ps after its phase had opened: 147 ps of P to N skew at the outputs, 36 ps at the pads,
       and a slow eye of 127 mV against 265 mV before. ``serializer_margin`` read only the mux2
       inputs and passed.
     - Breaks ``model_height`` and ``model_width`` at slow and the plan's 10 ps skew line
     - Every latch of the final level is a ``latch_pair`` whose rails have the same depth and load,
       and each tap's two selects take the two rails of the same latches. The serializer bench reads
       every latch and select boundary, both rails, at the settled levels.
     - Built. ``signoff run signoff/serializer.toml`` (by hand on ef3a5f8, two decks of 10 words a
       corner): ``serializer_margin`` 0.171, 0.165 and 0.157 UI, ``serializer_skew`` 5.11, 9.34 and
       5.33 ps at tt, slow and fast, every boundary in the row. The lane reads 0.35, 0.67 and
       0.55 ps of skew at the pads and a 260.7 mV, 0.803 UI eye at slow (lane bench by hand on
       9bd8d14's tree).
   * - J2
     - The extraction wrote every wiring capacitor as a plain capacitor at typical, so the
       capacitance corner never reached the drawn wire. The final mux2's bs hold at fast read
       121.2 ps nominal and 115.9 ps with the wire at 0.9, outside ``margin_ui``.
     - A latent hold failure at fast, optimistic slow timing
     - The extraction gives each wiring capacitor ``m={cap_cpara}``, and the holds are in the row.
     - Built. ``signoff``'s pex accepts the form on both blocks; tests measure 0.9, 1.0 and 1.1
       times the typical wiring in ngspice under the bcs, typ and wcs sections. The row's smallest
       hold at fast is 0.179 UI of the line's 400 ps (odm into xods), at slow and fast the wiring
       follows the corner in every bench.
   * - J5
     - The tt lane read 8.62 pJ against the plan's 6.8 pJ line with no pending entry, and the README
       said both energy rows were met at tt, where the stretch row's 8 pJ was missed.
     - A plan budget missed silently, a false statement of a result
     - The pending list carries the energy line with its split, and the README states the stretch
       row as missed while it is.
     - Built. ``energy_budget`` and ``serializer_energy`` stand in ``signoff/pending`` with the
       split of the lane at tt (8.577 pJ: driver 4.499, pre-drivers and tap buffers 2.371,
       serializer 1.702 pJ), and the README gives the stretch row as missed.

Review of the plan's fifth revision
-----------------------------------

The plan then gained matched select rails, wiring at the corner's capacitance, the enable flops
loaded at reset, per-side carry decks and an idle rule for the drawn clocks. K4 belongs to the CPU
lines and is not built yet (``review_K4`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - K1
     - A pass gate from the latch's storage node gives the complement no gain: at slow with the wire
       at 1.1 it slowed the true rail to 273 to 390 ps and left the complement 108 ps away and short
       of the rails within a bit.
     - Breaks the 10 ps skew line and with it the model rows at slow
     - Both rails of a latch that feeds a select come from stages of equal gain and equal load, and
       select inputs are judged where they have settled.
     - Built as J1, with no pass gate in a latch. The final selects themselves became pass-gate
       selects, because the stacked selects' inner nodes carried the last bit's charge into the next
       edge (design notes).
   * - K2
     - At slow with the wire at 1.1 the post tap's path from ed through the master and slave reached
       its select at or after the phase opened, and no boundary read a latch's input against its
       own opening.
     - Breaks ``serializer_margin`` once the wire follows its corner
     - The final-level path fits its phases at slow and holds at fast, by stronger latches, shorter
       wire or fewer stages, and the row reads every latch input against the latch's opening and
       closing.
     - Built. The final level has 9 latch pairs in place of 19 latches, the latch pair's output
       inverter is sized for its drawn wire, the clock delay moves e and o ahead of the masters'
       opening, and the final level is placed by its nets. The smallest setup at slow is 0.165 UI
       (mainbb into its select) and the smallest hold at fast 0.179 UI, in the row.
   * - K3
     - The idle rule left the 1.25 GHz domain running: the core pair drew 0.395 mW and the lane
       0.572 mW against the 0.5 mW row.
     - Breaks ``idle_power``
     - The 1.25 GHz domain stops in idle and restarts from the retiming cell's 312.5 MHz flop
       through a gate that switches only while ck1g25 is low; the gate joins the clock-gate sweep.
     - Built. The blocks bench at tt reads 0.311 mW for the lane in idle: core pair 0.136 mW,
       driver pair 0.007 mW, routed logic 0.168 mW (signoff sim by hand on ba3a58b). The sweep
       judges the gated and the delayed 1.25 GHz clocks with the others (``clock_gate_errors``).
   * - K5
     - The 6.8 pJ line could not be met by the drafted work: 7.86 pJ even with the serializer at its
       schematic 0.96 pJ.
     - Breaks a plan budget
     - The line keeps 6.8 pJ, states the measured split and names the pre-drivers' reduction as work
       of its own; the serializer with matched rails holds 1.2 pJ.
     - Missed and listed: ``energy_budget`` and ``serializer_energy`` in ``signoff/pending``, with the
       serializer at 1.702 pJ in the lane at tt.
   * - K6
     - A run of equal bits at the trained post tap read 9.6 to 10.1 dB of return loss.
     - Breaks ``return_loss``
     - The rsil takes 62% of the unit, with wider data devices and lighter pad wiring.
     - Built. The least state reads 12.14 dB, at fast.
