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
