# buckle-tx

buckle-tx is a 2.5 Gb/s NRZ source-series-terminated (SST) transmitter lane for chip-to-chip links over
a board trace and a short twinax cable. It is designed on IHP SG13G2 with the 1.2 V sg13_lv MOS devices,
for 1.2 V ±5% and -40 to 125 °C. The lane is half-rate: logic in the word domain hands eight bits at
312.5 MHz to a CMOS 2:1 mux tree, which serializes them into three 2.5 Gb/s tap streams. A segmented
3-tap SST driver with separate pull-up and pull-down impedance codes drives two pads with ESD diodes.

The output stage follows the adjustable-drain-impedance technique (Design of a transmitter with
adjustable drain impedance in 0.6 µm technology, section 3). Each segment is a stacked inverter whose
outer devices carry the data and whose inner devices enable the pull-up and the pull-down on their own,
with one rsil resistor between the inner drains and the pad.

```
 bench clocks 1.25G / 625M / 312.5M        driver supply pair vddq/vssq          channel (bench)
        |                                          |
   clkbuf x3 (gated)                    +----------+-----------+
        |                               | driver_side P        |  padp   RLGC pair, 14 dB at
 d0..d7 -> 4 x mux2 -> 2 x mux2 -> E,O  |  tapbuf x3           |--pad_esd---------------------+
 312.5M     312.5M     625M      |      |  17 x (predrv + seg) |                              |
                                 v      +----------------------+                         100 Ω bench
                         Ed, Od flip-flops                                               receiver
                                 |      +----------------------+                              |
                         3 x mux2 at 1.25G  driver_side N      |  padn                        |
                         pre, main, post    (complement data)  |--pad_esd---------------------+
                         (both polarities)  +----------------------+
 core supply pair vdd/vss: serializer, clocks, tap buffers, pre-drivers; decap leaf on each pair
```

## Results

Every transistor figure below comes from the schematic with estimated wire loads, because no block is
drawn yet. The lane figures come from the `lane` bench, run by `signoff sim signoff/buckle_tx.toml
lane` at each corner (the same bench and seeds that `signoff run` uses in CI). At each corner the lane
bench first calibrates the codes on the replicas (transistor runs of the replicas and the comparator
front end, then the RTL's search in Icarus on that table), trains the FFE taps on the model of that
corner's driver, and takes its d8 words from the RTL's PRBS7 generator. It then sends 176 bits through
the transistor lane and the 14 dB channel, lets 40 settle and counts the next 127, one whole PRBS7
period. A run this short proves no low error rate, and ngspice's devices add no noise in a transient.
The corners are tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, -40 °C).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 errors at the far end, of 127 counted bits | 0 | 0 | 0 | 0 (`prbs_tt`, `prbs`) |
| Far-end eye height | 285.5 mV | 269.1 mV | 309.4 mV | 40 mV at slow (`eye_height`) |
| Far-end eye width | 0.875 UI | 0.854 UI | 0.881 UI | 0.35 UI at slow (`eye_width`) |
| Energy per bit (mux tree, clocks, pre-drivers, driver) | 7.91 pJ | 8.28 pJ | 8.59 pJ | 12 pJ at tt (`energy`), stretch 8 pJ |
| Calibrated codes N_pu / N_pd (quarter units) | 104 / 105 | 148 / 153 | 72 / 80 | |
| FFE registers w_pre / w_post (128ths), trained on the model | 0 / 46 | 0 / 47 | 0 / 45 | |
| Model's deterministic eye of the same bits | 281.8 mV, 0.904 UI | 268.3 mV, 0.909 UI | 302.8 mV, 0.905 UI | |
| Model error against the transistor eye, height / width | 1.3% / 3.3% | 0.3% / 6.5% | 2.1% / 2.7% | 20% (`model_height`, `model_width`) |
| Worst supply droop, core pair | 13.3 mV | 17.4 mV | 14.1 mV | 20 mV plan budget |
| Worst supply droop, driver pair | 13.2 mV | 12.5 mV | 15.4 mV | 20 mV plan budget |
| P to N skew at the pads | -0.03 ps | 0.36 ps | -0.01 ps | 10 ps plan budget |
| Pads rise earlier than they fall by | 6.9 ps | 5.9 ps | 4.4 ps | 10 ps plan budget |
| Duty-cycle error of the 1.25 GHz clock at the final mux2 | 7.7 ps | 7.6 ps | 6.2 ps | 10 ps plan budget |
| CPU of the transistor lane | 2.66 s a bit | 2.54 s a bit | 3.22 s a bit | 3 s a bit plan budget |

