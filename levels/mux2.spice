* Retimed 2:1 mux
.subckt mux2 a b ck ckb q qb vdd vss

* flip-flop on a, captures on the rising edge of ck
xam a ckb ck am amb vdd vss latch
xas am ck ckb as asb vdd vss latch

* flip-flop and latch on b, so b moves only while ck is low
* xbs opens on the same clock edge that closes xbl, and its clock to output with the drawn wire
* holds bs there. An open delay latch between them, which the schematic needed, made bl miss the
* select's b phase at slow once drawn.
xbm b ckb ck bm bmb vdd vss latch
xbs bm ck ckb bs bsb vdd vss latch
xbl bs ckb ck bl blb vdd vss latch

* two matched selects from the latches' two outputs
* Each select passes a while ck is low and b while ck is high, so a leaves first.
xselp asb blb ck ckb q vdd vss sel2
xseln as bl ck ckb qb vdd vss sel2
.ends mux2

* Single-output form for the levels whose complement output is unused
.subckt mux2_single a b ck ckb q vdd vss

* flip-flop on a
xam a ckb ck am amb vdd vss latch
xas am ck ckb as asb vdd vss latch

* flip-flop, delay and latch on b
* The open latch xbd and the drawn wire hold 0.15 of this level's UI at fast. A long-channel pair
* ahead of xbd, which the schematic needed, kept bl from changing before the select passed b at
* slow once drawn. Keep the delay under half a period at slow, so bl still changes when xbl opens.
xbm b ckb ck bm bmb vdd vss latch
xbs bm ck ckb bs bsb vdd vss latch
xbd bsb vdd vss bdb bd vdd vss latch
xbl bd ckb ck bl blb vdd vss latch

* select
xselp asb blb ck ckb q vdd vss sel2
.ends mux2_single

* Single-output form with a longer b delay for the 312.5 MHz level
.subckt mux2_single_long a b ck ckb q vdd vss

* flip-flop on a
xam a ckb ck am amb vdd vss latch
xas am ck ckb as asb vdd vss latch

* flip-flop, delay and latch on b
xbm b ckb ck bm bmb vdd vss latch
xbs bm ck ckb bs bsb vdd vss latch
xhd bsb bsbd vdd vss hold_delay len=0.8u
xbd bsbd vdd vss bdb bd vdd vss latch
xbl bd ckb ck bl blb vdd vss latch

* select
xselp asb blb ck ckb q vdd vss sel2
.ends mux2_single_long
