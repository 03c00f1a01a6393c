* Retimed 2:1 mux
.subckt mux2 a b ck ckb q qb vdd vss

* flip-flop on a, captures on the rising edge of ck
xam a ckb ck am amb vdd vss latch
xas am ck ckb as asb vdd vss latch

* flip-flop and latch on b, so b moves only while ck is low
xbm b ckb ck bm bmb vdd vss latch
xbs bm ck ckb bs bsb vdd vss latch
xbl bs ckb ck bl blb vdd vss latch

* two matched selects from the latches' two outputs
* Each select passes a while ck is low and b while ck is high, so a leaves first.
xselp asb blb ck ckb q vdd vss sel2
xseln as bl ck ckb qb vdd vss sel2
.ends mux2
