buckle-tx datasheet
===================

buckle-tx is a 2.5 Gb/s NRZ SST transmitter lane on IHP SG13G2 (sg13_lv MOS), for 1.2 V ±5% and
-40 to 125 °C. Every figure here names the run that made it and whether it comes from the model, the
schematic or an extracted layout. No block is drawn yet, so every transistor figure comes from the
schematic, with estimated wire loads (``cparasitic`` elements beside the devices) and the kit's
junction areas.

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
CORNER=...``) drives the eight d8 inputs from bench sources behind kit ``sg13g2_buf_4`` cells, and
the three bench clocks through ``sg13g2_buf_8`` cells, all on a bench supply of their own. Both IP
supply pairs reach the lane through 0.5 nH and 0.1 Ω on each rail. The pads drive the 14 dB channel
into the bench receiver (two 50 Ω resistors to a node with 10 pF to ground). The run sends 176 PRBS7
bits, lets 40 settle and counts the next 127, one whole PRBS7 period, sliced at 0 V at the centre of
the eye. A run this short proves no low error rate, and the transistors add no noise in a transient.

The codes come from a DC sweep of one driver side at mid-swing at the same corner, not from
calibration, and the FFE registers from the channel's pulse response (model).

.. list-table:: Lane, schematic, 127 bits counted in each run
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
     - 284.6 mV
     - 259.4 mV
     - 299.5 mV
     - 40 mV at slow
   * - Far-end eye width
     - 0.839 UI
     - 0.826 UI
     - 0.857 UI
     - 0.35 UI at slow
   * - Differential eye height at the pads
     - 580.9 mV
     - 533.7 mV
     - 610.0 mV
     -
   * - Energy per bit
     - 7.79 pJ
     - 8.02 pJ
     - 8.41 pJ
     - 12 pJ at tt (stretch 8 pJ)
   * - Worst droop, core pair
     - 60.8 mV
     - 68.8 mV
     - 60.3 mV
     - 20 mV plan budget
   * - Worst droop, driver pair
     - 17.8 mV
     - 18.2 mV
     - 20.0 mV
     - 20 mV plan budget
   * - P to N skew at the pads (P late)
     - 0.15 ps
     - 0.59 ps
     - 0.07 ps
     - 10 ps plan budget
   * - Pad rise earlier than fall
     - 19.6 ps
     - 27.6 ps
     - 12.7 ps
     -
   * - Codes N_pu / N_pd (quarter units)
     - 104 / 105
     - 148 / 153
     - 72 / 79
     -
   * - Z_pu / Z_pd at those codes
     - 50.04 / 50.14 Ω
     - 49.88 / 49.96 Ω
     - 49.83 / 50.15 Ω
     - 45 to 55 Ω after calibration
   * - FFE registers w_pre / w_post (32nds)
     - 0 / 10
     - 0 / 10
     - 0 / 10
     -
   * - CPU time
     - 8.6 s a bit
     - 7.7 s a bit
     - 7.9 s a bit
     -

The figures come from ``signoff run signoff/buckle_tx.toml`` (bench ``lane``) as ``.ci/run`` calls
it, which ran the three corners side by side on 8 cores in 27 minutes. An earlier form of the skew
measurement took the worse of the two edge pairings and read 19.8, 28.2 and 12.8 ps. The impedance
row is the DC sweep's own check at mid-swing, without mismatch, and is no calibration figure. The eyes
of the tt and slow runs are ``doc/lane_eye_tt.png`` and ``doc/lane_eye_slow.png``.

Serializer
----------

``make serializer CORNER=...`` runs the serializer with its clock buffers, the bench clocks and d8
sources, and 60 fF on each of its six outputs, for 48 words of PRBS7 (351 bits counted on each tap).
Margins are taken from the 50% crossing of the data at each capturing latch input to the 50% rising
crossing of the capturing clock at its clock buffer output, as a share of that level's UI. The latches'
own setup and hold times are not subtracted.

