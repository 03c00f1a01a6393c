# buckle-tx

buckle-tx is a 2.5 Gb/s NRZ source-series-terminated (SST) transmitter lane for chip-to-chip links over
a board trace and a short twinax cable. It is designed on IHP SG13G2 with the 1.2 V sg13_lv MOS devices,
for 1.2 V ±5% and -40 to 125 °C. The lane is half-rate: logic in the word domain hands eight bits at
312.5 MHz to a CMOS 2:1 mux tree, which serializes them into three 2.5 Gb/s tap streams. A segmented
3-tap SST driver with separate pull-up and pull-down impedance codes drives two pads with ESD diodes.

The output stage follows the adjustable-drain-impedance technique (Design of a transmitter with
adjustable drain impedance in 0.6 µm technology, section 3). Each segment is a stacked inverter whose
outer devices carry the data and whose inner devices enable the pull-up and the pull-down on their own,
with one rsil resistor between the inner drains and the pad. The rsil takes 62% of the 1.34 kΩ unit
at mid-swing, so that the unit stays near its large-signal resistance while the post tap pulls
against the main tap.

```
 bench clocks 1.25G / 625M / 312.5M        driver supply pair vddq/vssq          channel (bench)
        |                                          |
   clkbuf x3 (gated)                    +----------+-----------+
        |                               | slice P (drawn)      |  padp   RLGC pair, 14 dB at
 d0..d7 -> 4 x mux2 -> 2 x mux2 -> E,O  |  tapbuf x3, 17 x     |--bondpad, ESD----------------+
 312.5M     312.5M     625M      |      |  (predrv + seg)      |                              |
                                 v      +----------------------+                         100 Ω bench
                  Ed, Od, Edd, Odd flip-flops                                            receiver
                  and b latches         +----------------------+                              |
                  (latch pairs)         | slice N (drawn)      |  padn                        |
                  3 x select pair       | (complement data)    |--bondpad, ESD----------------+
                  1.25G pre/main/post   +----------------------+
 en_pu_b, en_pd, pre_en, en_load -> enable_drive (a flop a pin on clk312 while en_load, a sized
                                    buffer a group) -> enpub, enpd, preen of both slices
 core supply pair vdd/vss: serializer, clocks, enable drivers, tap buffers, pre-drivers; decap leaf on each pair
```

## Results

The driver sides and pads in every transistor figure below are the drawn driver-plus-pad slice,
extracted: `make layout` draws it (`layout/slice.py`) and extracts it with the project's own script
(`layout/extract.py`, Magic's capacitance with the kit's ESD cells and the drawn bus and rail
resistance), and signoff checks that the extraction matches the schematic. The serializer with its
clock buffers, clock delay and `clk_en` retiming cell is drawn too (`layout/serializer.py`, 162.8 by
73.2 µm) and extracted with its wiring capacitance only. The wiring of both drawn blocks follows each
corner's capacitance spread as the kit's own capacitors do (0.9 at bcs, 1.1 at wcs). The other blocks (enable drivers, decaps,
replicas and comparator front end) are not drawn and stay schematics with estimated wire loads.
The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) sets these figures beside the schematic
ones from before each block was drawn.

The lane figures come from the `lane` bench in the `signoff run signoff/buckle_tx.toml` of the
`make check` run by hand of 425e35b's design (at each corner; `signoff sim signoff/buckle_tx.toml lane` runs the same bench). At each corner the lane bench first
calibrates the codes on the replicas (transistor runs of the replicas and the comparator front end,
then the RTL's search in Icarus on that table), trains the FFE taps on the model of that corner's
driver, and lets the RTL hold the codes through 32 idle word clocks and wake. The transistor lane
starts from that idle state (every driver group off, clocks gated), wakes on the RTL's pins
(`clk_en`, `en_load`, the enables and the pre-driver enables, each in its own word clock) through
the lane's enable drivers, and sends 192 bits of the RTL's PRBS7 words through the 14 dB channel.
The driver turns on at bit 40, and the bench lets 16 bits settle and counts the next 127, one whole
PRBS7 period. A run this short proves no low error rate, and ngspice's devices add no noise in a
transient. The corners are tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V,
-40 °C).

| Figure (extracted slice and serializer) | tt | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 errors at the far end, of 127 counted bits | 0 | 0 | 0 | 0 (`prbs_tt`, `prbs`) |
| Far-end eye height | 272.1 mV | 242.2 mV | 286.9 mV | 40 mV at slow (`eye_height`) |
| Far-end eye width | 0.823 UI | 0.769 UI | 0.832 UI | 0.35 UI at slow (`eye_width`) |
| Energy per bit (mux tree, clocks, enable drivers, pre-drivers, driver) | 9.81 pJ | 10.12 pJ | 10.11 pJ | 12 pJ at tt (`energy`); stretch 8 pJ at tt (`energy_stretch`), missed |
| Energy per bit, driver / pre-drivers and tap buffers / serializer with its clock buffers and retiming cell / enable drivers | 4.83 / 3.28 / 1.70 / 0.001 pJ | 4.55 / 4.04 / 1.54 / 0.001 pJ | 5.24 / 2.98 / 1.87 / 0.001 pJ | plan: 4.4 / 1.2 / 1.2 pJ at tt |
| Calibrated codes N_pu / N_pd (quarter units) | 108 / 109 | 156 / 159 | 75 / 81 | |
| FFE registers w_pre / w_post (128ths), trained on the model | 0 / 44 | 0 / 45 | 0 / 43 | |
| Model's deterministic eye of the same bits, timed by the run's duty-cycle error and skew | 265.1 mV, 0.873 UI | 242.7 mV, 0.834 UI | 282.7 mV, 0.872 UI | |
| Model error against the transistor eye, height / width | 2.6% / 6.2% | 0.2% / 8.4% | 1.5% / 4.8% | 20% (`model_height`, `model_width`) |
| Differential pad voltage in idle, before wake | 0.250 mV | 0.157 mV | 0.363 mV | |
| First far-end bit that stays error-free after wake | 19 | 19 | 20 | before the driver turns on at bit 40 |
| Worst supply droop, core pair | 11.9 mV | 13.9 mV | 10.8 mV | 20 mV plan budget |
| Worst supply droop, driver pair | 12.0 mV | 13.9 mV | 13.2 mV | 20 mV plan budget |
| P to N skew at the pads | 0.69 ps | 0.72 ps | 0.18 ps | 10 ps plan budget |
| Pads rise later than they fall by (negative: earlier) | -10.1 ps | -5.7 ps | -3.8 ps | 10 ps plan budget, missed at tt |
| Duty-cycle error of the 1.25 GHz clock at the final mux2 | 9.7 ps | 22.8 ps | 7.8 ps | 10 ps plan budget, missed at slow |
| CPU of the transistor lane | 2.87 s a bit | 2.73 s a bit | 3.30 s a bit | 3 s a bit plan budget, missed at fast |

