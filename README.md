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

Every figure below comes from the transistor schematic (no block is drawn yet). The lane figures come
from one run of the `lane` bench at each corner under `signoff run signoff/buckle_tx.toml`. Each run
sends 176 PRBS7 bits through the 14 dB channel, lets 40 settle and counts the next 127, one whole
PRBS7 period. A run this short proves no low error rate, and ngspice's devices add no noise in a
transient. The corners are tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V,
-40 °C).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 errors at the far end, of 127 counted bits | 0 | 0 | 0 | 0 (`prbs_tt`, `prbs`) |
| Far-end eye height | 284.6 mV | 259.4 mV | 299.5 mV | 40 mV at slow (`eye_height`) |
| Far-end eye width | 0.839 UI | 0.826 UI | 0.857 UI | 0.35 UI at slow (`eye_width`) |
| Energy per bit (mux tree, clocks, pre-drivers, driver) | 7.79 pJ | 8.02 pJ | 8.41 pJ | 12 pJ at tt (`energy`), stretch 8 pJ |
| Worst supply droop, core pair | 60.8 mV | 68.8 mV | 60.3 mV | 20 mV plan budget |
| Worst supply droop, driver pair | 17.8 mV | 18.2 mV | 20.0 mV | 20 mV plan budget |
| P to N skew at the pads | 0.15 ps | 0.59 ps | 0.07 ps | 10 ps plan budget |
| Pad rise earlier than fall | 19.6 ps | 27.6 ps | 12.7 ps | |
| Codes N_pu / N_pd (quarter units) | 104 / 105 | 148 / 153 | 72 / 79 | |
| FFE registers w_pre / w_post (32nds) | 0 / 10 | 0 / 10 | 0 / 10 | |
| Lane CPU time | 8.6 s a bit | 7.7 s a bit | 7.9 s a bit | |

The eyes of the tt and slow runs are `doc/lane_eye_tt.png` and `doc/lane_eye_slow.png`, drawn by
`buckle.eye.plot` from the saved waveforms of those runs.

The serializer bench, the driver bench, the d8 window and the temperature drift are recorded in
[doc/datasheet.rst](doc/datasheet.rst), met or not, with the run that gave each figure.

The codes in the lane do not come from calibration. Until the calibration front end and the logic
exist, the lane bench finds the pull-up and pull-down counts itself, from a transistor DC sweep of one
driver side with its pad held at mid-swing, and picks the FFE taps from the channel's pulse response.
This is on the pending list.

## Getting started

The project needs a machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and
`make`. It also needs `signoff`, the sign-off command installed on the machine, which runs the benches
at every corner and holds each figure to the specification's limits. Only a last line of
`SIGNOFF PASS` from it means signed off. While rows stand in `signoff/pending` its last line is
`SIGNOFF OPEN`.

To run the lane at the typical corner, print its errors and eye and write an eye diagram to
`build/lane/tt/eye.png`:

```
make lane
```

To pass the tests and then the whole sign-off of every configuration in `signoff/` (28 minutes on
8 cores, most of it the three lane corners side by side):

```
make check
```

Both commands install the Python packages they need (numpy, scipy, scikit-rf, matplotlib and pytest)
first. `make lane CORNER=slow` runs another corner, and `make serializer` and `make driver` run the
block benches.

## Parts still to come

The calibration front end (replicas, StrongARM comparator, transmission gates and the VDD/2 divider),
the SystemVerilog logic, the statistical-eye model, the drawn driver-plus-pad slice and its flow are
not built yet, and stand in `signoff/pending`. They must keep these rules, which came out of the
design review (doc/design_review.rst):

- In idle the logic gates its own clocks too, apart from a small wake circuit, and the idle power
  counts the routed logic's leakage and remaining clock power.
- `driver_side` is drawn with its pad as one block, with DRC and LVS, and its whole extracted netlist
  replaces the leaf cells in the lane, return-loss and impedance benches.
- The logic has a 16-bit payload input with a ready signal and a payload or PRBS select, and its
  checker takes received words from the modelled lane, not from the generator.
- The flow constrains d8 to the window that the serializer bench measured, and the lane is driven at
  both ends of that window.
- A recalibrate command searches on the replicas, keeps the FFE registers and loads the new codes while
  the driver is off, because the codes drift by 11% from 27 °C to 85 °C.
- The tap registers count in 128ths, so that every de-emphasis step stays under 1.5 dB.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file, listed as cells in the sign-off configuration |
| `levels/` | blocks built only from leaves: `mux2`, `serializer`, `driver_side`, `tx_lane` |
| `buckle/` | Python: channel and FFE model, eye and supply measurements, PRBS, codes, bench stimulus, the lane bench |
| `bench/` | block benches for the serializer and the driver side |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the product code and the bench parts, with inputs in `tests/cases/` |
| `doc/` | datasheet, design review and design notes |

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