The other benches give these figures at each corner (all from `signoff sim` of the bench named):

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Pull-up impedance after calibration, 8 mismatch samples (`zcal`) | 49.31 to 50.84 Ω | 49.45 to 51.16 Ω | 48.99 to 51.34 Ω | 45 to 55 Ω (`zout_pu`) |
| Pull-down impedance after calibration, 8 mismatch samples (`zcal`) | 48.24 to 50.74 Ω | 49.11 to 50.39 Ω | 48.31 to 51.14 Ω | 45 to 55 Ω (`zout_pd`) |
| De-emphasis reach with the 128ths map at the calibrated codes (`blocks`) | 8.33 dB | 8.30 dB | 8.55 dB | 8 dB (`deemph_range`) |
| Largest de-emphasis step up to it (`blocks`) | 0.87 dB | 0.61 dB | 0.92 dB | 1.5 dB (`deemph_step`) |
| Differential return loss to 1.25 GHz, schematic slices (`blocks`) | 15.34 dB | 15.51 dB | 15.15 dB | 12 dB on the extracted slice (`return_loss`) |
| Die-pad capacitance, every group off (`blocks`) | 772.7 fF | 791.9 fF | 755.0 fF | 0.8 pF plan budget |
| Idle power of the transistor lane with the zcal front end (`blocks`) | 0.046 mW | 0.022 mW | 0.130 mW | 0.5 mW at tt (`idle_power`) |
| Model's statistical eye at 14 dB, BER 1e-12 (`blocks`) | 249.9 mV, 0.827 UI | 236.4 mV, 0.833 UI | 267.9 mV, 0.829 UI | 40 mV, 0.35 UI (`model_eye_height`, `model_eye_width`) |
| Model's statistical eye height at 16 dB, BER 1e-12 (`blocks`) | 203.3 mV | 193.0 mV | 216.3 mV | open, stretch (`eye16_height`) |

The idle power does not yet hold the routed logic's leakage and wake clock, which need the flow. At the
fast corner it is mostly the gate leakage of the twelve decaps. The model's eyes are estimates that
assume 1 ps rms random jitter and 1 mV rms noise at the receiver; the statistical eye is read at a BER
of 1e-12 from the tap pulse responses of the corner's transistor driver, and proves no error rate.

The logic bench (`signoff sim signoff/buckle_tx.toml logic`, Icarus on the model's replica tables,
no corner) gives `failures = 0` over 37 calibration cases and one whole scenario, `timeout_flagged =
1` for a reference outside the range, `reset_unknown_bits = 0`, `wake_word_clocks = 15` (limit 64)
and `codes_lost = 0`.

The plots are `doc/lane_eye_tt.png` and `doc/lane_eye_slow.png` (the far-end eyes of the tt and slow
lane runs above, drawn by `buckle.eye.plot`), `doc/bathtub.png` (the model at tt, `make bathtub`), `doc/training_trace.png`
(one calibration on the model, `make trace-plot`) and `doc/channel_loss.png`. The datasheet
([doc/datasheet.rst](doc/datasheet.rst)) gives every figure with its run, met or not, with the
serializer and driver benches, the d8 window, the temperature drift and the crossed corners.

### CPU seconds of each bench

From the `signoff sim` runs above, with up to eight runs sharing the machine's eight cores. The lane's
CPU varies by up to 25% with the load on the machine.

| Bench | tt | slow | fast |
|---|---|---|---|
| `lane` (calibration, model and transistor lane) | 524 | 497 | 622 |
| `zcal`, each of 8 samples | 38 to 46 | 33 to 44 | 35 to 43 |
| `blocks` (ngspice, plus 16 to 18 s of Python for the model) | 158 | 176 | 173 |
| `slice` (`signoff/slice.toml`) | 26 | 25 | 28 |
| `logic` (no corner) | 8 | | |

A whole `signoff run` also reruns the `blocks` bench at three corners for each of the two planted
circuit faults, and the `logic` bench for the planted logic fault.

## Getting started