The lane switches `clk_en` at the routed logic's latest arrival after its word clock edge, and the
other pins at the enables' latest arrival, read from the flow's slow report (2.73 and 2.67 ns), straight from
sources with 50 ps edges. The
retiming cell beside the clock buffers takes `clk_en` on the next ck312 edge, and the enable flops
take the enables on the ck312 edge after their arrival. The enables now return two word clocks after
`clk_en`, behind a word clock of pre-driver lead, so the driver turns on at bit 40. The first clean
far-end bit, 19 or 20, falls before it, because the generator's first words after wake are zeros and the
floating pads slice as zeros; the first PRBS7 bit leaves at bit 56, where the count starts. Counting
from 16 or 40 bits after the driver turned on gave the same eye to the printed digit (a tt run by
hand), so the settling bits were cut from 40 to 16.
The energy split comes from 0 V sources that the lane bench
puts in series with the vdd terminals of the serializer, the enable drivers and the two slices, in
its own copies of the level netlists. The extracted serializer is flat, so its clock buffers are no
longer split out (0.38 pJ at tt of the schematic serializer's 0.96 pJ in the run of 3c10aec). The
split adds up to the total within 0.4%.

The energy row's 12 pJ is met at every corner. The stretch row's 8 pJ at tt is missed: 9.81 pJ at
tt. The plan's 6.8 pJ line is missed too, mostly by the pre-drivers and tap buffers (3.28 pJ against
their 1.2 pJ, work of its own that is not started), whose load grew with the segment's three times
wider data devices, and by the drawn serializer (1.70 pJ against 1.2 pJ, of which the drawn wire
costs about 0.62 pJ); both stand in `signoff/pending` (`energy_budget`, `serializer_energy`). The
wider data gates also draw more current from the core pair, whose droop moves the 1.25 GHz clock:
its duty-cycle error at slow rose from 11.2 to 22.8 ps, and the pads rise 10.1 ps before they fall
at tt (`serializer_clock`, `pad_edges`).

