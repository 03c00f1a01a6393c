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

Every figure below comes from the transistor schematic (no block is drawn yet) at the typical corner
(tt, 1.20 V, 27 °C) unless the row says otherwise. The lane figures come from one run of the `lane`
bench under `signoff run signoff/buckle_tx.toml`, which sends 176 PRBS7 bits: 40 to settle, then one
whole PRBS7 period of 127 counted bits. A run this short proves no low error rate, and ngspice's devices
add no noise in a transient.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at the far end | 0 of 127 counted bits | 0 (`prbs_tt`) | lane bench, tt, schematic |
| Bits counted | 127 | at least 127 (`prbs_tt_bits`) | lane bench, tt, schematic |
| Far-end eye height | 274 mV | 40 mV at slow (`eye_height`) | lane bench, tt, schematic |
| Far-end eye width | 0.846 UI | 0.35 UI at slow (`eye_width`) | lane bench, tt, schematic |
| Energy per bit (mux tree, clocks, pre-drivers, driver) | 7.73 pJ | 12 pJ (`energy`), stretch 8 pJ | lane bench, tt, schematic |
| Worst supply droop, core pair / driver pair | 58.9 / 18.1 mV | 20 mV plan budget | lane bench, tt, schematic |
| P to N skew at the pads | -26.4 ps | 10 ps plan budget | lane bench, tt, schematic |
| Codes found (N_pu / N_pd, quarter units) | 104 / 105 | | DC sweep of a driver side, tt |
| FFE registers (w_pre / w_post, in 32nds) | 0 / 10 | | channel pulse response (model) |
| Lane CPU time | 7.8 s a bit | | lane bench, tt |

The slow and fast corners of the same bench, the serializer bench and the driver bench are recorded in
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

To pass the tests and then the whole sign-off of every configuration in `signoff/` (about 30 minutes
on 8 cores, most of it the three lane corners side by side):

```
make check
```

Both commands install the Python packages they need (numpy, scipy, scikit-rf, matplotlib and pytest)
first. `make lane CORNER=slow` runs another corner, and `make serializer` and `make driver` run the
block benches.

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

Enable bits 0 to 7 are the main bank (0.25, 0.5, 1, 2, 4, 8, 16 and 16 units), bits 8 to 12 the post
bank (0.5 to 8 units) and bits 13 to 16 the pre bank (0.5 to 4 units).