The project needs a machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11,
Icarus Verilog (`iverilog`, `vvp`), Yosys with `read_slang` built in, and `make`. It also needs
`signoff`, the sign-off command installed on the machine, which runs the benches at every corner and
holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` from it means
signed off. While rows stand in `signoff/pending` its last line is `SIGNOFF OPEN`.

To run the lane at the typical corner, print its errors and eye and write an eye diagram to
`build/lane/tt/eye.png`:

```
make lane
```

To pass the tests and then the whole sign-off of every configuration in `signoff/`:

```
make check
```

Both commands install the Python packages they need (numpy, scipy, scikit-rf, matplotlib and pytest)
first. `make lane CORNER=slow` runs another corner. `make zcal`, `make blocks`, `make logic`,
`make serializer` and `make driver` run the other benches, `make crossed` runs the crossed corners, and
`make corners` records every bench at every corner.

## Calibration

Three replicas of the main bank (PU-A, PU-B and PD, `levels/replica.spice`) are built from the segment
cells, and each code bit is ANDed with `cal_en`, so no replica conducts outside a decision. PU-A drives
the ZQ pad (node X) into the bench's 50 Ω to VSS, and PU-B, set to the pull-up code found, meets PD at
node Y. Transmission gates select X or Y and swap the comparator's inputs, and a StrongARM with an SR
latch compares the node with `vref`, a divider of 1 kΩ rppd legs with 2.4 pF of MIM bypass that is off
in idle. The logic decides twice at each code, once swapped, follows each decision to its flip code and
settles on the mean of the two, so the comparator's offset cancels without a trim. The calibration
bench finds the replica impedance per code and the four thresholds (X and Y, each swap state) from
transistor runs with real `cal_clk` edges, and the RTL then searches on that table.

## Parts still to come

The drawn driver-plus-pad slice, its flow and the logic's OpenROAD flow are not built yet, and stand
in `signoff/pending`. They must keep these rules, which came out of the design review
(doc/design_review.rst):

- The idle power counts the routed logic's leakage and its wake clock.
- `driver_side` is drawn with its pad as one block, with DRC and LVS, and its whole extracted netlist
  replaces the leaf cells in the lane, return-loss and impedance benches.
- The flow constrains d8 to the window that the serializer bench measured, and the lane is driven at
  both ends of that window.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file, listed as cells in the sign-off configuration |
| `levels/` | blocks built only from leaves: `mux2`, `serializer`, `driver_side`, `slice`, `tx_lane`, `replica`, `zcal_sense`, `zcal_front` |
| `rtl/` | the SystemVerilog logic, one module a file |
| `tb/` | Icarus testbenches, with the behavioural replica and the modelled lane |
| `buckle/` | Python: channel, model, eye and supply measurements, PRBS, codes, calibration and RTL runs, stimulus, the lane bench |
| `bench/` | benches for the serializer, the driver side, calibration, the blocks, the logic and the crossed corners |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the product code and the bench parts, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |

## Logic

The logic (`rtl/`, one module a file) runs on the 156.25 MHz word clock, which it divides from the
312.5 MHz clock. The gearbox turns its 16-bit words into the 8-bit d8 words, launched on the falling
edge of `clk312`. Yosys reads it with `read_slang` and no warning (`tests/test_logic.py`).

| Port | Width | Direction | Function |
|---|---|---|---|
| `clk312`, `rst_n` | 1 each | in | 312.5 MHz clock and active-low reset |
| `word_clock` | 1 | out | the divided word clock |
| `reg_write`, `reg_addr`, `reg_wdata`, `reg_rdata` | 1, 4, 16, 16 | in, in, in, out | register bus on the word clock |
| `payload`, `payload_ready` | 16, 1 | in, out | user words, taken while ready and payload mode are set |
| `rx_word`, `rx_lock`, `rx_error` | 16, 1, 1 | in, out, out | received words for the checker, its lock and error |
| `d8` | 8 | out | to the mux tree |
| `clk_en` | 1 | out | clock gate of the lane's clock buffers |
| `en_pu_b`, `en_pd` | 17 each | out | driver group enables, all off in idle and during a code change |
| `rcode_pua`, `rcode_pub`, `rcode_pd` | 8 each | out | replica group bits, gated by `cal_en` |
| `cal_en`, `cal_sel`, `cal_swap`, `cal_clk`, `vref_en` | 1 each | out | calibration front end controls |
| `cmp_out` | 1 | in | comparator decision, through a two-flop synchroniser |

| Address | Register | Bits |
|---|---|---|
| 0 | CONTROL | 0 run, 1 idle, 2 recalibrate (reads 1 while pending), 3 PRBS31, 4 payload |
| 1 | TAPS | [6:0] w_pre, [14:8] w_post, in 128ths |
| 2 | STATUS | 0 calibration done, 1 time-out, 2 lock, 3 running |
| 3 | ERRORS | checker error count, cleared by any write |
| 4 | CODES | [7:0] N_pu, [15:8] N_pd, in quarter-units |

## Ports of the lane

| Port | Width | Direction | Function |
|---|---|---|---|
| `d0` to `d7` | 8 | in | parallel data at 312.5 MHz, launched on the falling edge of `ck312`; `d0` leaves first |
| `ck312`, `ck625`, `ck1g25` | 3 | in | aligned bench clocks, rising edges together |
| `clk_en` | 1 | in | clock gate for idle, active high |
| `enpub0` to `enpub16` | 17 | in | pull-up group enables, active low, shared by both sides |
| `enpd0` to `enpd16` | 17 | in | pull-down group enables, active high, shared by both sides |
| `padp`, `padn` | 2 | out | die pads |
| `vdd`, `vss` | 2 | supply | core pair: serializer, clocks, tap buffers, pre-drivers |
| `vddq`, `vssq` | 2 | supply | driver output pair |

The tree was run error-free with d8 launched up to 1.55 ns after the falling edge of the bench's
312.5 MHz clock at every corner (see the datasheet). The logic's flow must hold d8 inside that window,
which is still open on the pending list.

Enable bits 0 to 7 are the main bank (0.25, 0.5, 1, 2, 4, 8, 16 and 16 units), bits 8 to 12 the post
bank (0.5 to 8 units) and bits 13 to 16 the pre bank (0.5 to 4 units).
