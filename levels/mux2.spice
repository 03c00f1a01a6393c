* Retimed 2:1 mux, single output, for the 312.5 MHz level
.subckt mux2_single a b ck ckb q vdd vss

* flip-flop on a
xam a ckb ck am amb vdd vss latch
xas am ck ckb as asb vdd vss latch

* flip-flop and latch on b, so b moves only while ck is low
* xbl closes on the edge that opens xbs, and xbs's clock to output holds bs there.
xbm b ckb ck bm bmb vdd vss latch
xbs bm ck ckb bs bsb vdd vss latch
xbl bs ckb ck bl blb vdd vss latch

* select
xselp asb blb ck ckb q vdd vss sel2_small
.ends mux2_single

* The same with wider latches, for the 625 MHz level
.subckt mux2_fast a b ck ckb q vdd vss

* flip-flop on a
xam a ckb ck am amb vdd vss latch_fast
xas am ck ckb as asb vdd vss latch_fast

* flip-flop and latch on b
* xbs is the narrow latch, so that its clock to output holds bs at xbl, which closes on the same
* edge, for 60 ps at fast.
xbm b ckb ck bm bmb vdd vss latch_fast
xbs bm ck ckb bs bsb vdd vss latch
xbl bs ckb ck bl blb vdd vss latch_fast

* select
xselp asb blb ck ckb q vdd vss sel2_small
.ends mux2_fast