The model's deterministic eye takes the run's own duty-cycle error and P to N skew: alternate bits
last half a UI plus and minus the measured duty-cycle error, and the two pads' halves of the swing lie
the measured skew apart. Without them the model read 0.884 UI at slow, 10.0% wider than the
transistor eye (lane runs by hand on ef3a5f8's serializer). No factor is fitted. The serializer bench
reads the skew as the largest over every output edge, and the lane as the mean delay of padp's
crossings against padn's, which the lane's output states. The lane reads the duty-cycle error on its
own core pair with its droop, 22.8 ps at slow against the serializer bench's 8.0 ps
(`serializer_clock` in `signoff/pending`).

The other benches give these figures at each corner, from the same `make check` run by hand of
425e35b's design. The zcal, blocks and transitions benches do not simulate the serializer, except the
transitions bench's clock-gate sweep, which takes its drawn clock loads, and the blocks bench's idle
power, which takes the drawn serializer in idle:

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Pull-up impedance after calibration under the lane's supply noise, 8 mismatch samples (`zcal`) | 49.56 to 51.45 Ω | 49.63 to 50.59 Ω | 48.70 to 51.07 Ω | 45 to 55 Ω (`zout_pu`) |
| Pull-down impedance after calibration under the lane's supply noise, 8 mismatch samples (`zcal`) | 49.10 to 51.05 Ω | 49.44 to 50.76 Ω | 48.33 to 51.49 Ω | 45 to 55 Ω (`zout_pd`) |
| PRBS7 errors while the codes step across each process's own main and post carries at the temperatures where tracking reaches them, with tap writes and a search's decisions, through the enable drivers and two extracted slices (`transitions`) | 0 of 226 | 0 of 226 | 0 of 226 | 0 in at least 127 (`code_step_errors`, `code_step_bits`) |
| Worst far-end sample from the slicing level over those events (`transitions`) | 118.6 mV | 125.3 mV | 134.4 mV | 20 mV (`code_step_margin`) |
| Clock gate switches with a runt, a missing or an extra pulse, `clk_en` swept across the retiming cell's sampling edge (`transitions`, schematic cells; the drawn cell fails to stop at slow, see Clock gate) | 0 of 38 | 0 of 38 | 0 of 38 | 0 (`clock_gate_errors`) |
| De-emphasis range, first w_post at or over 8 dB with the 128ths map at the calibrated codes (`blocks`) | 8.20 dB at 40 | 8.11 dB at 40 | 8.54 dB at 40 | 8 dB (`deemph_range`) |
| Largest de-emphasis step up to it (`blocks`) | 0.76 dB | 0.49 dB | 1.13 dB | 1.5 dB (`deemph_step`) |
| Differential return loss to 1.25 GHz, two extracted slices with 200 fF each, the least of the states below (`blocks`) | 12.24 dB | 12.68 dB | 12.14 dB | 12 dB (`return_loss`) |
| of which a run of equal bits at the trained w_post (the least), and the pads' impedance at 10 MHz | 12.24 dB, 116.5 Ω | 12.68 dB, 115.8 Ω | 12.14 dB, 114.7 Ω | |
| a run of equal bits at the range's w_post 40 | 12.32 dB, 115.4 Ω | 12.86 dB, 114.3 Ω | 12.19 dB, 114.5 Ω | |
| a transition bit at the trained and at the range's w_post | 13.38 / 13.38 dB | 13.96 / 13.97 dB | 13.20 / 13.20 dB | |
| no taps | 13.39 dB, 98.9 Ω | 13.97 dB, 98.6 Ω | 13.20 dB, 98.0 Ω | |
| The same states with the codes of a DC sweep, at the w_post 40 whose nominal de-emphasis reaches 8 dB (`slice` of `signoff/slice.toml`): the least, a run of equal bits | 12.30 dB | 12.82 dB | 12.15 dB | 12 dB (`slice_return_loss`) |
| Die-pad capacitance, every group off (`slice` of `signoff/slice.toml`, the same run) | 1177 fF | 1224 fF | 1128 fF | 0.8 pF plan budget |
| Idle power of the transistor lane with the enable drivers and the zcal front end, and the routed logic (`blocks`) | 0.307 mW | not run | not run | 0.5 mW at tt (`idle_power`) |
| The routed logic's share of it (OpenSTA, typical Liberty) | 0.168 mW | | | 0.05 mW plan budget |
| Model's statistical eye at 14 dB, BER 1e-12 (`blocks`) | 239.5 mV, 0.825 UI | 224.7 mV, 0.831 UI | 257.8 mV, 0.827 UI | 40 mV, 0.35 UI (`model_eye_height`, `model_eye_width`) |
| Model's statistical eye height at 16 dB, BER 1e-12 (`blocks`) | 194.2 mV | 180.0 mV | 204.9 mV | open, stretch (`eye16_height`) |

The return loss is read on two extracted slices, each pad held at the DC level that the far-end
termination gives it through 50 Ω to a common node behind chokes, with the channel's 200 fF on each
pad, from 10 MHz to 1.25 GHz against 100 Ω, in each static state that the data puts the driver in:
a run of equal bits, where the pre and post taps pull against the main tap, and a transition bit,
where they agree, each at the trained taps and at the first w_post of the de-emphasis range, and
with no taps. The row takes the least. A run is the least state at every corner, because the post
bank's stacks then carry the most voltage and read the highest small-signal resistance. The die pad
misses the plan's 0.8 pF: of its 1177 fF at tt the rsil bodies hold about 420 fF, the drain wiring
250 fF and the pad net 176 fF (runs by hand on the extraction), so the return loss keeps 0.14 to
0.7 dB above the row's 12 dB in a run, against the plan's 14 dB.

The idle power is simulated at tt, where its row is set. The model's eyes are estimates that
assume 1 ps rms random jitter and 1 mV rms noise at the receiver; the statistical eye is read at a
BER of 1e-12 from the tap pulse responses of the corner's extracted driver, and proves no error rate.

The zcal thresholds are taken with a seeded replay of the lane's own supply noise at each corner,
because tracking decides while data runs (`signoff sim signoff/buckle_tx.toml zcal --corner
tt,slow,fast`). Against the same samples run quiet (runs by hand before the enable drivers), the noise moves the pull-up by 0 to 0.58% and the
pull-down by -0.23 to +0.25%, so the plan's 0.5% line for decisions during traffic is met except for
the pull-up at fast (see Open items).

The logic bench (`signoff sim signoff/buckle_tx.toml logic`, Icarus on replica tables, no corner)
gives `failures = 0` over 37 calibration cases, one whole scenario, a temperature ramp and six idle
cases, `timeout_flagged = 1` for a reference outside the range, `reset_unknown_bits = 0`,
`wake_word_clocks = 16` (limit 64) and `codes_lost = 0`. The ramp switches replica tables of the tt
process from -40 to 125 °C and back while PRBS7 runs through its modelled lane: 16002 words with no
error, 84 code steps, the codes on each table's target and the enables never all off. The idle cases
enter idle in the middle of three pull-up and three pull-down searches, hold it past the watchdog and
wake with no code lost and no flag. Tap writes while PRBS7 runs and 22 stepper cases (both carries
both ways, the pull-down code alone, walks, and tap writes across the main carry and into a step)
pass an enable monitor that saw 142 word changes and 130 code steps with no unmapped word, no group
on without its pre-driver a word clock earlier and no `en_load` off a change.

The drawn slice (`signoff run signoff/slice.toml`) passes the kit's KLayout DRC deck with no
violation and matches its schematic in LVS (235 devices and 59 ports). The kit deck's step for the
recommended space beside a wide TopMetal2 line (TM2.bR, 5 µm beside a line wider than 5 µm over a
run of more than 50 µm) reports no place on TopMetal2 straps drawn 2 µm apart, so `layout/rules.py`
reads that rule on the layer alone, and `make layout-slice` fails on any place it finds; the
slice's nearest TopMetal2 straps are 5.0 µm apart. It measures 528.8 by
212.9 µm, 112603 µm² in LVS's count. Its pad bus is 0.290 Ω and its supply rails 0.43 to 0.49 Ω from
port to farthest column, as `make layout` computes them from the drawn metal. Each resistor head
reaches the bus through a stack of its own, which adds 12.3 Ω in series with its unit (0.9%); the
extraction holds capacitance only, so neither it nor the replicas carry that stack. `doc/slice_layout.png`
shows it.

The drawn serializer (`signoff run signoff/serializer.toml`) passes the same DRC deck and matches its
schematic in LVS (873 devices and 21 ports). It measures 162.8 by 73.2 µm (11925 µm²), and its gated
clocks carry 83 to 88 fF (1.25 GHz and 312.5 MHz) and 43 fF (625 MHz) of typical extracted wiring
each. Each latch of its final level is a latch pair whose true and complement outputs leave the clock
edge through stages of equal size and load, and each tap's two selects take the two rails of the
same latches through pass gates, so the P and N outputs follow their clock together. Its bench reads
every latch and select boundary, with data settled at 10% and 90% of the supply, setups in half the
period of the clock that times them and holds in the line's 400 ps UI. A `signoff run` by hand of
ef3a5f8 gave, at tt, slow and fast with both d8 launches, a smallest margin of 0.171, 0.165 and
0.157 UI (`serializer_margin`, at least 0.15), 5.11, 9.34 and 5.33 ps of P to N skew at the outputs
(`serializer_skew`, at most 10 ps) and 6.06, 7.98 and 4.03 ps of duty-cycle error of the 1.25 GHz
clock at the final mux2 (`serializer_dcd`, at most 10 ps), with no bit error; the datasheet and the
design notes give how the serializer came there. `doc/serializer_layout.png` shows it.

The plots are `doc/lane_eye_tt.png` and `doc/lane_eye_slow.png` (the far-end eyes of the extracted
lane in the lane benches of the `make check` run named above, drawn by `buckle.eye.plot`), `doc/bathtub.png` (the model at tt,
`make bathtub`), `doc/training_trace.png` (one calibration on the model, `make trace-plot`),
`doc/channel_loss.png`, `doc/slice_layout.png` and `doc/serializer_layout.png` (`make layout-plot`). The datasheet gives every
figure with its run, met or not, with the serializer and driver benches, the d8 window, the
temperature drift and the crossed corners.

### Tracking

The codes track temperature with the driver on. After the power-up calibration the logic searches
on the replicas again every millisecond, starting from the codes it holds, and its code stepper moves
both codes toward each result one quarter-unit at a time. The codes hold the impedance at the
supply of the last search. A supply that moves afterwards moves the impedance with it until the
next search. A step, like a write of the tap registers
with the driver on, switches the enable word straight from one mapped word to the next. The logic
turns on the pre-drivers of both words (`pre_en`) a word clock before the switch and keeps them on
until a word clock after it, so every segment that turns on already has its gate following the data.
It raises `en_load` in the word clock of the switch, and the lane's enable drivers take the new word
on the next `clk312` edge and deliver it to every segment of both slices together. A step takes four
word clocks (plan, pre-drivers, switch, trailing pre-drivers). vref and the replicas are on only
during a search, whose simulated draw of 15.0 mW averages 6.5 to 8.9 µW at one search a
millisecond (the datasheet's running-power table).

`make drift` calibrates at -40 °C at each process and then holds or tracks the codes (extracted
slice, the datasheet has every figure). It also trains the taps at the corner's own temperature as
the lane does, and writes each process's codes at -40, 27 and 125 °C and its taps into
`bench/code_range.json`, which the `transitions` bench reads (`make drift` by hand of ea1aec1's
design):

| Z_pu / Z_pd | tt | slow | fast |
|---|---|---|---|
| At -40 °C, where the codes were found | 50.17 / 49.62 Ω | 51.13 / 50.98 Ω | 50.09 / 49.55 Ω |
| Held at 27 °C | 58.50 / 56.72 Ω | 58.93 / 56.60 Ω | 58.77 / 57.79 Ω |
| Held at 125 °C | 70.23 / 70.14 Ω | 69.66 / 68.34 Ω | 71.12 / 72.29 Ω |
| Tracked at 27 °C | 50.50 / 50.05 Ω | 50.62 / 50.34 Ω | 50.38 / 49.88 Ω |
| Tracked at 125 °C | 50.05 / 50.01 Ω | 50.26 / 50.10 Ω | 50.22 / 50.32 Ω |

Held codes drift by about 40% from -40 to 125 °C, because the rsil (3100 ppm/K) takes 62% of the
unit.

The `transitions` bench (`signoff sim signoff/buckle_tx.toml transitions` at each corner) steps the
codes during traffic where each process can fail. `make drift` writes each process's calibrated codes
at -40, 27 and 125 °C and its trained taps into `bench/code_range.json` (generated). Within that
range the bench takes the step of each bank that switches the most groups, and runs its deck at the
temperature where the mean of the tracked pull-up and pull-down codes reaches the middle of the step
(a `.temp` in place of the corner's, with the corner's process and supply). It fails when the
pull-up or the pull-down lies outside 45 to 55 Ω there on either code. Both codes step up and down
inside a run, at a run's exit and on an isolated bit, in consecutive word clocks. The main carry
deck also writes w_post by one across the main carry and back while PRBS7 runs, and the post carry
deck runs a tracking search's replica decisions on the driver pair: the calibration front end with
its ZQ resistor, its pins from the RTL's search on the replicas of the same process and temperature,
with the last pull-up decision beside the first step and a pull-down decision four word clocks later.
The logic's pins, with the stepper's own records from the RTL (the bench fails where they differ
from the plan), drive the lane's enable drivers and the retiming cell at the routed logic's latest
arrival. The bench also runs the enable drivers alone, with every pin at the earliest arrival that
the SDC allows (0.05 ns after the word clock edge), every pin at the latest (2.9 ns), and `en_load`
and the enables at opposite ends both ways, and fails on any wrong, missing or extra crossing.

| Figure (extracted slices, `transitions` bench in the `make check` run by hand of 425e35b's design) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Codes from -40 to 125 °C (pull-up, pull-down), trained w_pre / w_post | 93 to 131, 95 to 135, 0 / 44 | 112 to 156, 116 to 159, 0 / 45 | 75 to 107, 81 to 117, 0 / 43 | |
| Main carry deck: step, temperature | 97 ↔ 98, -25.6 °C | 147 ↔ 148, 88.0 °C | 95 ↔ 96, 48.0 °C | |
| Its tap write across the main carry | w_post 44 ↔ 43 at 97 | 45 ↔ 44 at 147 | 43 ↔ 44 at 96 | |
| Post carry deck with a search's decisions: step, temperature | 113 ↔ 114, 47.0 °C | 133 ↔ 134, 36.2 °C | 92 ↔ 93, 34.0 °C | |
| Z_pu and Z_pd on the decks' codes at their temperatures | 49.39 to 50.44 Ω | 49.91 to 50.68 Ω | 48.39 to 51.87 Ω | 45 to 55 Ω |
| Far-end errors / bits counted, 14 events | 0 / 226 | 0 / 226 | 0 / 226 | 0 in at least 127 |
| Worst sample from the slicing level | 118.6 mV | 125.3 mV | 134.4 mV | 20 mV (`code_step_margin`) |
| Spread of the switched inner gates at the slice ports | 18.1 ps | 18.5 ps | 12.6 ps | 40 ps plan line |
| Driver pair droop, data alone / with the search | 13.4 / 28.7 mV | 13.4 / 27.8 mV | 15.9 / 30.5 mV | 20 mV plan line |
| Enable drivers alone at the SDC's earliest and latest arrivals: wrong, missing or extra crossings, worst spread | 0, 11.3 ps | 0, 10.7 ps | 0, 8.5 ps | |
| CPU: step decks, timing cases, clock gate, whole bench | 684, 62, 111, 870 s | 594, 58, 97, 760 s | 685, 57, 120, 871 s | 1,500 s for three |

The search on the replicas of the deck's own process and temperature finds 113 / 114 at tt,
134 / 134 at slow and 90 / 96 at fast, against the tracked 112.7 / 114.3, 133.3 / 133.6 and
89.4 / 95.6 that the bench reads from the table there. The search's pull-down decisions (PU-B against
PD, about 12 mA from vddq to vssq) set the droop, about 1 ns after `cal_en` rises, and leave the
margin within 0.3 mV (133.9 mV with them at tt, 134.2 mV for the same deck without the front end,
14.4 mV of droop, a run by hand of the bench on 3c10aec). The droop stands in `signoff/pending` (`decision_droop`). The signed-off decks do not read each event's
far-end disturbance, which needs a reference deck for each state: `make transitions-full
CORNER=...` runs them by hand.

### Enable drivers

The 34 inner-gate enables load from a quarter-unit to 32 units of gates in the two slices, so the
lane drives them itself (`levels/enable_drive.spice`). Each pin has a static flop (`en_flop`) on a
`clk312` clock of its own, which a clock buffer (`clkbuf`) passes only while the logic's `en_load`
is high, so the flops are clocked only in the word clock of a change. Each group has a gate and two
stages (`en_buffer_pu`, `en_buffer_pd`) whose last stage is scaled to that group's inner gates and
wires in both slices, with dummy gates that give every group's gate stage the same load. The
outputs are off while either the logic's `clk_en` or the retimed one is low (`en_gate`), so the pads
float in idle and at power-up before any clock runs. The 17 pre-driver enables pass through plain
buffers (`en_prebuf`). A free clock that stops while the lane runs leaves the last word driving.

| Figure (`make enable-drive` and `make power-up`, runs by hand on the extracted slices) | tt | slow | fast | Plan line |
|---|---|---|---|---|
| Spread of the inner-gate crossings over 7 word changes, every group both ways | 18.2 ps | 25.6 ps | 13.5 ps | 40 ps |
| Bench clock edge to the earliest / latest crossing | 631 / 650 ps | 881 / 906 ps | 461 / 475 ps | |
| Power with the word steady and `clk312` running | 5.8 µW | 8.0 µW | 6.5 µW | 0.25 mW at tt |
| Largest pad current with the clocks still and the flops and retiming cell set on by `.ic`, after the release (over the last ns) | 8.6 µA (0.32 µA) | 10.8 µA (0.30 µA) | 23.5 µA (0.85 µA) | no drive (about 14 mA a pad) |

The block holds 1,203 MOS instance lines. The pad currents of the power-up deck are the common-mode
settling of the pads once ngspice releases the `.ic` nodes: both pads carry the same current, and
every enable stays off (at fast enpub6 never falls below 1.2576 V and enpd6 never rises above
3.7 mV). The same deck on the design before the enable drivers, with only the retiming cell set on
and the enables at their reset levels, gave at most 3.0 nA (runs by hand).

### Clock gate

The logic's `clk_en` arrives 1.05 to 2.82 ns after its word clock edge, across rising edges of the
1.25 GHz clock on which the clock buffers' enable latches close. A retiming cell
(`cells/en_retime.spice`) beside the clock buffers takes it on the rising edge of the free 312.5 MHz
clock, to which the SDC times `clk_en`, and passes it through two flops on falling edges of the
1.25 GHz clock, so the retimed enable moves a quarter period away from every closing latch. In idle
the cell stops the whole 1.25 GHz domain, as the schematic cells show at every corner and the drawn
serializer at tt. On the drawn serializer at slow, the retiming cell fails to pass a falling
`clk_en`. Its gated 1.25 GHz clock pair does not swing fully under the drawn wire, so the gated clocks
keep running in idle and after power-up. The driver still turns off in idle. Idle power is specified
at tt. A gate latch, open only while the 1.25 GHz and 625 MHz
clocks are both low, holds `en1g25` high until the low of `clk_en` has passed the last flop, and
`en1g25` gates the cell's own 1.25 GHz flops and the clock delay in front of the 1.25 GHz clock
buffer. The domain restarts two 1.25 GHz periods after the sampling edge, so the retimed enable
rises about 2.95 ns after its sampling edge and falls about 1.3 ns after it. The `transitions` bench sweeps `clk_en`
from -160 to +80 ps around the sampling edge, 20 ps apart and 5 ps apart where the first flop
changes edge, into the retiming cell, the clock delay and the three clock buffers with their loads.
Each switch off and on must give exactly one clean stop or start on all six gated outputs and on
the gated 1.25 GHz clocks of the cell and of the clock delay.

| Figure (schematic cells with the extracted serializer's wire, the `transitions` bench's sweep in the `make check` run by hand of 425e35b's design) | tt | slow | fast |
|---|---|---|---|
| Switches with a runt, a missing or an extra pulse (schematic cells; the drawn cell fails at slow, above) | 0 of 38 | 0 of 38 | 0 of 38 |
| Smallest distance from a retimed edge to a closing latch | 252.3 ps | 198.0 ps | 293.4 ps |
| Smallest distance from an `en1g25` edge to a rising edge of the 1.25 GHz clock | 228.9 ps | 141.4 ps | 277.1 ps |
| Latest retimed enable after the sampling edge | 2.95 ns | 3.00 ns | 2.91 ns |
| CPU of the sweep | 111 s | 97 s | 120 s |

### Running power

While the lane sends PRBS7 at tt it draws 27.63 mW (11.05 pJ a bit): 19.63 mW in the transistor lane
(the energy row's 7.850 pJ in the CI run of 4d603cd, of which the enable drivers draw 2.5 µW),
7.99 mW in the routed logic (OpenSTA on the routed netlist with PRBS activity set by hand, an
estimate) and 6.5 to 8.9 µW for the calibration front end averaged over the tracking interval (its
simulated 15.0 mW while a search runs, a run by hand). OpenSTA's power debug shows 2.99 mW of the
logic's figure as flip-flop clock-pin power counted a second time; without it the lane draws
24.63 mW. The logic grew by the registered map and the pre-driver enables. The datasheet gives the
parts and the activities.

### CPU seconds of each bench

From the `make check` run by hand of 425e35b's design on eight cores, with the machine otherwise idle.
CPU seconds vary between runs on this machine: the same design's `make check` took 5,814 CPU s in
the CI run of 7629ab3 and 8,051 CPU s in that of 96af5cf, and the lane at fast took 2.57 s a bit in
the run of ea1aec1's design against 3.07 s a bit for that design and 3.11 s a bit for 425e35b's in
two lane runs by hand side by side, the machine otherwise idle (6375 and 6382 time points). CPU
seconds differ between machines by up to twice: the lane benches of 4b662e0 took 1.4 to 1.6 times
these seconds on the machine then shared with other runs.

| Bench | tt | slow | fast | Plan line |
|---|---|---|---|---|
| `lane` (calibration, model, RTL and transistor lane) | 577 (2.87 s a bit) | 553 (2.73 s a bit) | 664 (3.30 s a bit) | 2,200 s for three, 3 s a bit (missed at fast) |
| `zcal` under the lane's supply noise, each of 8 samples | 21.0 to 28.4 over the three corners, 579 for 24 | | | 1,200 s for 24 |
| `blocks` (ngspice, plus the model's Python) | 135 | 84 | 73 | 700 s for three |
| `transitions`, code steps, timing cases and the clock gate's sweep | 870 | 760 | 871 | 1,500 s for three |
| of which the two step decks (288 UI) | 684 | 594 | 685 | |
| of which the enable drivers' timing cases | 62 | 58 | 57 | |
| of which the clock gate's sweep | 111 | 97 | 120 | |
| `logic` (no corner) | 8 | | | |
| `flow` (no corner, reads the reports and runs OpenSTA's power) | 4 | | | |

A whole `signoff run` also reruns the `blocks` bench at three corners for each of the two planted
circuit faults after `make layout-slice`, the `logic` bench for each of the two planted logic
faults, and LVS for the planted layout fault. The serializer's sign-off (`signoff/serializer.toml`)
ran its two decks at tt, slow and fast in 350, 309 and 386 CPU s (by hand of ef3a5f8).

That `make check` took 1304 s of wall time and 7,439 CPU s, as it prints them, within the plan's
30 minutes and 9,000 CPU s:

| Stage of `make check` | Wall | CPU |
|---|---|---|
| Tests, layout with the sign-off of `signoff/slice.toml`, `signoff/serializer.toml` and `signoff/zcal_front.toml`, and `make flow`, side by side | 368 s | 1,336 s |
| `signoff run signoff/buckle_tx.toml` | 936 s | 6,103 s |

### Open items

In the `make check` run by hand of 425e35b's design all 29 rows of `signoff/buckle_tx.toml` were
met, with the drawn slice and serializer extracted, and the stretch row `energy_stretch` was missed
(9.81 pJ at tt). `signoff/slice.toml` and `signoff/serializer.toml` were signed off in the same run.
`signoff/zcal_front.toml` stays `SIGNOFF OPEN`, because the front end is not drawn yet.
`signoff/pending` holds what is not met or not built, and CI prints it:

- `zcal_front:spec:front_end_error` and `zcal_front_drawing`: the calibration front end is not
  drawn yet, so its configuration has no layout, its DRC, LVS and pex print N/A, and its bench does
  not exist.
- `review_J3`, `review_J4` and `review_K4`: review cases whose tests are not built yet (the enable
  flops loaded at reset with a power-up deck that runs the clocks, carry decks that step each side at
  its own temperature, and the CPU split and cuts). `review_I4` comes with the drawn front end.
- `die_pad`: 1.13 to 1.22 pF against the plan's 0.8 pF, and 12.14 to 12.68 dB of return loss in the
  least state against the plan's 14 dB (the row's 12 dB is met).
- `idle_logic_budget`: the routed logic's 0.168 mW of idle power against the plan's 0.05 mW (the
  idle row is met at 0.307 mW).
- `serializer_clock`: the lane reads 22.8 ps of duty-cycle error of the 1.25 GHz clock at slow on its
  own core pair against the plan's 10 ps; the serializer bench reads at most 8.0 ps, and every P to N
  skew meets the plan.
- `pad_edges`: the pads rise 10.1 ps before they fall at tt, against the plan's 10 ps.
- `energy_budget` and `serializer_energy`: the lane at tt spends 9.81 pJ a bit against the plan's
  6.8 pJ, and the serializer with its clocks 1.70 pJ against 1.2 pJ (above).
- `driver_edges`: the driver bench's edge measure reads a net of the schematic slice, so `make
  driver` and the crossed runs of it stop before the pad edges.
- `supply_noise`: the zcal bench's replay of the lane's supply noise still describes the lanes
  before the segment's rework, because `make supply-noise` stops in its description step on lanes
  with the drawn serializer.
- `traffic_decisions`: decisions taken under the lane's supply noise move the pull-up by 0.53 to
  0.58% in four of eight samples at fast, against the plan's 0.5% line (tt, slow and the pull-down
  are within it).
- `decision_droop`: a tracking search's pull-down decisions droop the driver pair by 27.8 to
  30.5 mV with the data, against the plan's 20 mV (13.4 to 15.9 mV without them).
- `step_disturbance`: the disturbance of each event is not read on the present decks, which need
  a reference deck for each state; on the earlier decks the main carry's up steps disturbed the far
  end by up to 25.02 mV at tt and 27.2 mV at slow against the plan's 25 mV (runs by hand of `make
  transitions-full`).
- `lane_cpu`: the transistor lane's 3.30 CPU s a bit at fast against the plan's 3 s; the same lane on
  the design before the TopMetal2 change took 3.07 s a bit beside this design's 3.11 s in runs side
  by side, so the miss follows the machine's speed on the day.
- `transitions_cpu`: the transitions bench's 2,501 CPU s for three corners against the plan's
  1,500 s.

Each of `die_pad` and `idle_logic_budget` has three or more recorded attempts in
`doc/design_notes.rst`. The rows of the specification's own list are met.

## Getting started

The project needs a machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11,
Icarus Verilog (`iverilog`, `vvp`), Yosys with `read_slang` built in, KLayout (which draws the slice
with the kit's PCells), Magic (which extracts it), OpenROAD with OpenSTA (`openroad`, `sta`) and the
OpenROAD-flow-scripts for ihp-sg13g2 under `$FLOW_HOME`, and `make`. It also needs
`signoff`, the sign-off command installed on the machine, which runs the benches at every corner and
holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` from it means
signed off. While rows stand in `signoff/pending` its last line is `SIGNOFF OPEN`.

To run the lane at the typical corner, print its errors and eye and write an eye diagram to
`build/lane/tt/eye.png`:

```
make lane
```

On a fresh clone `make lane` first draws and extracts the slice and the serializer (`make
layout-slice` and `make layout-serializer`, about a minute) and routes the logic (`make flow`, about
seven minutes on four threads), because the lane simulates the extracted blocks and switches
`clk_en` and the enables at the routed logic's latest arrival. It redraws a block whenever a cell,
level or layout script is newer than its extraction.
On a fresh clone of commit 90f81ee, before the enable drivers, `make lane` drew and extracted the
slice, routed the logic and printed that commit's tt column: 0 errors in 127 bits, 284.90 mV and
0.856 UI, 7.895 pJ a bit, with 2.82 CPU seconds a bit for the transistor lane. It has not been run
on its own since.

To pass the tests and then the whole sign-off of every configuration in `signoff/`:

```
make check
```

Both commands install the Python packages they need (numpy, scipy, scikit-rf, matplotlib and pytest)
first. `make lane CORNER=slow` runs another corner. `make zcal`, `make blocks`, `make logic`,
`make serializer` and `make driver` run the other benches, `make crossed` runs the crossed corners, and
`make corners` records every bench at every corner. `make transitions` steps the codes during
traffic, `make transitions-full` does so at every placement with the far-end disturbance of each
step, `make enable-drive` switches every enable group through the enable drivers, `make power-up`
holds the clocks still with the enable flops set on, `make drift` holds and tracks the codes from -40 to 125 °C at the three processes,
`make zcal-quiet` runs the zcal bench without the lane's supply noise, `make supply-noise` measures
that noise again from three lane runs, and `make ramp-tables` regenerates the logic bench's replica
tables. `make layout` draws and extracts the slice and the serializer, and
`make flow` routes the logic. `make layout` builds every drawn block, each on a target of its own
(`make layout-slice`, `make layout-serializer`), so a planted fault rebuilds only its block. `make current-density CORNER=...`
reruns the lane with every rsil current saved. `make check` runs the tests, the layout with the sign-off of the drawn
blocks (`signoff/slice.toml`, `signoff/serializer.toml`) and the flow side by side, and then signs off
the lane (`signoff/buckle_tx.toml`), whose `blocks` bench reads the routed logic. The benches run by hand
take the slice's extraction once it is built, or else its schematic, and say which, and `make blocks`
needs the routed logic. `make d8-window` drives d8 at both ends of the routed window, and
`make clock-gate` switches `clk_en` straight into the clock buffers while the clocks are high and
counts runts on the gated clocks.

## Calibration

Three replicas of the main bank (PU-A, PU-B and PD, `levels/replica.spice`) are built from the segment
cells, and each code bit is ANDed with `cal_en`, so no replica conducts outside a decision. PU-A drives
the ZQ pad (node X) into the bench's 50 Ω to VSS, and PU-B, set to the pull-up code found, meets PD at
node Y. Transmission gates select X or Y and swap the comparator's inputs, and a StrongARM with an SR
latch compares the node with `vref`, a divider of the driver pair with 1 kΩ rppd legs and 1.2 pF of
MIM bypass to each rail, off in idle. vref divides the same pair as the replicas, so the supply noise
of the data moves it and node Y alike while tracking decides. The logic decides twice at each code, once swapped, follows each decision to its flip code and
settles on the mean of the two, so the comparator's offset cancels without a trim. The calibration
bench finds the replica impedance per code and the four thresholds (X and Y, each swap state) from
transistor runs with real `cal_clk` edges, and the RTL then searches on that table.

## Routed logic

`make flow` (`flow/run.sh`) takes `tx_core` through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts for ihp-sg13g2, `$FLOW_HOME`, default `/opt/orfs/flow`) with the slow and fast
Liberty and a 5% derate, and times each corner in an OpenSTA session of its own on the routed netlist.
`make check` runs it beside the tests and the drawn blocks' sign-off, before the lane's. The `flow` bench
(`signoff sim signoff/buckle_tx.toml flow`) reads the flow's reports:

| Figure (routed tx_core) | Result | Limit |
|---|---|---|
| Detailed-route violations | 0 | 0 (`flow_violations`) |
| Worst setup slack, slow / fast | 0.164 / 0.700 ns | 0 (`flow_setup`) |
| Worst hold slack, slow / fast | 0.138 / 0.059 ns | 0 (`flow_hold`) |
| d8 arrival after the `clk312` falling edge, earliest / latest | 0.367 / 0.979 ns | 1.22 ns (20% of the first level's UI left at slow) |
| `clk_en` arrival after its `clk312` edge, latest at fast / slow | 1.145 / 2.736 ns | 2.9 ns (0.3 ns setup at the retiming cell) |
| `en_pu_b` and `en_pd` arrival, earliest / latest at slow | 2.300 / 2.678 ns | 2.9 ns (0.3 ns setup at the enable flops) |
| `en_load` arrival, earliest / latest at slow | 2.349 / 2.605 ns | 2.9 ns (0.3 ns setup at the flops' clock gate) |
| `pre_en` arrival, earliest / latest at slow | 2.352 / 2.642 ns | 2.9 ns (timed like the enables, so a pre-driver leads its group by a word clock) |
| Standard cells and their area | 4847, 71177 µm² | |
| Die area | 182645 µm² | |
| Idle power at tt (OpenSTA, typical Liberty) | 0.167 mW | added to `idle_mw` |
| Running power at tt (OpenSTA, PRBS activity set by hand) | 7.99 mW (4.99 mW counting each clock pin once) | |
| CPU of `make flow` | 991 s on four threads | 15 CPU minutes |

These figures come from `make flow` and the flow bench in the CI run of commit 3c10aec. The SDC
(`flow/tx_core.sdc`) holds d8 to arrive by 1.22 ns after the falling edge of `clk312`, the latest
launch that leaves the first level 20% of its 3.2 ns UI as setup at slow in the serializer bench, and
times `clk_en` to the retiming cell's `clk312` edge and `en_pu_b`, `en_pd`, `en_load` and `pre_en`
to the enable flops' edge, each with 0.3 ns of setup. The code stepper's map now registers its rounded tap
counts halfway, which took the plan path from 0.006 ns of setup slack at slow to 1.10 ns (an OpenSTA
query by hand on the routed netlist) and added about 100 cells. `make d8-window` drove d8 at both
ends of an earlier routed window (0.373 and 1.027 ns, which hold today's 0.367 to 0.979 ns) at slow
and fast, and the tree was error-free in all four runs (71 bits a tap each). The blocks bench adds
the routed logic's idle power to `idle_mw`. That share, 0.167 mW, misses the plan's 0.05 mW and
stands in `signoff/pending`. With the drawn serializer the whole idle power is 0.311 mW (a run by
hand), under the 0.5 mW row.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file, listed as cells in the sign-off configuration |
| `levels/` | blocks built only from leaves: `mux2`, `serializer`, `enable_drive`, `driver_side`, `slice`, `tx_lane`, `replica`, `zcal_sense`, `zcal_front` |
| `layout/` | the slice's layout script, its wire resistance, its extraction and its plot |
| `rtl/` | the SystemVerilog logic, one module a file |
| `flow/` | the logic's OpenROAD flow script, its SDC, and the OpenSTA scripts for each corner and for idle power |
| `tb/` | Icarus testbenches, with the behavioural replica and the modelled lane |
| `buckle/` | Python: channel, model, eye and supply measurements, PRBS, codes, calibration and RTL runs, stimulus, the lane's supply noise, each process's code range, the code-step decks, the replica decisions on the driver pair and the lane bench |
| `bench/` | benches for the serializer, the clock gate, the d8 window, the driver side, calibration, the blocks, the code steps (`transitions`), the logic, the flow, temperature drift and the crossed corners, the logic bench's table generator, and the lane's measured supply noise and each process's code range (both generated) |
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
| `en_pu_b`, `en_pd` | 17 each | out | driver group enables, all off in idle; a code step or tap write switches straight to the new mapped word, taken by the lane's enable flops on the next `clk312` edge |
| `pre_en` | 17 | out | pre-driver enables, on for the union of the old and the new word from a word clock before a change to a word clock after; all off in idle |
| `en_load` | 1 | out | high in the word clock in which `en_pu_b` or `en_pd` changes, which clocks the lane's enable flops |
| `rcode_pua`, `rcode_pub`, `rcode_pd` | 8 each | out | replica group bits, gated by `cal_en` |
| `cal_en`, `cal_sel`, `cal_swap`, `cal_clk`, `vref_en` | 1 each | out | calibration front end controls |
| `cmp_out` | 1 | in | comparator decision, through a two-flop synchroniser |

| Address | Register | Bits |
|---|---|---|
| 0 | CONTROL | 0 run, 1 idle, 2 recalibrate (reads 1 while pending), 3 PRBS31, 4 payload |
| 1 | TAPS | [6:0] w_pre, [14:8] w_post, in 128ths |
| 2 | STATUS | 0 calibration done, 1 time-out, 2 lock, 3 running, 4 stepping |
| 3 | ERRORS | checker error count, cleared by any write |
| 4 | CODES | [7:0] N_pu, [15:8] N_pd, in quarter-units |

## Ports of the lane

| Port | Width | Direction | Function |
|---|---|---|---|
| `d0` to `d7` | 8 | in | parallel data at 312.5 MHz, launched on the falling edge of `ck312`; `d0` leaves first |
| `ck312`, `ck625`, `ck1g25` | 3 | in | aligned bench clocks, rising edges together |
| `clk_en` | 1 | in | clock gate for idle, active high, taken on the `ck312` rising edge by the retiming cell |
| `enpub0` to `enpub16` | 17 | in | pull-up group enables, active low, shared by both sides |
| `enpd0` to `enpd16` | 17 | in | pull-down group enables, active high, shared by both sides |
| `padp`, `padn` | 2 | out | die pads |
| `vdd`, `vss` | 2 | supply | core pair: serializer, clocks, tap buffers, pre-drivers |
| `vddq`, `vssq` | 2 | supply | driver output pair |

The tree was run error-free with d8 launched up to 1.55 ns after the falling edge of the bench's
312.5 MHz clock at every corner (see the datasheet). The flow holds d8 to 1.22 ns, which leaves the
first level 20% of its UI as setup at slow, and the routed logic's d8 arrives 0.375 to 0.996 ns after
that edge. `clk_en` must arrive 0.3 ns before the `ck312` rising edge that takes it.

Enable bits 0 to 7 are the main bank (0.25, 0.5, 1, 2, 4, 8, 16 and 16 units), bits 8 to 12 the post
bank (0.5 to 8 units) and bits 13 to 16 the pre bank (0.5 to 4 units).
