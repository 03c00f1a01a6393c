* Retimed 2:1 mux
.subckt mux2 a b ck ckb q qb vdd vss

* flip-flop on a, captures on the rising edge of ck
xam a ckb ck am amb vdd vss latch
xas am ck ckb as asb vdd vss latch

* flip-flop and latch on b, so b moves only while ck is low
* xbd is held open as a delay, because xbs opens on the same clock edge that closes xbl.
xbm b ckb ck bm bmb vdd vss latch
xbs bm ck ckb bs bsb vdd vss latch
xbd bsb vdd vss bdb bd vdd vss latch
xbl bd ckb ck bl blb vdd vss latch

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
xbm b ckb ck bm bmb vdd vss latch
xbs bm ck ckb bs bsb vdd vss latch
xbd bsb vdd vss bdb bd vdd vss latch
xbl bd ckb ck bl blb vdd vss latch

* select
xselp asb blb ck ckb q vdd vss sel2
.ends mux2_single