.. list-table:: Serializer, schematic, 351 bits a tap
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
     - 0.561 / 0.436
     - 0.585 / 0.411
     - 0.545 / 0.453
   * - Setup / hold at 625 MHz (share of 1.6 ns)
     - 0.395 / 0.594
     - 0.352 / 0.632
     - 0.419 / 0.572
   * - Setup / hold at 1.25 GHz and the Ed/Od inputs (share of 0.8 ns)
     - 0.317 / 0.657
     - 0.242 / 0.729
     - 0.359 / 0.624
   * - Hold of the Ed/Od flip-flop paths into the final mux2
     - 96.4 ps
     - 138.4 ps
     - 70.9 ps
   * - Duty-cycle error of the 1.25 GHz clock at the final mux2
     - 7.5 ps
     - 4.8 ps
     - 5.3 ps
   * - P to N skew at the serializer outputs
     - 5.8 ps
     - 10.7 ps
     - 8.3 ps
   * - 10-90% edge into 60 fF
     - 47.2 ps
     - 66.1 ps
     - 42.6 ps
   * - Core power at 2.5 Gb/s
     - 2.81 mW
     - 2.48 mW
     - 3.21 mW
   * - CPU time
     - 575 s
     - 520 s
     - 716 s

The d8 window was swept with ``bench/serializer_bench.py --words 10 --d8-delay-ps D`` (71 bits a
tap), which launches each word D after the falling edge of the 312.5 MHz bench clock. The tree stays
error-free at every delay run. The setup left at the first level, as a share of the 3.2 ns period, is
given below. The stimulus launches within half a period (1.6 ns) of the falling edge, and 1.55 ns was
the latest delay run, so the late limit of the window was not reached at any corner. The early limit
was not swept.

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

``make driver CORNER=...`` finds the codes of one driver side with its pad, measures the die-pad
capacitance with every group disabled, works out the de-emphasis reach from the bank counts, and drives
50 Ω to VDD/2 at 2.5 Gb/s from a kit buffer cell.

.. list-table:: Driver side, schematic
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
   * - De-emphasis reach / largest step up to 8 dB
     - 8.17 / 1.45 dB
     - 8.44 / 1.47 dB
     - 8.13 / 1.48 dB
   * - Pad rise / fall (10-90%) into 50 Ω
     - 52.1 / 56.6 ps
     - 57.9 / 64.0 ps
     - 48.7 / 52.0 ps

Each bank input is one tap buffer, which loads the serializer output with 25.4 fF at tt (24.1 fF at
slow, 26.8 fF at fast). Without it the pre-drivers loaded the main bank input with 223 fF.

``make drift`` holds the tt codes found at 27 °C and warms the die. The pull-up reads 54.49 Ω at
85 °C and 57.44 Ω at 125 °C, and the pull-down 55.54 Ω (+11.1%) and 59.87 Ω (+19.7%), so the codes
must be recalibrated in use.

The decap leaf (25 pF next to the supply, 75 pF behind about 4 Ω of rsil) gives 90.6, 85.8 and
95.2 pF and a supply Q of 0.90, 1.17 and 1.09 at tt, slow and fast with 0.5 nH, and 18.8, 20.6 and
17.1 mV of droop on a 0.5 pC step in 30 ps, from the decap deck of the driver bench. The driver bench
takes 168, 173 and 160 CPU seconds at tt, slow and fast.

Channel
-------

The channel is a pair of uncoupled 50 Ω RLGC ladders (ten sections with skin-effect and dielectric
branches) behind a lossless T line of 0.75 ns, with 200 fF at each end. Its differential loss is
14.00 dB at 1.25 GHz (16.08 dB for the stretch variant), from the scikit-rf network built from the
same element values (``python3 -m buckle.channel``). The ngspice pulse response of the SPICE ladder
agrees with the FFT of S21 to 1e-5 of the peak (``tests/test_channel.py``). ``doc/channel_loss.png``
shows the loss and the pulse responses. The channel is the project's own model, and no compliance with
a standard is claimed.

Area
----

No block is drawn yet, so no area is given.
