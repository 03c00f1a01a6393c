buckle-tx datasheet
===================

buckle-tx is a 2.5 Gb/s NRZ SST transmitter lane on IHP SG13G2 (sg13_lv MOS), for 1.2 V ±5% and
-40 to 125 °C. Every figure here names the run that made it and whether it comes from the model, the
schematic or an extracted layout. The driver-plus-pad slice (one driver side with its bondpad and ESD
diodes) is drawn and extracted, and every bench that holds a driver side simulates that extraction.
The other blocks are not drawn, so their devices come from the schematic, with estimated wire loads
(``cparasitic`` elements beside the devices) and the kit's junction areas.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 °C
     - worst case
   * - fast
     - ff
     - 1.26 V
     - -40 °C
     - best case

Lane
----

The lane bench (``signoff run signoff/buckle_tx.toml``, bench ``lane``, or ``make lane
CORNER=...``) works through four steps at the corner:

1. It calibrates: transistor runs of the replicas and the sense path give the replica table, and the
   RTL's search (``tx_core`` in Icarus) finds N_pu and N_pd on it.
2. It trains the FFE taps: a transistor transient of one driver side at those codes gives the tap
   pulse responses, and the model searches the 128ths registers for the widest statistical eye.
3. It lets the RTL (``tx_core`` with its replica model) calibrate on the same table, writes the taps,
   holds 32 idle word clocks and wakes. The run fails if any group enable, pre-driver enable,
   ``en_load`` or ``clk_en`` is on, or d8 moves, in idle, if the codes or taps differ after wake, if
   the pre-drivers do not lead the returning groups by a word clock, or if the RTL's enables differ
   from the lane's own. It takes ``clk_en``, ``en_load``, the enables, the pre-driver enables and the
   d8 words (PRBS7 from the all-ones seed) of every word clock from that run.
4. It runs the whole transistor lane from the idle operating point (every group off, clocks gated),
   moves each of the logic's pins in the word clock where the RTL moves it, at the routed logic's
   latest arrival after the word clock edge (the flow's slow report: ``clk_en``, and the enables
   for the other pins), reads the far-end eye, and reads the model's deterministic eye of the same
   bits with the same measurement. The retiming cell takes ``clk_en`` on the next ck312 edge, so the
   serializer's first word is the second that the logic sends after raising ``clk_en``, and the
   enable drivers take the enables on the ck312 edge after their arrival.

The d8 inputs come from bench sources behind kit ``sg13g2_buf_4`` cells, and the three bench clocks
through ``sg13g2_buf_8`` cells, all on a bench supply of their own. The logic's pins come straight
from sources with 50 ps edges. Both IP supply pairs reach the
lane through 0.5 nH and 0.1 Ω on each rail. The pads drive the 14 dB channel into the bench receiver
(two 50 Ω resistors to a node with 10 pF to ground). The run lasts 192 bits from the wake. The
driver turns on at bit 40, when the enable flops take the returning word, and the first PRBS7 bit
leaves 16 bits later. The bench counts from that bit, 16 settling bits after the driver turned on,
the next 127, one whole PRBS7 period, sliced at 0 V at the centre of the eye. A run this short
proves no low error rate, and the transistors add no noise in a transient. The transient uses KLU,
a 20 ps maximum step and reltol 3e-3 (see the design notes for what that costs in accuracy).

.. list-table:: Lane with the extracted slice and the schematic serializer, 127 bits counted in each run (CI run of 3c10aec)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - PRBS7 errors
     - 0
     - 0
     - 0
     - 0
   * - Far-end eye height
     - 283.16 mV
     - 264.11 mV
     - 303.65 mV
     - 40 mV at slow
   * - Far-end eye width
     - 0.850 UI
     - 0.838 UI
     - 0.873 UI
     - 0.35 UI at slow
   * - Differential eye height at the pads
     - 444.3 mV
     - 419.3 mV
     - 486.2 mV
     - 
   * - Energy per bit
     - 7.85 pJ
     - 7.69 pJ
     - 8.54 pJ
     - 12 pJ at tt (stretch 8 pJ at tt)
   * - Energy per bit of the driver (vddq)
     - 4.51 pJ
     - 4.11 pJ
     - 4.97 pJ
     - 
   * - Energy per bit of the pre-drivers and tap buffers
     - 2.38 pJ
     - 2.75 pJ
     - 2.44 pJ
     - 
   * - Energy per bit of the serializer's latches and selects, with the retiming cell
     - 0.58 pJ
     - 0.51 pJ
     - 0.67 pJ
     - 
   * - Energy per bit of the three clock buffers
     - 0.38 pJ
     - 0.34 pJ
     - 0.44 pJ
     - 
   * - Energy per bit of the enable drivers
     - 0.001 pJ
     - 0.002 pJ
     - 0.001 pJ
     - 0.1 pJ plan budget
   * - Calibrated codes N_pu / N_pd (quarter units)
     - 105 / 107
     - 150 / 155
     - 73 / 81
     - 
   * - FFE registers w_pre / w_post (128ths)
     - 0 / 46
     - 0 / 46
     - 0 / 44
     - 
   * - Model's eye of the same bits (model)
     - 268.1 mV, 0.880 UI
     - 251.0 mV, 0.884 UI
     - 289.5 mV, 0.879 UI
     - 
   * - Model error, height / width
     - 5.32% / 3.53%
     - 4.98% / 5.50%
     - 4.67% / 0.72%
     - 20%
   * - Differential pad voltage in idle
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 
   * - First far-end bit that stays error-free, counted from the first word after wake
     - 20
     - 20
     - 20
     - the driver turns on at bit 40, counting starts at 56
   * - Codes and taps held through idle (RTL)
     - yes
     - yes
     - yes
     - 
   * - Worst droop, core pair
     - 9.06 mV
     - 10.24 mV
     - 8.65 mV
     - 20 mV plan budget
   * - Worst droop, driver pair
     - 12.91 mV
     - 12.26 mV
     - 14.63 mV
     - 20 mV plan budget
   * - P to N skew at the pads (P late)
     - 0.33 ps
     - 0.50 ps
     - 0.13 ps
     - 10 ps plan budget
   * - Pads rise later than they fall by
     - -5.98 ps
     - -3.57 ps
     - -0.93 ps
     - 10 ps plan budget
   * - Duty-cycle error of the 1.25 GHz clock at the final mux2
     - 8.51 ps
     - 8.31 ps
     - 4.18 ps
     - 10 ps plan budget
   * - CPU of calibration, model and RTL steps
     - 63 s
     - 66 s
     - 70 s
     - 
   * - CPU of the transistor lane
     - 1082.8 s (5.64 s a bit)
     - 992.5 s (5.17 s a bit)
     - 1171.6 s (6.10 s a bit)
     - 3 s a bit plan budget

The figures come from the lane bench in the ``bash .ci/run`` run of commit 3c10aec (``signoff run``;
``signoff sim signoff/buckle_tx.toml lane`` runs the same bench and seeds). The three corners ran side
by side with the blocks, zcal and transitions benches, and the CPU per bit varies by up to 25% with
the load on the machine; runs by hand of other benches shared the machine at a lower priority. The
enable drivers add 1,203 MOS lines to the lane and took it from 2.8 to 3.4 CPU s a bit in earlier
CI runs to 4.9 to 6.1 s. The logic's 53 pins come straight from sources with 50 ps edges since
3c10aec, in place of a kit buffer each, which moved the eye by at most 1.1 mV against the run of
4d603cd. The enables return two word clocks after ``clk_en``, behind a word clock of
pre-driver lead, and the enable flops take them a ck312 period later, so the driver turns on at bit
40. The first clean bit, 20, lies before that, because the generator's first words after wake are
zeros and the floating pads slice as zeros. The energy split comes from 0 V sources that the bench
places in series with the vdd terminals of the three clock buffers, the serializer, the enable
drivers and the two slices, in its own copies of the level netlists (``.probe`` reaches only
top-level instances). The serializer's part is its instance less its clock buffers, the driver's is
the vddq pair, and the parts add up to the total within 0.4%. The far-end eyes in
``doc/lane_eye_tt.png`` and ``doc/lane_eye_slow.png`` are those of the extracted lane with the
drawn serializer and the reworked segment, from the ``make check`` run by hand of 425e35b's design
(the table of the reworked segment below).

.. list-table:: Lane with the schematic serializer (CI run of 3c10aec) beside the drawn and extracted one (CI run of b8258f0), 127 bits counted in each run
   :header-rows: 1

   * - Figure
     - tt, schematic / extracted
     - slow, schematic / extracted
     - fast, schematic / extracted
     - Limit
   * - PRBS7 errors
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - Far-end eye height
     - 283.16 / 284.65 mV
     - 264.11 / 127.24 mV
     - 303.65 / 298.77 mV
     - 40 mV at slow
   * - Far-end eye width
     - 0.850 / 0.855 UI
     - 0.838 / 0.612 UI
     - 0.873 / 0.861 UI
     - 0.35 UI at slow
   * - Model error, height / width
     - 5.3 / 3.5%, 5.8 / 2.9%
     - 5.0 / 5.5%, 97.2 / 44.6%
     - 4.7 / 0.7%, 3.1 / 2.2%
     - 20%
   * - Energy per bit
     - 7.85 / 8.62 pJ
     - 7.69 / 8.34 pJ
     - 8.54 / 9.41 pJ
     - 12 pJ at tt
   * - Energy per bit of the serializer with its clock buffers and retiming cell
     - 0.96 / 1.71 pJ
     - 0.85 / 1.50 pJ
     - 1.11 / 1.95 pJ
     - 
   * - Duty-cycle error of the 1.25 GHz clock at the final mux2
     - 8.51 / 11.75 ps
     - 8.31 / 28.72 ps
     - 4.18 / 6.63 ps
     - 10 ps plan budget
   * - P to N skew at the pads
     - 0.33 / 1.23 ps
     - 0.50 / 36.07 ps
     - 0.13 / 0.80 ps
     - 10 ps plan budget
   * - Worst droop, core pair
     - 9.06 / 9.45 mV
     - 10.24 / 10.61 mV
     - 8.65 / 9.94 mV
     - 20 mV plan budget
   * - Worst droop, driver pair
     - 12.91 / 12.93 mV
     - 12.26 / 13.25 mV
     - 14.63 / 14.53 mV
     - 20 mV plan budget
   * - CPU of the transistor lane
     - 5.64 / 4.91 s a bit
     - 5.17 / 4.62 s a bit
     - 6.10 / 5.63 s a bit
     - 3 s a bit plan budget

The extracted serializer is flat, so the lane no longer splits its clock buffers from the rest.
Between the two runs the serializer lost its wire estimates and three delay elements, its clock
buffers grew and the 1.25 GHz clock gained a delay, so the differences are not the drawing's alone.
The CI run of e4129ef, with the clock delay's first NMOS at 0.45 µm, gave a 94.77 mV, 0.594 UI eye
at slow with 39.31 ps of duty-cycle error. At slow the
drawn serializer's late edges close the eye to about half the model's, which misses the model rows
(``signoff/pending``) while the eye rows hold. The table above this one is the schematic
serializer's run.

