* Final level stand-in with matched latch pairs
.subckt latch d en enb q qb vdd vss
XP1 q d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends latch
.subckt latch_pair d db en enb q qb vdd vss
XP1 q d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP2 qb db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends latch_pair
.subckt sel2 a b s sb y vdd vss
XP1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends sel2
.subckt hold_delay a y vdd vss len=0.3u
XP1 y a vdd vdd sg13_lv_pmos w=0.3u l={len} ng=1
.ends hold_delay

.subckt pairmux a b ck ckb q qb vdd vss
xam a ckb ck am amb vdd vss latch
xas am amb ck ckb as asb vdd vss latch_pair
xbm b ckb ck bm bmb vdd vss latch
xbs bm bmb ck ckb bs bsb vdd vss latch_pair
xhd bsb bsbd vdd vss hold_delay len=0.8u
xbd bs bsbd vdd vss bd bdb vdd vss latch_pair
xbl bd bdb ckb ck bl blb vdd vss latch_pair
xselp asb blb ck ckb q vdd vss sel2
xseln as bl ck ckb qb vdd vss sel2
.ends pairmux

.subckt serializer e o c1g25 c1g25b pre_p pre_n vdd vss
xpre e o c1g25b c1g25 pre_p pre_n vdd vss pairmux
.ends serializer
