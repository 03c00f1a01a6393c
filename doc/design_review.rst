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
     - Logic bench cases with offsets of zero, under one step and several steps of both signs, and
       targets at both ends of the range and beyond. Pending: the logic is not built yet.
   * - D2
     - At fast about 17 units make 50 Ω, so a half-unit step is 2.9%, and the pull-down inherits the
       pull-up error through replica PU-B. The stack reaches 11 to 12%.
     - Breaks ``zout_pd`` at fast
     - A quarter-unit group in the main bank and the replicas (1.5% step), and a pull-down budget line
       of its own (8%).
     - The quarter-unit group is built (``seg_quarter``, main bit 0). ``zout_pd`` with 8 mismatch samples
       at every corner is pending: the zcal bench and the replicas are not built yet.
   * - D3
     - In idle with codes held, replica PU-A sinks 12 mA into the ZQ resistor and PU-B against PD passes
       another 12 mA, 28.8 mW against 0.5 mW.
     - Breaks ``idle_power``
     - The replica enables are gated by ``cal_en``, so no replica conducts outside a decision.
     - ``idle_power`` on the assembled lane with the zcal front end and the ZQ resistor. Pending: the
       replicas, the front end and the blocks bench are not built yet.
   * - D4
     - Every unit hangs on the pad, so the die pad carries 0.75 to 0.9 pF and return loss is 13.5 to
       14.8 dB with the channel's 200 fF, against a 0.6 pF budget.
     - Costs return-loss margin
     - Re-budgeted at 0.8 pF with disabled groups counted in full. The fallback is a pool of about 48
       units with per-group tap select.
     - The driver bench prints the die-pad capacitance (``cpad_ff``). ``return_loss`` on the extracted
       slice is pending: the layout is not drawn yet.
   * - D5
     - A self-synchronising PRBS7 checker reads an all-zero stream as error-free, so a dead link passes
       the wake row, and a generator stuck at zero passes the lane on 127 zeros.
     - Wake and PRBS rows can pass on a broken link
     - The generator forces a 1 into an all-zero state, the checker locks only on non-zero data and
       counts a long zero run as an error, and the lane fails unless the counted sent bits are one whole
       PRBS7 period.
     - The lane's period check exists (``buckle.eye.measure`` raises unless the counted bits are one
       period, tested in ``tests/test_eye.py``). The logic bench case with the driver disabled is
       pending with the logic.
   * - D6
     - A vref divider of about 5 kΩ on 75 fF dips about 20 mV on the StrongARM kickback, against 3 mV
       on node X. The swap cannot cancel it, and a table with one offset would hide it.
     - The impedance figure would not be the circuit's
     - The transistor bench finds the X and Y thresholds through the whole front end for each swap
       state, and the table carries both.
     - ``zout_pu`` and ``zout_pd`` from that front-end simulation in every sample. Pending: the front end
       is not built yet.
   * - D7
     - A main-tap edge draws about 0.5 pC in 30 ps. With only 1 to 2 pF of incidental capacitance
       behind 0.5 nH the supply drops 0.25 to 0.5 V and rings near 4 GHz.
     - Risks the eye, duty-cycle and skew budgets
     - Two supply pairs and a ``decap`` leaf of kit MOS capacitors with series damping, at least 20 pF
       on each pair.
     - Built. The lane bench prints the worst droop of each pair (``droop_core_mv``,
       ``droop_driver_mv``) at every corner.
   * - D8
     - A mux2 output changes on both edges of its clock, which fall on rising edges of the next faster
       clock. Retiming every level on its true clock leaves a hold race of a few tens of ps.
     - Risks PRBS at the fast corner
     - Each level captures mid-bit: the first on the rising edge of the falling-edge-launched d8, the
       625 MHz and 1.25 GHz levels (Ed and Od too) on the complement clock.
     - Built. The serializer bench prints the setup and hold margin at every boundary, and the PRBS rows
       run at every corner.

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
     - Not built yet: the logic and the blocks bench. Pending as ``review_idle_logic``.
   * - R2
     - The rows that need the extracted driver would see only extracted leaf cells. The pad bus that
       joins 70.75 units, the sigb and enable routing and the shared rails stay schematic, with no
       DRC or LVS. A bus of 0.25 pF would break return loss on silicon, and 2 Ω of shared rail adds 4%
       to the output impedance.
     - Return loss and impedance rows can pass on a wrong layout
     - ``driver_side`` with its pad is drawn, checked and extracted as one block, and its whole
       extracted netlist replaces the leaves in the lane, return-loss and impedance benches.
     - Not built yet: no block is drawn. Pending as ``review_driver_assembly``.
   * - R3
     - The plan has no port for user data: the only source of words is the PRBS generator, and the
       checker can be fed from the generator inside the core, so the wake row would pass with the
       clocks or the driver still off.
     - The IP cannot carry a user's data, and the wake row can pass on a dead link
     - A 16-bit payload input with a ready signal and a payload or PRBS select, and a received-word
       input for the checker. Payload after wake is tested with the checker fed through the modelled
       lane.
     - Not built yet: the logic. Pending as ``review_payload_port``.
   * - R4
     - d8 is launched on the falling 312.5 MHz edge and captured on the next rising edge, but no
       arrival window is specified and the flow has no output constraint. A slow clock tree and output
       buffer can move d8 past the capture edge while the logic's own slack is positive.
     - Corrupts words in the assembled product
     - The serializer bench now takes a d8 launch delay. The tree is error-free with d8 launched
       1.55 ns after the falling edge at every corner, where 0.077 (tt), 0.102 (slow) and 0.061
       (fast) of the 3.2 ns word period of setup remain at the first level. The window is stated with
       the lane's ports, and the flow must constrain d8 to it.
     - The window sweep is recorded in the datasheet. The flow constraint and a lane run at both
       limits are pending as ``review_d8_window``, with the flow.
   * - R5
     - Codes found after reset at 25 °C drift as the die warms, and only a reset recalibrates. The
       rsil alone moves the impedance by about 8% from 27 °C to 85 °C.
     - Breaks the impedance rows in use, though every bench calibrates and measures at one temperature
     - A recalibrate command that searches on the replicas, keeps the FFE registers and loads the new
       codes while the driver is off. Ordinary idle still keeps the codes.
     - The case holds: ``make drift`` finds the tt codes at 27 °C (50.0 and 50.1 Ω) and holds them,
       which gives 54.5 Ω pull-up and 55.5 Ω pull-down (+11.1%) at 85 °C and 57.4 and 59.9 Ω at
       125 °C. The recalibrate command is not built yet (logic). Pending as
       ``review_recalibration``.