.. list-table:: Lane with the rebuilt serializer (``signoff run signoff/buckle_tx.toml`` by hand of 4b662e0, extracted slice and serializer, wiring at each corner's capacitance, 127 bits counted in each run)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - PRBS7 errors
     - 0
     - 0
     - 0
     - 0
   * - Far-end eye height / width
     - 280.89 mV, 0.836 UI
     - 260.72 mV, 0.803 UI
     - 299.38 mV, 0.852 UI
     - 40 mV, 0.35 UI at slow
   * - Model's eye, timed by the run's duty-cycle error and skew
     - 272.26 mV, 0.876 UI
     - 251.64 mV, 0.859 UI
     - 289.68 mV, 0.869 UI
     -
   * - Model error, height / width
     - 3.07 / 4.78%
     - 3.48 / 6.96%
     - 3.24 / 1.99%
     - 20%
   * - Energy per bit, and that of the serializer with its clock buffers and retiming cell
     - 8.577 pJ, 1.702 pJ
     - 8.491 pJ, 1.546 pJ
     - 9.213 pJ, 1.865 pJ
     - 12 pJ at tt
   * - Duty-cycle error of the 1.25 GHz clock at the final mux2, on the core pair
     - 8.57 ps
     - 11.20 ps
     - 6.51 ps
     - 10 ps plan budget
   * - P to N skew at the pads, and how much later they rise than fall
     - 0.35 ps, -6.71 ps
     - 0.67 ps, -7.57 ps
     - 0.55 ps, -3.01 ps
     - 10 ps plan budget
   * - Worst droop, core pair / driver pair
     - 9.21 / 12.97 mV
     - 10.65 / 11.98 mV
     - 9.26 / 14.71 mV
     - 20 mV plan budget
   * - First clean far-end bit after wake
     - 19
     - 19
     - 20
     -
   * - CPU of the transistor lane
     - 4.47 s a bit
     - 3.92 s a bit
     - 5.10 s a bit
     - 3 s a bit plan budget

With the rebuilt serializer the slow eye is back to 260.7 mV, against 264.1 mV with the schematic
serializer. The model's bits take the run's own duty-cycle error and P to N skew: alternate bits last
half a UI plus and minus the duty-cycle error, and the pads' two halves of the swing lie the skew
apart. Without them the model read 0.884, 0.880 and 0.880 UI at slow, tt and fast, 10.0%, 5.3% and
3.2% from the transistor eye (lane runs by hand with ef3a5f8's serializer). The lane reads the skew
as the mean delay of padp's crossings against padn's, the serializer bench as the largest over every
output edge.

.. list-table:: Lane with the reworked segment (``make check`` run by hand of 425e35b's design, extracted slice and serializer, 127 bits counted in each run)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - PRBS7 errors
     - 0
     - 0
     - 0
     - 0
   * - Far-end eye height / width
     - 272.12 mV, 0.823 UI
     - 242.17 mV, 0.769 UI
     - 286.88 mV, 0.832 UI
     - 40 mV, 0.35 UI at slow
   * - Differential eye height at the pads
     - 431.1 mV
     - 413.7 mV
     - 463.1 mV
     -
   * - Calibrated codes N_pu / N_pd, trained w_pre / w_post
     - 108 / 109, 0 / 44
     - 156 / 159, 0 / 45
     - 75 / 81, 0 / 43
     -
   * - Model's eye, timed by the run's duty-cycle error and skew
     - 265.09 mV, 0.873 UI
     - 242.73 mV, 0.834 UI
     - 282.66 mV, 0.872 UI
     -
   * - Model error, height / width
     - 2.58% / 6.15%
     - 0.23% / 8.37%
     - 1.47% / 4.83%
     - 20%
   * - Energy per bit: whole, driver, pre-drivers and tap buffers, serializer with its clock buffers and retiming cell
     - 9.808, 4.829, 3.282, 1.703 pJ
     - 10.117, 4.549, 4.037, 1.544 pJ
     - 10.113, 5.240, 2.979, 1.865 pJ
     - 12 pJ at tt (stretch 8 pJ)
   * - Duty-cycle error of the 1.25 GHz clock at the final mux2, on the core pair
     - 9.74 ps
     - 22.83 ps
     - 7.78 ps
     - 10 ps plan budget
   * - P to N skew at the pads, and how much later they rise than fall
     - 0.69 ps, -10.14 ps
     - 0.72 ps, -5.65 ps
     - 0.18 ps, -3.84 ps
     - 10 ps plan budget
   * - Worst droop, core pair / driver pair
     - 11.90 / 12.01 mV
     - 13.86 / 13.88 mV
     - 10.84 / 13.18 mV
     - 20 mV plan budget
   * - Differential pad voltage in idle, first clean far-end bit after wake
     - 0.250 mV, 19
     - 0.157 mV, 19
     - 0.363 mV, 20
     -
   * - CPU of the transistor lane
     - 2.87 s a bit
     - 2.73 s a bit
     - 3.30 s a bit
     - 3 s a bit plan budget, missed at fast

The segment's rsil now takes 62% of the unit, and its data devices are three times as wide (Driver).
Against the run of 4b662e0 the pre-drivers spend 0.9 pJ a bit more at tt on the wider data gate, the
core pair droops 2 to 3 mV more, and at slow the duty-cycle error of the 1.25 GHz clock doubled to
22.83 ps and the eye narrowed from 0.803 to 0.769 UI. The lane's CPU is 1.4 to 1.6 times lower than
in that run, mostly because the machine was then shared with other runs. CPU seconds vary between
runs on this machine: the lane at fast took 2.57 s a bit in the ``make check`` run by hand of
ea1aec1's design, and 3.07 s a bit on that design beside 3.11 s a bit on 425e35b's in two lane runs
by hand at fast side by side with the machine otherwise idle, whose transients took 6375 and 6382
time points.

Calibration
-----------

The zcal bench (``signoff run``, bench ``zcal``, or ``make zcal CORNER=...``) runs 8 mismatch samples
at each corner, with the kit's mismatch sections and the sample's seed. Each sample finds the replica
table from transistor runs, lets the RTL search on it, sets the codes found on a transistor driver side
and reads its impedance at mid-swing. The search error is the found code less the code where the
table's decision would flip with an ideal comparator and vref, in quarter-unit steps.

The impedance rows come from the CI run of 4d603cd and the other rows from the CI run of 32c6636,
before the pre-drivers had their own enables. The pull-up moved in some samples between the two,
most likely because the mismatch values are drawn in another order once the slice's devices
changed: sample 2's deck gave the same currents on the old and the new slice without mismatch
(12.103 and -12.149 mA), and pull-up currents 3% apart with it (runs by hand).

.. list-table:: Calibration, extracted slice with schematic replicas and front end, 8 mismatch samples a corner
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Pull-up impedance (``make check`` run by hand of 425e35b's design)
     - 49.56 to 51.45 Ω
     - 49.63 to 50.59 Ω
     - 48.70 to 51.07 Ω
     - 45 to 55 Ω
   * - Pull-down impedance (the same run)
     - 49.10 to 51.05 Ω
     - 49.44 to 50.76 Ω
     - 48.33 to 51.49 Ω
     - 45 to 55 Ω
   * - N_pu / N_pd (the same run)
     - 107 to 110 / 107 to 111
     - 155 to 157 / 157 to 161
     - 74 to 77 / 78 to 83
     - 
   * - The rows below (CI run of 4d603cd, with the segment before its rework)
     -
     -
     -
     - 
   * - Search error PU / PD (steps)
     - -1 to 0 / -1 to 0
     - -1 to 1 / -2 to 1
     - -1 to 0 / -2 to 0
     - 
   * - vref on a decision
     - 598.8 to 600.4 mV
     - 569.7 to 571.3 mV
     - 628.6 to 630.3 mV
     - 
   * - vref dip on a decision
     - 0.37 to 0.39 mV
     - 0.30 to 0.31 mV
     - 0.51 to 0.54 mV
     - 1 mV plan budget
   * - Threshold spread over the samples (one sigma)
     - 8.0 to 8.7 mV
     - 8.3 to 8.4 mV
     - 8.5 to 9.1 mV
     - 
   * - Node less vref at the decisions under the lane's supply noise, X / Y (rms)
     - 2.4 / 0.3 mV
     - 3.7 / 0.6 mV
     - 2.8 / 0.3 mV
     - 
   * - Mean X threshold with the noise, less the quiet one (share of Z_pu)
     - +0.27 to +1.30 mV (0.09 to 0.43%)
     - 0.00 to +0.78 mV (0 to 0.27%)
     - +0.65 to +1.82 mV (0.21 to 0.58%)
     - 0.5% plan budget
   * - Mean Y threshold with the noise, less the quiet one (share of Z_pd)
     - 0.00 to +0.39 mV (0 to 0.13%)
     - -0.65 to +0.26 mV (-0.23 to +0.09%)
     - -0.52 to +0.78 mV (-0.17 to +0.25%)
     - 0.5% plan budget
   * - CPU a sample
     - 52 to 59 s
     - 46 to 52 s
     - 46 to 51 s
     - 60 s plan budget

The figures come from ``signoff sim signoff/buckle_tx.toml zcal --corner tt,slow,fast`` with vref on
the driver pair, with the driver side that reads the impedance taken from the extracted slice and the
thresholds taken under the lane's supply noise (noise seed 1). The threshold shifts set each sample's
noisy run against the same sample run quiet by hand (``python3 bench/zcal.py --quiet --seed N``, which
gives signoff's sample N). A share of the impedance is 4Δ/VDD for a threshold shift Δ.

Tracking decides while the lane carries data, so every threshold but the first, coarse bracket is
taken with the lane's supply noise on the front end's supplies. ``buckle/supply_noise.py`` read the
supply pairs of a hand run of the lane bench at each corner over its 127 counted bits and wrote their
amplitude and spectrum (the differential part of each pair, the part on its positive rail, and the
part common to both rails, to 5 GHz) into ``bench/supply_noise.json``. The zcal bench replays them
with seeded random phases as B sources in series with each supply, from 6 ns before each decision to
0.5 ns after it.

.. list-table:: Lane supply noise over the counted bits (``make supply-noise``)
   :header-rows: 1

   * - Pair, part (rms)
     - tt
     - slow
     - fast
   * - Core pair, differential / common
     - 2.72 / 4.72 mV
     - 3.43 / 8.34 mV
     - 2.68 / 5.30 mV
   * - Driver pair, differential / common
     - 4.93 / 4.75 mV
     - 5.16 / 7.99 mV
     - 5.20 / 5.20 mV

The impedance errors stack up as below at the fast corner, where a step is largest (N near 73
quarter-units, so a quarter-unit step is 1.4%). Decisions during traffic are measured on the means of
the thresholds, noise less quiet, over the 8 samples of each corner. With vref on the core pair, as it
was first drawn, a seed check at tt (sample 1, noise seeds 1 to 4) moved the pull-up by up to 1.35%
and the pull-down by up to 0.65%. With vref on the driver pair and its bypass split between the rails,
four noise seeds at tt and slow (sample 1) moved both thresholds by at most 0.8 mV (0.26%). The
pull-up still keeps a bias at fast, where half of vssq's bounce moves vref against a node X whose ZQ
resistor returns to the board's ground, so that line is met at tt and slow and missed at fast in four
of eight samples.

.. list-table:: Impedance error stack, plan budget and measured
   :header-rows: 1

   * - Line
     - Pull-up budget
     - Pull-down budget
     - Measured (zcal, extracted slice)
   * - Search (one step)
     - 1.5%
     - 1.5% (and 1.5% of PU-A)
     - -1 to +1 steps PU, -2 to +1 steps PD (0.7 to 1.4% a step)
   * - vref divider, and vref kickback
     - 0.5 + 0.3%
     - cancels
     - dip 0.30 to 0.55 mV, 0.1 to 0.2%
   * - Residue after the swap
     - 1%
     - 1%
     - not measured on its own
   * - Replica to driver, PU-B to PU-A
     - 2%
     - 2 + 2%
     - not measured on its own; the whole stack gives 49.1 to 51.2 Ω PU and 49.2 to 52.8 Ω PD
   * - Pad bus and rail resistance
     - 1%
     - 
     - 0.290 Ω of pad bus, about 0.6% (drawn metal)
   * - Decisions during traffic
     - 0.5%
     - 0.5% on PU-A and 0.5% on PD
     - PU-A 0 to 0.58%, over 0.5% in 4 of 8 samples at fast (``traffic_decisions``); PD -0.23 to +0.25%

The four thresholds of each sample come from transients of the sense path (``zcal_sense``: the ZQ pad
with its ESD diodes, vref, the select and swap gates and the StrongARM) with ``cal_clk``, ``cal_sel``
and ``cal_swap`` from kit buffers, timed as ``rtl/zcal.sv`` drives them. The node is driven through a
rsil of the replica's impedance, and a bracketing search of 56 decisions narrows each threshold to
0.26 mV. The replica impedances come from one DC run with X and Y held at VDD/2, each group alone,
summed per code, and three whole codes checked directly (within 0.0005%).

Tracking
--------

After the power-up calibration the logic searches on the replicas again every 156250 word clocks
(1 ms) while the driver carries data, starting from the codes it holds, and hands each result to the
code stepper (``rtl/code_stepper.sv``). The codes hold the impedance at the supply of the last
search. A supply that moves afterwards moves the impedance with it until the next search. The stepper moves the pull-up and pull-down codes one
quarter-unit at a time with the driver on. A step, like a write of the tap registers with the driver
on, takes four word clocks: the stepper maps the new codes, turns on the pre-drivers of both the old
and the new word (``pre_en``), switches ``en_pu_b`` and ``en_pd`` straight to the new mapped word
with ``en_load`` high, and turns the pre-drivers of the old word off a word clock later. Every word
on the enable pins is therefore the map of a set of codes and taps that the logic held, and every
segment that turns on has its gate following the data a word clock before. Recalibrate on command
starts the same search at once. vref and the replicas are on only during a search and vref's
16-word settle. A time-out during tracking keeps the codes and sets the flag. Idle aborts a search
with no flag and keeps the codes, and wake starts a fresh search once vref has settled.

The lane's enable drivers (``levels/enable_drive.spice``) take ``en_pu_b`` and ``en_pd`` into a
flop a pin on the ``clk312`` edge after their arrival, clocked through a ``clkbuf`` gated by
``en_load``, and drive each group's inner gates in both slices through a buffer scaled to that
group's load. Their outputs are off while the logic's ``clk_en`` or the retimed one is low. A free
clock that stops while the lane runs leaves the last word driving.

.. list-table:: Enable drivers, extracted slices as load (``make enable-drive`` and ``make power-up``, runs by hand)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Plan line
   * - Spread of the inner-gate crossings, 7 word changes moving every group both ways
     - 18.2 ps
     - 25.6 ps
     - 13.5 ps
     - 40 ps
   * - Bench clock edge to the earliest / latest crossing
     - 631 / 650 ps
     - 881 / 906 ps
     - 461 / 475 ps
     - 
   * - Power with the word steady and ``clk312`` running
     - 5.8 µW
     - 8.0 µW
     - 6.5 µW
     - 0.25 mW at tt
   * - Flop d input
     - 1.3 to 1.7 fF
     - 
     - 1.8 fF
     - 3 fF in the SDC
   * - Pad current, clocks still, flops and retiming cell set on, after the release / last ns
     - 8.6 / 0.32 µA
     - 10.8 / 0.30 µA
     - 23.5 / 0.85 µA
     - no drive (about 14 mA a pad)

The ``transitions`` bench (``signoff run``, bench ``transitions``, or ``make transitions
CORNER=...``) drives the two extracted slices through the lane's enable drivers and the retiming
cell, with the lane's decaps, rail clamp, package, 14 dB channel and bench receiver, and data on the
slices' tap inputs from bench sources behind kit buffers. It reads the process's calibrated codes
at -40, 27 and 125 °C and its trained taps from ``bench/code_range.json`` (``make drift``). Within
the codes that either side holds over that range, it takes the step of the main bank and the step
of the post bank that switch the most groups of their bank at the trained taps, and gives each a
deck at the temperature where the mean of the tracked pull-up and pull-down codes, linear between
the three calibrations, reaches the middle of the step. The deck's header is the corner's with that
temperature, so the process and the supply stay the corner's. Before the decks run, one DC run of
one driver side for each code of a step gives Z_pu and Z_pd there, and the bench fails outside 45
to 55 Ω.

Each deck wakes from idle and steps both codes up and down inside a run (of ones up and zeros down
on the main carry, the reverse on the post carry), at a run's exit and on an isolated bit, one
event a word clock from word clock 2. Each event's stretch of bits takes the PRBS7 phase that gives
its switch bit the placement, and the deck counts from 8 bits after the wake to 8 bits past its
last switch. The main carry deck writes w_post by one across the main carry (on an isolated bit)
and back (at a run's exit), at the code of the step where such a write exists. The post carry deck
runs a tracking search: the calibration front end (``levels/zcal_front.spice``) with its 50 Ω ZQ
resistor sits on the lane's supplies, and its pins follow the word clocks of ``tx_core``'s first
tracking search in Icarus on a replica table of the same process and temperature (the replicas' DC
run, with ideal thresholds at vdd / 2), from two word clocks before its last pull-up decision, so
``cal_en`` rises with the first event for a pull-up decision and four word clocks later for a
pull-down one. The logic's pins move once a word clock at the routed logic's latest arrival,
straight from sources with 50 ps edges, with the pin records that the RTL's stepper gives for each
step and tap write (the bench fails where they differ from the plan). The bench checks that every
planned group switched at its ck312 edge and no other, inside its bit, and that every pre-driver
enable was on a word clock before its group turned on and stayed on until it turned off.

The enable drivers' timing cases run on the level alone, each output loaded with its lumped load
in the lane, on an ideal supply at the corner's own temperature. The RTL's records of the main
carry deck's step and tap write drive four switches: every pin at the earliest arrival that the SDC
allows (0.05 ns after the word clock edge), every pin at the latest (2.9 ns), and ``en_load`` and
the enables at opposite ends, both ways. Every enable and flop output must cross once, on the
ck312 edge in the middle of its word clock, and never elsewhere.

.. list-table:: Code steps during traffic, extracted slices, ``transitions`` bench in the CI run of 3c10aec
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Codes held from -40 to 125 °C, trained w_pre / w_post
     - 94 to 127, 0 / 46
     - 119 to 155, 0 / 46
     - 73 to 111, 0 / 44
     - 
   * - Main carry step, main groups switched, deck temperature
     - 99 ↔ 100, 7, -18.8 °C
     - 149 ↔ 150, 6, 109.5 °C
     - 97 ↔ 98, 7, 87.5 °C
     - 
   * - Tracked codes there, N_pu / N_pd
     - 97.5 / 101.5
     - 147.3 / 151.7
     - 91.6 / 103.3
     - 
   * - Z_pu / Z_pd on the step's two codes
     - 49.57 to 49.08 / 51.45 to 50.96 Ω
     - 49.72 to 49.39 / 51.70 to 51.35 Ω
     - 47.39 to 46.92 / 53.31 to 52.77 Ω
     - 45 to 55 Ω
   * - Tap write across the main carry
     - w_post 46 ↔ 45 at 99
     - 46 ↔ 47 at 150
     - 44 ↔ 43 at 97
     - 
   * - Post carry step, groups switched (post + main), deck temperature
     - 108 ↔ 109, 3 + 2, 40.6 °C
     - 130 ↔ 131, 4 + 3, 9.5 °C
     - 90 ↔ 91, 5 + 3, 47.2 °C
     - 
   * - Tracked codes there / found by the deck's search
     - 107.2 / 109.8, 108 / 110
     - 129.3 / 131.6, 131 / 132
     - 85.9 / 95.1, 86 / 95
     - 
   * - Z_pu / Z_pd on the step's two codes
     - 50.15 to 49.70 / 51.41 to 50.95 Ω
     - 50.59 to 50.21 / 51.73 to 51.35 Ω
     - 47.87 to 47.36 / 52.91 to 52.33 Ω
     - 45 to 55 Ω
   * - Far-end bit errors over the 14 events
     - 0
     - 0
     - 0
     - 0 (``code_step_errors``)
   * - Bits counted, every event inside them (main deck + post deck)
     - 129 + 97
     - 129 + 97
     - 129 + 97
     - 127 (``code_step_bits``)
   * - Worst sample from the slicing level, main deck / post deck
     - 126.5 / 133.9 mV
     - 131.0 / 137.1 mV
     - 145.0 / 145.0 mV
     - 20 mV (``code_step_margin``)
   * - Worst event and its margin
     - main up at a run's exit, 126.5 mV
     - tap write back at a run's exit, 131.0 mV
     - main up and post up at a run's exit, 145.0 mV
     - 
   * - Spread of the switched inner gates at the slice ports
     - 18.0 ps
     - 16.3 ps
     - 11.6 ps
     - 40 ps plan line
   * - Shortest lead of a pre-driver enable before its group
     - 7.37 ns
     - 7.55 ns
     - 7.27 ns
     - one word clock, 6.4 ns
   * - Driver pair droop over the counted bits, main deck / post deck with the search
     - 14.5 / 30.2 mV
     - 12.9 / 28.7 mV
     - 16.1 / 30.9 mV
     - 20 mV plan line
   * - Groups that did not switch as planned, pre-drivers not on around their groups
     - 0
     - 0
     - 0
     - 0
   * - Enable timing cases: wrong, missing or extra crossings, worst spread
     - 0, 9.2 ps
     - 0, 9.4 ps
     - 0, 6.5 ps
     - 
   * - Ck312 edge to the inner gates in the timing cases
     - 627 to 638 ps
     - 876 to 886 ps
     - 446 to 454 ps
     - 
   * - CPU: step decks (288 UI), timing cases, clock gate's sweep, whole bench
     - 1127, 105, 184, 1434 s
     - 1042, 98, 171, 1329 s
     - 1104, 101, 202, 1424 s
     - 1,500 s for three (plan)

The timing cases' spreads are taken on lumped loads without the coupling between the enpub and enpd
tracks of the drawn slice, so the slice-port spread above is the one that counts against the plan.
The search's pull-down decisions (PU-B against PD, about 12 mA from vddq to vssq) set the droop,
about 1 ns after ``cal_en`` rises; a pull-up decision adds about 3 mV. The same post carry deck at
tt without the front end (a run by hand of the bench on 3c10aec) reads 134.2 mV of margin and
14.4 mV of droop, so the decisions cost at most 0.3 mV of margin at any event, and the droop line
stands in ``signoff/pending`` (``decision_droop``) with the trial of slower
replica enables that the design notes record. Each event's far-end disturbance needs a reference
deck for each state, about twice the CPU again, so it is read by hand with ``make transitions-full``.

While the lane sends data, its power is that of the transistor lane, the routed logic and a small
share of the calibration front end, which draws only during the tracking searches:

.. list-table:: Running power at tt
   :header-rows: 1

   * - Part
     - Power
     - Energy a bit
     - Source
   * - Driver (vddq)
     - 11.27 mW
     - 4.508 pJ
     - extracted slice, lane bench
   * - Pre-drivers and tap buffers
     - 5.94 mW
     - 2.375 pJ
     - extracted slice, lane bench
   * - Serializer's latches and selects, with the retiming cell
     - 1.45 mW
     - 0.580 pJ
     - schematic, lane bench
   * - Three clock buffers
     - 0.96 mW
     - 0.383 pJ
     - schematic, lane bench
   * - Enable drivers
     - 0.003 mW
     - 0.001 pJ
     - schematic, lane bench
   * - Routed logic, both clocks running, PRBS (``running_logic_mw``)
     - 7.99 mW
     - 3.195 pJ
     - OpenSTA on the routed netlist and SPEF, typical Liberty, flow bench
   * - Calibration front end over the tracking interval, median / longest search
     - 0.0065 / 0.0089 mW
     - 0.0026 / 0.0036 pJ
     - schematic, ``python3 bench/frontend_power.py --corner tt``
   * - Whole lane
     - 27.63 mW
     - 11.05 pJ
     -

The five lane parts are the ``energy_*_pj`` lines of the lane bench at tt in the CI run of commit
4d603cd (192 bits, 0 errors in 127 counted), and add up to its ``energy_pj_per_bit = 7.850`` within
0.03%. The logic row is the flow bench of the same run (2.99 mW of it is flip-flop clock-pin power
that OpenSTA counts twice), and the front-end row the front-end bench run by hand before the enable
drivers. The front end's share
is below 0.01 mW whichever the search length.

The logic's figure is OpenSTA's ``report_power`` on ``6_final.v`` and ``6_final.spef`` with the
typical Liberty (1.20 V, 25 °C), set up by ``flow/running_power.tcl``. Both clocks run, the clock
gates' enables are held high, ``rst_n`` is released, and the register bus, payload and ``cmp_out``
are still. OpenSTA starts every register output with no activity, so the data registers get the
activity of PRBS data by hand:

.. list-table:: Activity set in ``flow/running_power.tcl``
   :header-rows: 1

   * - Registers or ports
     - Transitions
     - Reason
   * - Generator state, word register, gearbox hold, checker word and history (118 bits)
     - 0.5 per word clock, duty 0.5
     - a PRBS bit changes with probability one half at each load
   * - Gearbox d8 (8 bits)
     - 0.5 per ``clk312`` cycle, duty 0.5
     - each half word is new PRBS data
   * - Gearbox phase
     - 1 per ``clk312`` cycle
     - it toggles on every edge
   * - Tracking interval counter, bit k
     - 2^-k per word clock
     - it counts every word clock
   * - ``rx_word``
     - 0.5 per word clock, duty 0.5
     - received PRBS
   * - Other inputs, ``rst_n`` high
     - none
     - still while sending

OpenSTA propagates activity by adding the input densities of every gate, which in the XOR trees of
the generator and the checker gives several transitions per word clock (8.96 mW in all). The script
therefore caps every net at the zero-delay rate of random data, 2p(1 - p) transitions per cycle of
its clock domain, where p is the net's probability of being high; 431 nets were capped. The
activities are assumptions, not a simulation of the netlist, so the figure is an estimate.

``report_power`` may overstate the flip-flops. OpenSTA's power debug shows each flip-flop clock pin
charged both with its conditional internal-power groups, which cover every state, and with its
default group at full duty. The flow bench prints that repeated part,
``running_logic_repeated_groups_mw = 2.40``, and the logic without it,
``running_logic_single_count_mw = 4.12``. Taken without it, the whole lane draws 23.87 mW (9.55 pJ a
bit). The idle figure of the routed logic holds about 0.03 mW of the same repeat. The table keeps
OpenSTA's own total.

The front-end bench simulates ``levels/zcal_front.spice`` with its replicas, vref, StrongARM and ZQ
pad into 50 Ω at tt, driven as the search drives it through one pull-up and one pull-down code at the
lane's codes (N_pu = 105, N_pd = 107). Only one node's replicas conduct at a time, PU-A into the ZQ
resistor in the pull-up search and PU-B against PD in the pull-down search.

.. list-table:: Calibration front end at tt, ``python3 bench/frontend_power.py --corner tt``
   :header-rows: 1

   * - Figure
     - Result
   * - Draw while ``cal_en`` is high (``frontend_on_mw``), vref included
     - 15.02 mW
   * - Of that, from the core supply (comparator and replica gates)
     - 0.042 mW
   * - vref alone (``frontend_vref_mw``)
     - 0.72 mW
   * - Average over the tracking interval, median / longest search
     - 6.52 / 8.94 µW
   * - CPU
     - 19.4 s

A tracking search starts every 156250 word clocks (1 ms). vref is on for its 16 word clocks of
settle and the whole search, and ``cal_en`` is high for half of the search. The search lengths come
from the logic bench's temperature ramp: 128 word clocks at the median with ``cal_en`` high for 64,
and 176 at the longest with 88. An earlier estimate of 12.5 / 17.2 µW assumed 29 mW of replicas
while ``cal_en`` is high, both nodes at once, which the search never powers together. The front
end's draw while off is part of the idle figure.

Blocks and model
----------------

The blocks bench (``signoff run``, bench ``blocks``, or ``make blocks CORNER=...``) calibrates as the
lane does, then measures the transistor driver and the assembled lane in idle, and runs the model.

.. list-table:: Blocks bench, extracted slice and model (``make check`` run by hand of 425e35b's design)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - De-emphasis range, first w_post at or over 8 dB (extracted)
     - 8.20 dB at 40
     - 8.11 dB at 40
     - 8.54 dB at 40
     - 8 dB
   * - Largest de-emphasis step up to it (extracted)
     - 0.76 dB
     - 0.49 dB
     - 1.13 dB
     - 1.5 dB
   * - De-emphasis reach, every step up to it within 1.5 dB (extracted)
     - 12.53 dB at 49
     - 13.05 dB at 51, the bank's top
     - 13.38 dB at 50
     -
   * - Return loss to 1.25 GHz, two extracted slices with 200 fF, the least of the states
     - 12.24 dB
     - 12.68 dB
     - 12.14 dB
     - 12 dB
   * - Run of equal bits at the trained w_post: return loss, differential impedance at 10 MHz
     - 12.24 dB, 116.45 Ω
     - 12.68 dB, 115.81 Ω
     - 12.14 dB, 114.67 Ω
     -
   * - Run of equal bits at the range's w_post
     - 12.32 dB, 115.36 Ω
     - 12.86 dB, 114.33 Ω
     - 12.19 dB, 114.54 Ω
     -
   * - Transition bit at the trained w_post
     - 13.38 dB, 98.78 Ω
     - 13.96 dB, 98.55 Ω
     - 13.20 dB, 97.96 Ω
     -
   * - Transition bit at the range's w_post
     - 13.38 dB, 98.78 Ω
     - 13.97 dB, 98.61 Ω
     - 13.20 dB, 97.83 Ω
     -
   * - No taps
     - 13.39 dB, 98.93 Ω
     - 13.97 dB, 98.61 Ω
     - 13.20 dB, 97.96 Ω
     -
   * - Idle power, lane with enable drivers, zcal front end and ZQ resistor: core pair, driver pair, routed logic
     - 0.307 mW: 0.131, 0.008, 0.168 mW
     - not run
     - not run
     - 0.5 mW at tt
   * - Driver source resistance and pad capacitance in the model
     - 50.28 Ω, 915 fF
     - 50.18 Ω, 840 fF
     - 49.82 Ω, 940 fF
     -
   * - Taps at 14 dB, w_pre / w_post (model)
     - 0 / 44
     - 0 / 45
     - 0 / 43
     -
   * - Statistical eye at 14 dB, BER 1e-12 (model)
     - 239.5 mV, 0.825 UI
     - 224.7 mV, 0.831 UI
     - 257.8 mV, 0.827 UI
     - 40 mV, 0.35 UI
   * - Taps at 16 dB, w_pre / w_post (model)
     - 0 / 46
     - 0 / 47
     - 0 / 46
     -
   * - Statistical eye at 16 dB, BER 1e-12 (model)
     - 194.2 mV, 0.811 UI
     - 180.0 mV, 0.815 UI
     - 204.9 mV, 0.811 UI
     - open, stretch
   * - CPU, ngspice and Python
     - 127 + 8 s
     - 77 + 7 s
     - 64 + 8 s
     -

After the codes are found, the bench runs its de-emphasis decks, the model and at tt the idle run
side by side, and then the return loss in each state of the data, with at most three ngspice runs at
once, each in a folder of its own.

The return loss is read on two extracted slices with the calibrated codes and the channel's 200 fF
on each pad, from 10 MHz to 1.25 GHz on a linear sweep that ends at the band's top, against 100 Ω.
Each pad is held at the DC level that the far-end termination gives it, through 50 Ω to a common
node behind 1 H chokes, so that the AC test current sees the driver alone. The states are the ones
that the data puts the driver in: a run of equal bits, where the pre and post taps pull against the
main tap, and a transition bit, where they agree, each at the trained taps and at the first w_post
of the de-emphasis range, and no taps. A run of zeros is a run of ones with the slices swapped. The
row takes the least state, the run at the trained w_post at every corner, where the post bank's
stacks carry the most voltage and read the highest small-signal resistance. The bench prints each
state's figure and the differential impedance at 10 MHz.

The de-emphasis is read from driver DC operating points into the matched load, with the enables that
the 128ths map gives at the calibrated codes, one ``op`` a point with ``.option gminsteps=0
noopiter`` so that ngspice goes straight to source stepping. Register values that round to the same
bank counts share one simulation. ``deemph_range_db`` is the first w_post at or above 8 dB and
``deemph_step_db`` the largest step either way up to it, the rows' figures. ``deemph_reach_db`` is the
largest de-emphasis reached while you walk the ladder up from w_post = 0 with no step between
neighbouring register values above 1.5 dB. The bench simulates a little past the first nominal step
over 1.5 dB and adds settings four at a time while the simulated walk has not stopped. It prints the
whole ladder, and says so when the walk runs to the bank's top, as at slow. At tt the walk stops
below w_post = 51 (a 1.57 dB step) and at fast below w_post = 53 (2.48 dB). The method agrees with the earlier ``dc`` sweeps of each setting within
0.0008 dB on all 118 settings compared at the three corners.

Idle holds every driver enable off, ``clk_en``, ``cal_en`` and ``vref_en`` low, and the bench clocks
running, and starts the retiming cell in the state that idle holds; the power is averaged over one
312.5 MHz period after the operating point. Idle is simulated at tt only, where the row is set. The
retiming cell stops the 1.25 GHz domain in idle (Clock gate), and the 312.5 MHz and 625 MHz
buffers' enable latches, the cell's 312.5 MHz flop and its gate latch keep their clocks. The
extracted serializer alone draws 61 µW in idle at tt, of which holding each clock low takes away
25 µW (312.5 MHz), 24 µW (625 MHz) and 13 µW (1.25 GHz), against 254 µW and 211 µW on the 1.25 GHz
clock before the domain stopped (runs by hand). ``idle_mw`` adds the routed logic's idle power from
OpenSTA (see Routed logic). The bench no longer runs the die-pad slice, which the slice configuration measures, nor the
model's eye of the lane's own bits, which the lane bench reads.

The model is a Thevenin source per tap, from one transistor transient of the corner's driver side at
the calibrated codes, behind the driver's source resistance and pad capacitance, through the scikit-rf
channel into the 100 Ω bench receiver. Its statistical eye assumes 1 ps rms random jitter and 1 mV rms
noise at the receiver and is read at a BER of 1e-12, so its eye is an estimate. ``doc/bathtub.png``
shows the tt bathtubs at 14 and 16 dB, from the schematic driver before the slice was drawn. The
``slice`` bench of ``signoff/slice.toml`` gives the return loss of two extracted slices with the codes
of a DC sweep of the slice, in the state with no taps and in a run and a transition bit at the first
w_post whose de-emphasis with ideal units reaches 8 dB (40 at each corner), because it runs neither
the model nor the de-emphasis decks. The run is the least state: 12.30, 12.82 and 12.15 dB at tt,
slow and fast, n_pu / n_pd 108 / 108, 155 / 158 and 75 / 80 (the ``make check`` run by hand of
425e35b's design).
The de-emphasis step runs under KLU, because every setting's operating point needs gmin stepping on
the extracted slice.

Logic
-----

The logic bench (``signoff run``, bench ``logic``, or ``make logic``) runs ``tx_core`` in Icarus with a
behavioural replica and comparator that read replica tables, and a modelled lane that returns the
serialized words to the checker after a fixed latency. The modelled lane inverts a word when the
enables could not carry a long run: in a run of ones the P pad's level has the sign of the pull-up
main quarter-units less the pull-down post and pre quarter-units, and in a run of zeros of the
pull-down main less the pull-up post and pre, and either must be positive.

.. list-table:: Logic bench, Icarus on the model (``make check`` run by hand of 425e35b's design, replica tables of the reworked segment)
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Self-check failures (37 calibration cases, one whole scenario, the ramp, 6 idle cases and 22 stepper cases)
     - 0
     - 0
   * - Reference outside the range ends in the time-out flag
     - 1
     - 1
   * - Unknown output bits after reset
     - 0
     - 0
   * - Word clocks from wake to four locked, error-free words
     - 16
     - 64
   * - Code bits lost over idle
     - 0
     - 0
   * - Temperature ramp: words checked / bit errors / code steps
     - 16002 / 0 / 84
     - 0 errors
   * - Idle in the middle of a search (6 cases): codes lost / flags / wake
     - 0 / 0 / 16 word clocks
     - 
   * - Word clocks of a tracking search, median / longest (cal_en high)
     - 144 (72) / 232 (116)
     - 
   * - Enable monitor: word changes / code steps / faults (unmapped word, group on without its
       pre-driver a word clock earlier, pre-driver off too soon, ``en_load`` off a change)
     - 142 / 130 / 0
     - 0 faults
   * - CPU
     - 8 s
     - 

The calibration cases put the balance at codes 6, 64, 104, 168 and 186, with comparator offsets of 0,
±0.4, ±4 and ±9 steps at both supply ends, and five cases must flag: references of 10 Ω and 20 kΩ, a
pull-down beyond the range and a 60-step offset that meets the 1024-clock watchdog. Each code takes
eight word clocks, so the longest legal search is about 808 word clocks a node. The scenario covers
reset, calibration, PRBS7, idle, wake, a recalibration on a table drifted by 11% (the FFE registers
kept, the codes stepped with the driver on, every enable change straight to the new word), tap
writes while PRBS7 runs (w_post up by one and back, and across the main carry at N 116), payload
words, PRBS31, a recalibration on an out-of-range reference (flagged, no step), and a wake with the
driver disabled, which must report no wake. ``vref_en`` must be low outside searches. An enable
monitor fails on any inner-enable word that is not the map of a (codes, taps) set the logic held,
on a group turned on without its pre-driver enabled a word clock earlier, on a pre-driver turned off
before the word clock after its group, and on ``en_load`` high in a word clock without a change or
low in one with a change. 22 stepper cases add the main and post carries both ways, the pull-down
code alone, walks of 8 steps, tap writes across the main carry, and a tap write 0 to 5 word clocks
into a main-carry step, both ways.

The ramp switches replica tables of the tt process at -40, -20, 0, 20, 40, 60, 80, 100 and 125 °C
up and back down while PRBS7 runs, with the tracking interval cut to 400 word clocks. The tables
come from replica DC runs at each temperature with ideal comparator thresholds and a 4 mV offset
(``make ramp-tables``, committed under ``tests/cases/ramp/``). After every switch the codes settled
on the table's target (94 / 98 at -40 °C, 120 / 127 at 125 °C), the ramp crossed the main carry
(pull-up 97 and 98) and the post carry (99 and 100) both ways, and the enables were never all off.
The idle cases enter idle at three points of a pull-up search and three of a pull-down search, hold
it for 1100 word clocks, past the 1024-clock watchdog, and wake onto a table at another temperature.
``doc/training_trace.png`` shows one calibration with a 4-step offset. Yosys reads the RTL with
``read_slang`` and no warning, and its generic synthesis (Yosys ``synth``) gives 2704 cells with 334
flip-flops and two clock-gate latches. The checker's zero-run count was rewritten for the flow's
timing (see the design notes), which took the count down from 3022, and the logic bench gives the
same figures with it.

Routed logic
~~~~~~~~~~~~

``make flow`` (``flow/run.sh``) takes ``tx_core`` through the kit's stock OpenROAD flow for
ihp-sg13g2 with the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty, a 5% derate
(``set_timing_derate -early 0.95 -late 1.05``) and a fixed seed, and then times each corner in an
OpenSTA session of its own on the routed netlist and the flow's SPEF (``flow/corners.tcl``). The
``flow`` bench (``bench/flow.py``) reads the flow's own reports and fails when one or a section of it
is missing. ``flow/tx_core.sdc`` holds the constraints:

- ``clk312`` at 3.2 ns on its port, and the 156.25 MHz word clock generated on the divider's output.
  Both gated clocks are timed through their gates, and no register is left without a clock.
- d8 is launched on the falling edge of ``clk312`` and must arrive by 1.22 ns after it, the latest
  launch that leaves the first level 20% of its 3.2 ns UI as setup at slow in the serializer bench
  (10 fF of load for the first latch's input and its wire).
- ``clk_en`` must arrive 0.3 ns before the ``clk312`` rising edge after its word clock edge, where
  the retiming cell takes it (up to 0.1 ns of the cell's setup at slow, the rest for the wire).
- ``en_pu_b``, ``en_pd`` and ``en_load`` are timed the same way to the lane's enable flops and the
  latch of their clock gate, with 3 fF of input and 6.6 fF of wire.
- The other outputs, ``pre_en`` among them, and the register bus, payload, ``rx_word`` and
  ``cmp_out`` inputs get 20% of the word period on the word clock.

.. list-table:: Routed tx_core, ``signoff sim signoff/buckle_tx.toml flow``
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Detailed-route violations
     - 0
     - 0
   * - Worst setup slack, slow / fast
     - 0.164 / 0.700 ns
     - 0
   * - Worst hold slack, slow / fast
     - 0.138 / 0.059 ns
     - 0
   * - d8 arrival after the ``clk312`` falling edge, earliest (fast) / latest (slow)
     - 0.367 / 0.979 ns
     - 1.22 ns
   * - ``clk_en`` arrival after its ``clk312`` edge, latest at fast / slow
     - 1.145 / 2.736 ns
     - 2.9 ns
   * - ``en_pu_b`` and ``en_pd`` arrival, earliest / latest at slow (at fast)
     - 2.300 / 2.678 ns (0.957 / 1.115 ns)
     - 2.9 ns
   * - ``en_load`` arrival, earliest / latest at slow
     - 2.349 / 2.605 ns
     - 2.9 ns
   * - ``pre_en`` arrival, earliest / latest at slow
     - 2.352 / 2.642 ns
     - 2.9 ns
   * - Setup slack of the stepper's plan path at slow, into the map's first register / into the mapped word
     - 1.098 / 3.075 ns (OpenSTA query by hand)
     - 0.1 ns
   * - Standard cells (fill cells left out) / their area
     - 4847 / 71177 µm²
     - 
   * - Core / die area
     - 152497 / 182645 µm²
     - 
   * - Idle power at tt (OpenSTA, typical Liberty), leakage included
     - 0.167 mW (0.0009 mW)
     - 
   * - Running power at tt (OpenSTA, PRBS activity set by hand), see Tracking
     - 7.99 mW
     - 
   * - CPU of ``make flow``
     - 991 s on four threads, beside the tests and other runs
     - 900 s plan budget

The idle power is OpenSTA's ``report_power`` on the routed netlist and SPEF with the typical Liberty
(1.20 V, 25 °C): ``clk312`` and the divider run, both clock gates are off, every input is still, and
the registers behind the gates hold the zero word (``flow/idle_power.tcl``). It is an estimate from
activities, not a simulation, and the blocks bench adds it to ``idle_mw`` at every corner. The
logic's share misses the plan's 0.05 mW (see the design notes). The flow's figures repeated exactly
from run to run and between two and eight threads in earlier runs. ``make flow`` uses at most four
threads.

The figures come from ``make flow`` and the flow bench in the CI run of commit 3c10aec, where the
SDC first timed ``pre_en`` like the enables. The stepper's plan path had 0.006 ns of setup slack
at slow before its map was registered halfway. The routed d8 window (0.367 to 0.979 ns) lies inside the one that ``make d8-window``
drove before the tracking logic was routed. That run drove d8 at both ends of the window then routed at
slow and fast (71 bits a tap in each run, with the bench's ``sg13g2_buf_4`` adding its own delay on
top):

.. list-table:: d8 at the ends of the routed window, schematic serializer, 71 bits a tap
   :header-rows: 1

   * - Corner, d8 launch after the falling edge
     - Errors (main, pre, post)
     - Setup / hold at 312.5 MHz (share of 3.2 ns)
     - CPU
   * - slow, 0.373 ns
     - 0
     - 0.467 / 0.529
     - 192 s
   * - slow, 1.027 ns
     - 0
     - 0.263 / 0.733
     - 186 s
   * - fast, 0.373 ns
     - 0
     - 0.427 / 0.571
     - 244 s
   * - fast, 1.027 ns
     - 0
     - 0.222 / 0.775
     - 248 s

Serializer
----------

``make serializer CORNER=...`` runs the serializer with its clock buffers, the bench clocks and d8
sources, and 60 fF on each of its six outputs, on the extraction once ``make layout`` has built it.
The bench reads its timing boundaries from the schematic (``levels/serializer.spice`` with
``levels/mux2.spice``) and times each on the nets that the extraction labels. A data edge departs at
10% of vdd and settles at 90% (a falling edge the other way round), and clock edges are taken at
half vdd at each latch or select. Open delay latches and the long-channel pair are delays, so a
boundary is traced through them to the latch that launches its data.

* A latch that captures data from a select or a bench source (d8 at 312.5 MHz, s0 to s3 at 625 MHz,
  e and o at 1.25 GHz) must see the data settle before it closes and hold until after it has
  closed, as a share of that level's data UI (3.2, 1.6 and 0.8 ns). These are ``setup_312_ui`` to
  ``hold_1g25_ui``.
* A latch behind a latch of the other phase must see its data settle before it opens, so that its
  output follows the clock, as a share of half its clock period, and hold until after it has
  closed, as a share of the line's 400 ps UI (``setup_xedds_ui``, named after the latch).
* Each latch output into a select must settle before the select's phase opens, as a share of half
  the select's clock period, and hold until after it has closed, as a share of the line's UI
  (``setup_mainbb_select_ui``).

A hold is a race of gate delays against one clock edge, which does not grow with the clock's
period, so every hold past the capture latches is judged in the line's UI (the design notes give
the case that a hold in half the 312.5 MHz period cannot meet). The latches' own setup and hold
times are not subtracted. The paths from a flip-flop into the latch after it hold by their
clock-to-output delay and wire, so their hold is given in ps as well (``hold_flop_312_ps`` and the
like). ``margin_ui`` is the smallest of all these.

``signoff run signoff/serializer.toml`` signs off the extracted serializer. Its bench runs two
decks at each corner, with d8 launched at the earliest and at the latest arrival that the logic's
SDC allows (0 and 1.22 ns after the ck312 falling edge), 10 words each. Its row
``serializer_margin`` takes the smallest margin at any boundary over both, and the rows
``serializer_skew`` and ``serializer_dcd`` the larger skew and duty-cycle error of the two. The skew
pairs every half-vdd crossing of each tap's true output with the nearest crossing of its complement,
and the duty-cycle error compares the high times of c1g25 and c1g25b at the final mux2 with half the
1.25 GHz period. The figures of the drawn serializer are in the section of that name. The table
below is of the schematic before it was drawn, run while the bench read only the mux2 inputs at 50%
crossings, with mux2 levels that this release no longer has.

.. list-table:: Serializer, schematic, before it was drawn (48 words, 351 bits a tap, run beside the lane runs of 3c10aec's tree)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Errors on main, pre and post
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Setup / hold at 312.5 MHz (share of 3.2 ns)
     - 0.559 / 0.437
     - 0.583 / 0.412
     - 0.543 / 0.454
   * - Setup / hold at 625 MHz (share of 1.6 ns)
     - 0.399 / 0.591
     - 0.358 / 0.627
     - 0.422 / 0.569
   * - Setup / hold at 1.25 GHz and the Ed/Od inputs (share of 0.8 ns)
     - 0.320 / 0.653
     - 0.246 / 0.720
     - 0.365 / 0.617
   * - Hold of the flip-flop paths into the final mux2
     - 268.4 ps (0.336 UI)
     - 381.3 ps (0.477 UI)
     - 192.4 ps (0.241 UI)
   * - Hold of the b flip-flop to b latch paths at 625 MHz
     - 420.8 ps (0.263 UI)
     - 607.8 ps (0.380 UI)
     - 299.5 ps (0.187 UI)
   * - Hold of the b flip-flop to b latch paths at 312.5 MHz
     - 855.4 ps (0.267 UI)
     - 1273.4 ps (0.398 UI)
     - 608.6 ps (0.190 UI)
   * - Duty-cycle error of the 1.25 GHz clock at the final mux2
     - 8.8 ps
     - 5.5 ps
     - 2.7 ps
   * - Duty-cycle error of the bench clock
     - 8.3 ps
     - 8.4 ps
     - 5.0 ps
   * - P to N skew at the serializer outputs
     - 6.3 ps
     - 10.1 ps
     - 9.1 ps
   * - 10-90% edge into 60 fF
     - 47.2 ps
     - 66.1 ps
     - 42.6 ps
   * - Core power at 2.5 Gb/s
     - 2.63 mW
     - 2.32 mW
     - 3.00 mW
   * - CPU time
     - 735 s
     - 651 s
     - 843 s

Every hold is at least 0.15 of its path's UI, the plan's budget.

Clock gate
~~~~~~~~~~

Each clock buffer latches its enable while its own clock is low, so it starts and stops on whole
pulses as long as the enable does not move while the latch closes. The latches close on rising edges
of the three clocks, and every one of those is a rising edge of the 1.25 GHz clock. The routed
logic's ``clk_en`` arrives 1.05 to 2.82 ns after its word clock edge, across several of them, so a
retiming cell (``cells/en_retime.spice``) beside the clock buffers takes it first. Its first flop
samples ``clk_en`` on the rising edge of the free 312.5 MHz clock, and the SDC times ``clk_en`` to
that edge (0.3 ns of setup). Two flops on falling edges of the 1.25 GHz clock follow, so the
retimed enable moves a quarter period away from any closing latch. The second of them gives a first
flop that settles late a whole 1.25 GHz period.

In idle the cell stops the whole 1.25 GHz domain: its own two flops, the clock delay and with it the
1.25 GHz clock buffer's enable latch. A gate latch holds ``en1g25`` high while the first flop's
output or the third flop's master holds a one, so the domain runs until the low of ``clk_en`` has
reached the last flop. ``en1g25`` gates the flops' local clock in the cell and, on its own track
across the block, the first stage of the clock delay (``cells/clkdelay.spice``), which takes the
free 1.25 GHz clock. The latch opens only while the 1.25 GHz and 625 MHz clocks are both low, in the
second low phase of the 1.25 GHz clock after the sampling edge, so ``en1g25`` moves only while the
clock it gates is low, and a first flop that a late ``clk_en`` left undecided has most of 1.6 ns to
settle before the latch closes. The domain restarts two 1.25 GHz periods after the sampling edge.
The retimed enable therefore falls about 1.3 ns and rises about 2.95 ns after the sampling edge,
each a quarter period before a closing latch. The gated clocks stop 1.6 ns (1.25 GHz and 625 MHz)
and 3.2 ns (312.5 MHz) after the sampling edge and all start 3.2 ns after it.

This holds for the schematic cells at every corner and for the drawn serializer at tt. On the drawn
serializer at slow, the retiming cell fails to pass a falling ``clk_en``. Its gated 1.25 GHz clock
pair does not swing fully under the drawn wire, so the gated clocks keep running in idle and after
power-up. The driver still turns off in idle. Idle power is specified at tt.

``make clock-gate CORNER=...`` (``bench/clock_gate.py``) drives the clock buffers alone, with
``clk_en`` switched straight into them while the clocks are high. In the runs of the latched gate
before the retiming cell existed it gave no runt at tt, slow, fast and fast_hot (narrowest pulse 385.9
to 398.3 ps, 15 to 31 CPU s a run), where a plain AND gate of the first design cut 8 to 10 runts. In
idle the 312.5 MHz and 625 MHz buffers' enable latches, the cell's 312.5 MHz flop and its gate
latch keep their clocks.

The ``transitions`` bench sweeps ``clk_en`` across the sampling edge. Each trial switches it off and,
one 312.5 MHz period later, on again, at the same offset from the edge, into one retiming cell, the
clock delay and the three clock buffers with their serializer loads on kit-buffered bench clocks,
the 1.25 GHz buffer behind the clock delay as in the serializer. Each copy starts with the cell
holding a high ``clk_en`` (``.ic``), because its latches have two operating points. A first pass runs
offsets from -160 to +80 ps at the source, 20 ps apart, in four decks side by side. Offsets after the
edge fall on the hold side of that edge, which then takes them one edge later. A second pass puts
three offsets 5 ps apart into each 20 ps step where either switch moved to the next edge, where the
first flop can go metastable. A switch counts as an error unless every one of the six outputs, the
cell's gated 1.25 GHz clock and the clock delay's output runs, stops once and runs again, with no runt (a pulse narrower than 80% of its half period or short of
10% and 90% of the supply) and no extra or missing pulse, and stops and starts after ``clk_en`` moves
and at most 6.8 ns later. So a gate that never stops fails.

.. list-table:: Clock gate sweep, schematic cells with the extracted serializer's wire, ``transitions`` bench's sweep run by hand
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``clock_gate_errors`` of ``clock_gate_switches`` (schematic cells; the drawn cell fails to stop at slow)
     - 0 of 38
     - 0 of 38
     - 0 of 38
   * - Offsets at the cell's pin
     - -153.2 to +89.7 ps
     - -154.1 to +90.3 ps
     - -154.2 to +86.4 ps
   * - First flop's decision at the pin, ``clk_en`` falling / rising (last offset taken on the edge,
       first taken on the next)
     - -23.2, -17.9 / -61.0, -56.1 ps
     - -27.0, -22.2 / -89.1, -84.0 ps
     - -14.7, -8.5 / -45.8, -40.6 ps
   * - Retimed enable after the sampling edge, falling (first flop settling late) / rising
     - 1.30 ns (2.10 ns, one offset) / 2.94 to 2.95 ns
     - 1.34 ns (2.14 ns, three offsets) / 3.00 ns
     - 1.27 ns (none seen) / 2.90 ns
   * - Smallest distance from a retimed edge to a closing latch
     - 252.4 ps
     - 198.6 ps
     - 293.6 ps
   * - Smallest distance from an ``en1g25`` edge to a rising edge of the 1.25 GHz clock
     - 224.4 ps
     - 139.4 ps
     - 272.6 ps
   * - CPU of the sweep
     - 165 s
     - 157 s
     - 192 s

Where the first flop settled late on a falling ``clk_en``, the retimed enable moved one 1.25 GHz
period later, still 240 ps from any closing latch. The rising ``clk_en`` nearest the first flop's
decision at slow (-89.1 ps) restarted the domain as the others did, because the gate latch opens only
1.2 ns after the sampling edge. The CI run of 3c10aec, before the domain stopped in idle, gave 0 of 38 at each corner,
a retimed enable 1.28 to 1.41 ns after the sampling edge (2.16 ns where the first flop settled late)
and 249.5, 192.8 and 291.1 ps from a closing latch.

As a check of the sweep itself, a copy of the project whose retiming cell drives its
output from ``clk_en`` through two inverters, with no flop, gave ``clock_gate_errors = 2`` at tt:
the trial 160 ps before the edge cut a runt or an extra pulse on all six outputs. That copy was run
by hand and is not a planted fault of the configuration, because each such fault would rerun the
whole ``transitions`` bench at three corners in CI.

The d8 window was swept with ``bench/serializer_bench.py --words 10 --d8-delay-ps D`` (71 bits a
tap), which launches each word D after the falling edge of the 312.5 MHz bench clock. The tree stays
error-free at every delay run. The setup left at the first level, as a share of the 3.2 ns period, is
given below. The stimulus launches within half a period (1.6 ns) of the falling edge, and 1.55 ns was
the latest delay run, so the late limit of the window was not reached at any corner. The early limit
was not swept. These runs predate the hold delay in the inner mux2 levels and the latched clock gate.
The routed logic's window (0.373 to 1.027 ns) ran error-free at both ends with the present tree (see
Routed logic).

The SDC holds d8 to the latest launch that leaves the first level 20% of its UI as setup at slow, a
guard above the 15% that the drawn serializer's row asks. Two runs at slow with the present tree and
the retiming cell (``python3 bench/serializer_bench.py --corner slow --words 10 --d8-delay-ps D``,
0 errors on each tap, 185 and 176 CPU s) left 0.2718 of the UI at 1.00 ns and 0.2090 at 1.20 ns, so
20% holds up to about 1.229 ns, and the SDC asks for d8 within 1.22 ns of the falling edge, where it
asked for 1.55 ns before.

.. list-table:: d8 launch delay, schematic, 71 bits a tap
   :header-rows: 1

   * - Launch delay
     - tt
     - slow
     - fast
   * - 1.00 ns
     - 0.248
     - 0.273
     - not run
   * - 1.30 ns
     - 0.155
     - 0.180
     - not run
   * - 1.45 ns
     - 0.108
     - 0.133
     - not run
   * - 1.55 ns
     - 0.077
     - 0.102
     - 0.061

Driver
------

Each unit segment (``seg``) is a stacked inverter with its rsil between the inner drains and the pad.
The rsil (0.5 by 60 µm) takes 62% of the unit's 1.34 kΩ at mid-swing at tt, the enables (XP2 5.4 µm,
XN2 2.1 µm) most of the rest, and the data devices (XP1 32.4 µm, XN1 12.6 µm, twelve fingers each) six
times the enables' width take little. The stack's small-signal resistance then stays near its
large-signal one when the post tap pulls against the main tap in a run of equal bits. The half and
quarter cells take the same 60 µm rsil with weaker stacks, so that they hang one unit's resistor on
the pad and not two or four. At tt their resistance at mid-swing is 1.99 and 4.07 units on the
pull-down and 2.00 and 4.00 on the pull-up, and over the corners 1.96 to 2.07 and 3.84 to 4.32 units
(a schematic deck of the three cells by hand). The post and pre banks use the same cells as the main bank.

``make driver CORNER=...`` finds the codes of one driver side with its pad from a DC sweep at
mid-swing (not by calibration), measures the die-pad capacitance with every group disabled, works out
the de-emphasis reach from the bank counts with the 128ths map, and drives 50 Ω to VDD/2 at 2.5 Gb/s
from a kit buffer cell. The figures come from ``python3 bench/driver_bench.py`` at each corner after
the pre-driver's first stage was rebalanced.

.. list-table:: Driver side, schematic, with the segment before its rework (41 µm rsil, 45% of the unit)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - N_pu / N_pd (quarter units)
     - 104 / 105
     - 148 / 153
     - 72 / 79
   * - Z_pu / Z_pd at the found codes
     - 50.04 / 50.14 Ω
     - 49.88 / 49.96 Ω
     - 49.83 / 50.15 Ω
   * - R_unit pull-up / pull-down
     - 1301 / 1316 Ω
     - 1846 / 1911 Ω
     - 897 / 991 Ω
   * - Die-pad capacitance
     - 772.7 fF
     - 791.9 fF
     - 755.0 fF
   * - De-emphasis reach / largest step up to 8 dB, from the bank counts
     - 8.17 / 0.83 dB
     - 8.44 / 0.60 dB
     - 8.13 / 1.16 dB
   * - Pad rise / fall (10-90%) into 50 Ω
     - 52.3 / 56.6 ps
     - 58.2 / 64.0 ps
     - 48.8 / 52.0 ps
   * - Data to sigb delay of the pre-driver
     - 224.6 ps
     - 314.7 ps
     - 167.9 ps

Each bank input is one tap buffer, which loads the serializer output with 25.4 fF at tt (24.1 fF at
slow, 26.8 fF at fast). Without it the pre-drivers loaded the main bank input with 223 fF.

``make drift`` calibrates at -40 °C the way the lane does (replica table from transistor runs, then
the RTL's search) at the tt, slow and fast processes, each with its corner's supply and models, and
then holds those codes at 27 and 125 °C, or takes the codes that the same calibration finds there,
which is where tracking steps them. The driver side is the extracted slice. It also trains the taps
on the model at the corner's own temperature (0 / 44, 0 / 45 and 0 / 43, as the lane), and writes
the codes at the three temperatures and the taps of each process into ``bench/code_range.json``,
from which the ``transitions`` bench takes each process's range.

.. list-table:: Impedance over temperature, codes held and tracked (``make drift`` by hand of ea1aec1's design, extracted slice)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Codes from the calibration at -40 °C, N_pu / N_pd
     - 93 / 96
     - 112 / 116
     - 75 / 81
   * - Z_pu / Z_pd at -40 °C
     - 50.17 / 49.62 Ω
     - 51.13 / 50.98 Ω
     - 50.09 / 49.55 Ω
   * - Held at 27 °C
     - 58.50 / 56.72 Ω
     - 58.93 / 56.60 Ω
     - 58.77 / 57.79 Ω
   * - Tracked at 27 °C (codes)
     - 50.50 / 50.05 Ω (108 / 109)
     - 50.62 / 50.34 Ω (131 / 131)
     - 50.38 / 49.88 Ω (88 / 94)
   * - Held at 125 °C
     - 70.23 / 70.14 Ω
     - 69.66 / 68.34 Ω
     - 71.12 / 72.29 Ω
   * - Tracked at 125 °C (codes)
     - 50.05 / 50.01 Ω (131 / 135)
     - 50.26 / 50.10 Ω (156 / 159)
     - 50.22 / 50.32 Ω (107 / 117)
   * - CPU, with the tap training
     - 52 s
     - 53 s
     - 52 s

Held codes leave ±10% by 27 °C and reach +34 to +46% at 125 °C, more than the +21 to +36% of the
segment before its rework, because the rsil's 3100 ppm/K now moves 62% of the unit. Tracked, the
impedance stays within 49.9 to 50.6 Ω. These calibrations run with quiet supplies, as the lane's
does, and the tt codes at 27 °C (108 / 109) are the lane's own. The codes hold the impedance at the
supply of the last search. A supply that moves afterwards moves the impedance with it until the
next search.

The decap leaf (25 pF next to the supply, 75 pF behind about 4 Ω of rsil) gives 90.6, 85.8 and
95.2 pF and a supply Q of 0.90, 1.17 and 1.09 at tt, slow and fast with 0.5 nH, and 18.8, 20.6 and
17.1 mV of droop on a 0.5 pC step in 30 ps, from the decap deck of the driver bench. The driver bench
takes 165, 173 and 162 CPU seconds at tt, slow and fast.

Crossed corners
---------------

``make crossed`` runs the shortest bench of each block (driver, serializer with 10 words, one zcal
sample without mismatch, blocks) once at four crossings that the specification's ranges allow:
ss at 1.14 V and -40 °C, ff at 1.14 V and 125 °C, ss MOS with best-case passives, and ff MOS with
worst-case passives. ``doc/crossed_corners.rst`` records every figure, from the schematic. 15 of the
16 runs met every judged figure. The serializer at ff, 1.14 V and 125 °C had a 13.2 ps duty-cycle
error on the 1.25 GHz clock at the final mux2, against the 10 ps plan budget. With the latched clock
gate a rerun of that crossing gives 7.9 ps. The other crossings were not rerun with the new clock
buffer. The lane itself ran at fast_hot only inside the current-density bench (see Drawn slice),
with no error at the pads.

Channel
-------

The channel is a pair of uncoupled 50 Ω RLGC ladders (ten sections with skin-effect and dielectric
branches) behind a lossless T line of 0.75 ns, with 200 fF at each end. Its differential loss is
14.00 dB at 1.25 GHz (16.08 dB for the stretch variant), from the scikit-rf network built from the
same element values (``python3 -m buckle.channel``). The ngspice pulse response of the SPICE ladder
agrees with the FFT of S21 to 1e-5 of the peak (``tests/test_channel.py``). ``doc/channel_loss.png``
shows the loss and the pulse responses. The channel is the project's own model, and no compliance with
a standard is claimed.

Drawn slice
-----------

``layout/slice.py`` draws one driver side with its bondpad and ESD diodes as one block with
``klayout.db``, the kit's PCells (nmos, pmos, rsil, ntap1, ptap1) and the kit's ``bondpad``,
``diodevdd_2kv`` and ``diodevss_2kv`` cells. Two rows of columns are mirrored about the pad bus.
Each column holds a pre-driver in the vdd well, its segment's NMOS and PMOS stacks with the enables
at the column's left edge beside the drain vertical, and the segment's rsil in a band above them,
which every rsil ends at the top of. The copies of a group share their inner nets, and the leaf
cells carry a group's count as ``copies`` on each device's m, which LVS and the extraction check both
read as parallel devices. Each rsil head reaches the 16 µm TopMetal2 bus through a stack of its own,
two cuts square up to Metal4 and as wide on Metal5 and TopMetal1 as one TopVia1 and one TopVia2
need, and the bus passes the two ESD cells on its way to the bondpad. A strap of every metal along
the heads and a TopMetal1 bus under the TopMetal2 one held about a third of the pad net's wiring
and are not drawn. The vddq rail is open on every metal for 0.7 µm either side of each drain
vertical, whose wiring it held a third of. Every supply has
a via stack to Metal4 in each column under its own top-metal straps. The TopMetal1 straps lie 2 µm
apart over each row; the TopMetal2 straps keep the kit's recommended 5 µm beside a line wider than
5 µm over a run of more than 50 µm (TM2.bR), so the vssq and vddq ones sit 2.4 and 5.4 µm further
from the row's edge than their TopMetal1 straps, the vddq one over the rsil's drain ends, and the vss
one is 8.4 µm wide against 12 µm on TopMetal1. Each bank spine is 1 µm of
Metal4, and each shared pre-driver net runs one group-long track beside the devices. Only the driver ground taps the substrate, so the NMOS bodies of the pre-drivers and tap
buffers sit on vssq. ``doc/slice_layout.png`` shows the layout (``make layout-plot``).

.. list-table:: Drawn slice (``make layout`` and ``signoff run signoff/slice.toml`` in the ``make check`` run by hand of 425e35b's design)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Size
     - 528.8 x 212.9 µm, 112603 µm² in LVS's count
     - 
   * - DRC, kit's KLayout deck
     - no violation
     - none
   * - TopMetal2 space beside a line wider than 5 µm over a run of more than 50 µm (TM2.bR, read by
       ``layout/rules.py``, because the kit deck's step reports no place on straps 2 µm apart)
     - no place; the nearest TopMetal2 straps are 5.0 µm apart
     - 5 µm
   * - LVS
     - 235 devices and 59 ports match (each pre-driver lost its six decode devices, and 17 ``preen`` pins were added)
     - match
   * - Pad bus, farthest rsil head to the bondpad
     - 0.290 Ω
     - 0.5 Ω
   * - One rsil head's stack, in series with its own unit (not simulated)
     - 12.3 Ω, 0.9% of a unit
     - 13 Ω
   * - vddq / vssq rail, port to farthest column
     - 0.489 / 0.428 Ω
     - 0.5 Ω
   * - vdd / vss rail, port to farthest column
     - 0.427 / 0.485 Ω
     - 0.5 Ω
   * - Bank spines main / post / pre (not simulated)
     - 33.2 / 25.2 / 7.2 Ω
     - 
   * - Extracted wiring capacitance, all nets
     - 5790 fF
     - 
   * - Pad net's own wiring
     - 176 fF
     - 
   * - Die-pad capacitance, every group off, tt / slow / fast
     - 1177 / 1224 / 1128 fF
     - 0.8 pF plan budget

The resistances come from the drawn metal and the kit's sheet and via values, and the script fails
when the bus or a rail exceeds 0.5 Ω, or a head's stack 13 Ω. ``layout/extract.py`` makes the extraction that every bench
simulates. Magic extracts the flattened slice with capacitance only. The script takes out what
Magic made of the ESD cells and places the kit's ``diodevdd_2kv`` and ``diodevss_2kv`` on the nets that
their pins reach. It merges parallel transistors (3307 devices from Magic to 235 in all) and gives parallel rsil of one
size a count. Nets that only capacitors reach (the rsil bodies) are replaced by the equal mesh of
capacitors between their neighbours. Each capacitor keeps its typical value and takes the kit's
capacitance corner factor as its multiplier (``m={cap_cpara}``), so the wiring is 0.9, 1.0 and 1.1
times typical in the kit's bcs, typ and wcs sections, as the kit's own capacitors are. The pad bus
and the four rail resistances go in series at their ports. signoff checks that this netlist matches
the schematic and holds at least half of the capacitance that Magic finds. The spines and the wires
inside the slice carry no resistance in the simulation.

A planted layout fault (``tests/faults/layout_rsil_half.patch``) draws the quarter segment's rsil at
half its length, and LVS catches it. The two planted circuit faults carry their bug in the schematic
and the layout script alike, rebuild the layout, and are caught by the rows they aim at.

.. list-table:: Schematic slice (before it was drawn, with estimated wires) beside the first extracted slice, both with the segment before its rework
   :header-rows: 1

   * - Figure
     - tt, schematic / extracted
     - slow, schematic / extracted
     - fast, schematic / extracted
   * - PRBS7 errors of 127
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Far-end eye height
     - 285.5 / 285.4 mV
     - 269.1 / 264.4 mV
     - 309.4 / 303.1 mV
   * - Far-end eye width
     - 0.875 / 0.858 UI
     - 0.854 / 0.839 UI
     - 0.881 / 0.868 UI
   * - Energy per bit
     - 7.91 / 7.88 pJ
     - 8.28 / 7.73 pJ
     - 8.59 / 8.56 pJ
   * - Model error, height / width
     - 1.3 / 6.4%, 3.3 / 2.6%
     - 0.3 / 5.7%, 6.5 / 5.4%
     - 2.1 / 4.7%, 2.7 / 1.3%
   * - Return loss, two slices, no taps and no DC load on the pads, sweep ending at 1.19 GHz (a run of equal bits missed 12 dB)
     - 15.34 / 12.98 dB
     - 15.51 / 13.39 dB
     - 15.15 / 12.68 dB
   * - Die-pad capacitance
     - 772.7 / 1268.0 fF
     - 791.9 / 1275.2 fF
     - 755.0 / 1261.3 fF
   * - Pull-up impedance, 8 samples
     - 49.31–50.84 / 49.77–51.05 Ω
     - 49.45–51.16 / 49.94–50.94 Ω
     - 48.99–51.34 / 49.13–51.22 Ω
   * - Pull-down impedance, 8 samples
     - 48.24–50.74 / 49.47–51.80 Ω
     - 49.11–50.39 / 50.45–51.56 Ω
     - 48.31–51.14 / 49.20–52.84 Ω
   * - De-emphasis reach / largest step
     - 8.33 / 8.12 dB, 0.87 / 0.75 dB
     - 8.30 / 8.10 dB, 0.61 / 0.60 dB
     - 8.55 / 8.35 dB, 0.92 / 1.01 dB
   * - Idle power of the transistor lane, without the routed logic
     - 0.046 / 0.077 mW
     - 0.022 / 0.045 mW
     - 0.130 / 0.179 mW
   * - Model's statistical eye at 14 dB
     - 249.9 / 244.5 mV
     - 236.4 / 228.5 mV
     - 267.9 / 263.2 mV

The schematic figures come from the same benches run by ``signoff sim`` before the slice was drawn,
when the lane started with the driver on and sent 176 bits; the extracted ones from the runs in the
tables above. Since then the pre-driver's last stages were halved, the tap buffers sized to their
banks, the clock buffers given an enable latch, the inner mux2 levels a hold delay and the core pair
two more decaps, so the differences are not the drawing's alone. The drawn wiring adds about 0.5 pF
to the die pad, which costs 2.4 dB of return loss. The energy came back to the schematic's after the
pre-driver and tap-buffer changes (it was 9.54 pJ at tt on the first extraction). The impedance after
calibration moves up by up to 1.7 Ω: the replicas carry the slice's bus and rail resistance as wire
estimates, and the rest is the drawn resistors and devices that the replicas, still schematics, do
not share. The idle power rose with the two decaps and the clock buffers' enable latches.

Current density in the rsil resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/current_density.py`` reruns the lane at one corner by hand (calibration, taps, wake from
tx_core and the lane's own deck) and saves the body current of every rsil in both slices and in the
decaps. The current is the model's own ``ibody``, which is the current of one copy, so an instance
with m=16 is read as sixteen resistors in parallel. The bench places the 127 counted bits at the
pads as the lane does and gives, for each kind of resistor, the worst device's figures per µm of
drawn width: the mean over the counted bits, the mean of the magnitude, and the peak, both over the
counted bits and over the whole run from idle through wake. You run it with::

   python3 bench/current_density.py --corner fast --dir build/current_density/fast

It takes about 11 minutes of CPU at each corner (``make current-density CORNER=...``). It needs the
extracted slice and the routed logic's slow report, like the lane, and builds them when missing. fast_hot is one of the
crossings of ``buckle/kit.py`` (ff, 1.14 V, 125 °C, best-case resistors) and was run because the
kit rates electromigration at 105 °C.

.. list-table:: rsil current per copy, mA per µm of drawn width (P slice / N slice)
   :header-rows: 1

   * - Figure
     - tt
     - fast
     - fast_hot
   * - Codes n_pu / n_pd, w_post
     - 105 / 107, 46
     - 73 / 81, 44
     - 104 / 121, 44
   * - Segment rsil, mean over the counted bits
     - 0.327 / 0.332
     - 0.550 / 0.536
     - 0.396 / 0.407
   * - Segment rsil, mean magnitude
     - 0.735 / 0.735
     - 1.087 / 1.090
     - 0.673 / 0.676
   * - Segment rsil, peak over the counted bits
     - 1.046 / 1.052
     - 1.631 / 1.650
     - 1.047 / 1.049
   * - Segment rsil, peak over the whole run
     - 1.145 / 1.158
     - 1.642 / 1.650
     - 1.047 / 1.050
   * - Decap damping rsil, mean
     - 0.0003
     - 0.0006
     - 0.0013
   * - Decap damping rsil, mean magnitude
     - 0.072
     - 0.085
     - 0.067
   * - Decap damping rsil, peak
     - 0.219
     - 0.271
     - 0.206
   * - Segment mean against one contact (0.3 mA)
     - 54.5 / 55.4 %
     - 91.7 / 89.3 %
     - 65.9 / 67.8 %
   * - Segment mean magnitude against one contact
     - 122.4 / 122.5 %
     - 181.2 / 181.7 %
     - 112.2 / 112.6 %
   * - Decap mean magnitude against 29 contacts
     - 8.3 %
     - 9.7 %
     - 7.7 %
   * - PRBS7 errors at the pads
     - 0
     - 0
     - 0
   * - Lane CPU / bench CPU
     - 570 / 621 s
     - 653 / 723 s
     - 604 / 665 s

The worst segment devices are single units (``xr171``, ``xr245``) and the m=2 and m=8 groups. The
decap worst is always a driver-pair leaf (``xdecapq0``), whose 10 µm rsil carries up to 2.7 mA at fast.

Segments whose group has only one leg enabled carry a one-way current, because calibration sets
n_pu and n_pd apart (73 and 81 at fast), and their mean is about half their on-current. That mean
is the true DC figure. Segments with both legs enabled reverse their current with the data, so
their mean is close to zero and their mean magnitude is the larger figure.

The kit's open process specification gives no current density for the rsil body. Its rsil row says the maximum current is limited by the contacts, and
section 2.15 rates one contact at 0.3 mA for 11 years at 105 °C (the row's own reference to chapter 2.9 points at
Rhigh in the revision on this machine). The same table gives Metal1 1 mA/µm above 0.36 µm and 0.36 mA for
narrower lines. These ratings are DC. The specification gives no peak, rms or reversing-current
figure and no rating for a contact bar, and the kit's open layout rules carry no current rule at all. The kit's rsil cell draws one 0.36 x 0.16 µm contact bar at
each head once the width reaches 0.48 µm, so every 0.5 µm segment head in ``slice.gds`` has a single
bar. The bench counts a head as the square contacts that its width would hold at the cell's pitch,
one for 0.5 µm and 29 for 10 µm, which is conservative because the bar has 2.25 times the area of a
square contact.

Read against that rule at fast_hot, the one-way segment current uses 68% of one contact and the
decap uses under 8% of its head. Raising fast_hot's 1.14 V to 1.26 V would scale the segment current
by about 1.1 (not run), which gives about 75%. The reversing segment current exceeds one contact
only if it is counted at its full magnitude with no credit for the reversal, and only if the bar is
rated as one square contact. The fast corner's larger figures are taken at -40 °C, far below the
rating's temperature. The rsil model's own limit (below) is about 60,000 times the largest peak.

rsil model notices and singular matrices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rsil is the r3_cmc model, and neither its card nor the resistor corner file sets
``jmax`` or ``vmax``, so the model's defaults apply. ``jmax`` is 100 A per µm
of the model's width, which is the drawn width plus 20 nm (the card's 10 nm and the model's
``xw``). The model compares the body current of one copy against it at every evaluation, so the
check is instantaneous and applies at the operating point and in the transient alike. ``vmax`` is
9.9e9 V and is compared with the voltage from each internal end of the body (inside the end
resistances) to the rsil's third terminal (``bn``, which is vssq in the segments and vn in the
decaps). Driving one 0.5 µm rsil shows the limit. 10 kV gives 51 A (98 A/µm) and no notice, and
20 kV gives 56 A (108 A/µm) and notices, both at the operating point and in the transient.
``tests/test_current_density.py`` repeats this run.

Every jmax and vmax notice in the lane's logs precedes the initial transient solution, in CI's tt,
slow and fast logs and in the three runs above (13 / 272, 71 / 452 and 0 / 220 jmax / vmax notices
at tt, fast and fast_hot, none in any transient). They come from the operating point's Newton
iterations, in the first direct attempt and during gmin stepping, whose node voltages reach
tens of kilovolts (jmax) and gigavolts (vmax) before they converge. The converged operating point and the transient stay
more than four orders of magnitude below ``jmax``, so the notices say nothing about the circuit. Their
count changes with any change of the deck because it follows the iteration path.

The singular-matrix warning appears at the same two moments, just before gmin stepping starts and
as it completes, and the node it names changes from run to run. The nodes seen are the two inner
joints of one half-unit's three series rsil pieces in the P slice (``a_63870_25408`` and
``a_63630_19785``, reached only by rsil and wiring capacitance), the internal end node of a decap's
rsil (``xdecapq0.xr1.nr1#i2``), a pre-driver's NAND output (``a_71606_31032``) and the internal
noise node of a PSP transistor (``xm338``, ``xm156``). At iterates of tens of kilovolts the rsil's velocity
saturation flattens its current, so a node between two saturated pieces loses its only DC path.
PSP103's noise node has no DC path other than its own ``1/mig`` conductance, which becomes very
small at some biases. gmin stepping completes in every run. At fast the transient starts from rails at
1.26 V, idle controls at their levels and both pads at 1.152 V, and it ends with no PRBS error at
the pads.

Drawn serializer
----------------

``layout/serializer.py`` draws the serializer with its three clock buffers, the gated 1.25 GHz clock
delay and the ``clk_en`` retiming cell as one block with ``klayout.db`` and the kit's nmos and pmos
PCells. Each leaf (``latch``, ``latch_fast``, ``latch_pair``, ``inverter``, ``sel2``,
``sel2_small``, ``clkbuf``, ``clkdelay``, ``en_retime``) is drawn once, with its PMOS by the vdd
rail, its NMOS by the vss rail and its Metal2 tracks between them, and placed in five rows of
73.2 µm in all, mirrored in turn so that neighbouring rows share a rail. The 312.5 MHz mux2 sit in
the two rows nearest the d8 pins on the left, the 625 MHz level in the middle row, and the final
level in the top two rows, placed by its nets, with its outputs on the right. Leaves meet on Metal4
tracks over each row and Metal5 verticals between the rows. Each true and complement clock pair
takes two middle tracks of its rows with empty tracks between and beside them, the outputs of
different taps keep a free track between them, and ck625 enters on its buffer's row. Metal3 straps
at both ends of the rows carry vdd and vss. ``make layout-serializer`` builds and extracts it, and
``doc/serializer_layout.png`` shows it (``make layout-plot``).

The final level holds the Ed and Od flip-flops, three b latches, and the slaves of Edd and Odd,
whose masters are the main and pre b latches, nine ``latch_pair`` in all. A latch pair's two rails
each take one input rail through a clocked inverter and an output inverter of the same size and
load, and each tap's two selects take the two rails of the same latches through pass gates, so the
P and N outputs leave the same clock edge through the same stages.

.. list-table:: Drawn serializer (``make layout`` and ``signoff run signoff/serializer.toml``, by hand on ef3a5f8)
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 162.8 x 73.2 µm, 11925 µm²
   * - DRC, kit's KLayout deck
     - no violation
   * - LVS
     - 873 devices and 21 ports match
   * - Extracted wiring capacitance, all nets, typical
     - 1925 fF
   * - c312 / c312b wiring
     - 82.7 / 84.5 fF
   * - c625 / c625b wiring
     - 42.7 / 42.7 fF
   * - c1g25 / c1g25b wiring
     - 87.8 / 87.9 fF
   * - ``en1g25`` wiring, retiming cell to clock delay
     - 24.4 fF
   * - Widest d8 input wiring (d7)
     - 34.3 fF
   * - vdd or vss rail, middle of the widest row to a strap (not simulated)
     - 3.9 Ω

.. list-table:: Rows of ``signoff/serializer.toml`` (``signoff run`` by hand on ef3a5f8, extracted serializer with its wiring at each corner's capacitance, two decks of 10 words a corner, 47 bits counted on each tap)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Smallest margin at any latch or select boundary (``serializer_margin``)
     - 0.171 UI
     - 0.165 UI
     - 0.157 UI
     - 0.15 UI
   * - Where
     - setup at 312.5 MHz, d8 late
     - setup of mainbb into its select, both launches
     - setup at 312.5 MHz, d8 late
     -
   * - Largest P to N skew at the outputs (``serializer_skew``)
     - 5.11 ps
     - 9.34 ps
     - 5.33 ps
     - 10 ps
   * - Duty-cycle error of the 1.25 GHz clock at the final mux2 (``serializer_dcd``)
     - 6.06 ps
     - 7.98 ps
     - 4.03 ps
     - 10 ps
   * - Errors on main, pre and post, both launches
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0
   * - Core power at 2.5 Gb/s, 60 fF on each output
     - 4.51 mW
     - 4.06 mW
     - 4.94 mW
     -
   * - Bench CPU
     - 350 s
     - 309 s
     - 386 s
     -

The d8 launches are 0 and 1.22 ns after the ck312 falling edge, the earliest and latest arrivals
that the SDC's output delays on ``d8*`` allow. The smallest hold is 0.179 UI at fast (odm into
xods), in the line's 400 ps. The skew reads each output's half-vdd crossings against the nearest of
its complement, and the duty-cycle error the high times of c1g25 and c1g25b at the final mux2. The
same serializer in a run by hand with no wire (the schematic) draws 2.86 mW at tt, so the drawn wire
costs about 1.6 mW (0.62 pJ a bit), about 0.34 mW of it on the 1.25 GHz clock pair's 180 fF, 0.15 mW
on the 312.5 and 625 MHz clocks, 0.12 mW on the final level's data, 0.10 mW on the outputs and the
rest inside the leaves, by the extracted capacitance and each net's switching rate.

The extraction is ``layout/extract.py`` with capacitance only. Magic extracts the flattened block,
and the script names the nets by the labels of the top cell, where a net inside a mux2 instance is
written with an underscore (``xm0_bs`` for ``xm0.bs``). Each capacitor takes the kit's capacitance
corner factor as its multiplier (``m={cap_cpara}``). signoff's pex checks that it matches the
schematic and holds at least half of Magic's capacitance. The rails and wires carry no resistance in
the simulation. A planted layout fault (``tests/faults/layout_post_select_swapped.patch``) connects
the post tap's P select to its clocks the wrong way round, and LVS catches it. The flow's SDC loads
the d8 pins with 48 fF and ``clk_en`` with 22 fF.

Drawing the serializer changed its schematic twice. Its drawn wires first doubled the latches'
delays, so three delay elements went, the clock buffers' stages from the gate on grew 1.7 times,
and a clock delay kept the final level's setup at slow. The final level was then rebuilt from latch
pairs with fewer stages and pass-gate selects, the lower levels lost their hold delays and took a
smaller select, the 625 MHz mux2 took wider latches, and the clock delay took a second inverter pair.
The design notes give the runs behind each change and the figures of the earlier states.

ESD
---

The lane holds the ESD devices of its driver pair and two diodes between its grounds. It holds no
clamp on its core pair, so you must provide one.

.. list-table:: ESD devices in the lane
   :header-rows: 1

   * - Device
     - Placed between
     - Count
     - Drawn
   * - ``diodevdd_2kv``
     - pad (anode) and vddq
     - one at each pad
     - yes, in the slice
   * - ``diodevss_2kv``
     - vssq (anode) and pad
     - one at each pad
     - yes, in the slice
   * - ``nmoscl_4`` rail clamp
     - vddq and vssq
     - one
     - no
   * - ``diodevss_2kv``
     - vss (anode) and vssq
     - one
     - no
   * - ``diodevss_2kv``
     - vssq (anode) and vss
     - one
     - no

The ground diodes are needed because the pre-drivers on the core pair drive the gates of the driver
on the driver pair. Without a path between vss and vssq, a discharge from a core pin to a driver pin
would have to cross those gates. Each ground diode is the kit's n+ diode in the p substrate, with its
p+ ring on one ground and its n+ island on the other, so it conducts only once the grounds part by a
diode drop. The n-well guard ring of each cell goes to the supply paired with the ground of its ring.
Both grounds also tap the same substrate, so they are joined by its resistance as well, which no
bench models.

You must place these on the chip:

* a rail clamp across vdd and vss, because the core pair holds only decaps
* diodes or clamps wherever the chip's other grounds meet vss, because the lane's ground diodes
  reach only vssq

No discharge was simulated, and the kit's ESD models are DC fits. With the lane's clocks running and
the driver off, vss and vssq stayed within 3.3 mV of each other over the first 3 ns at tt, slow and
fast, and neither ground diode conducted more than 2 pA beyond its junction's charging current. The
lane bench has not been rerun since the ground diodes were added, so the lane figures above come
from the lane without them.

Area
----

The drawn slice measures 528.8 by 212.9 µm (112603 µm² in LVS's count), and a lane holds two. The
drawn serializer with its clock buffers, clock delay and retiming cell measures 195.2 by 73.2 µm
(14298 µm²). The routed logic's die is 182645 µm² (its standard cells 71177 µm², CI run of 3c10aec).
The enable drivers, decaps, replicas and comparator front end are not drawn, so the lane's whole
area is not given. The two slices, the serializer and the logic's die together take 422149 µm². The enable
drivers hold 1,203 MOS lines with about 6,264 µm of gate width (a count from the schematic, not an
area).
