* Latch with complementary inputs and outputs
.subckt latch_pair d db en enb q qb vdd vss

* q rail from d: clocked inverter and output inverter, the same depth as the qb rail
XP1 pq d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; twice the n side for even edges
XP2 xq enb pq vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; clock device next to xq
XN2 xq en nq vss sg13_lv_nmos w=1u l=0.13u ng=1          ; clock device next to xq
XN1 nq d vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; 3 um of input, about half a select leg
XP3 q xq vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2        ; a select leg, a latch input and about 15 fF of wire
XN3 q xq vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1        ; as the p side, the kit's p is weaker

* hold loop of the q rail, on while en is low
XP5 pfq q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; only holds xq, near minimum
XP6 xq en pfq vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; near minimum, small clock load
XN6 xq enb nfq vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; near minimum, small clock load
XN5 nfq q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; only holds xq, near minimum

* qb rail from db, the mirror of the q rail
XP11 pqb db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; as XP1
XP12 xqb enb pqb vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; as XP2
XN12 xqb en nqb vss sg13_lv_nmos w=1u l=0.13u ng=1       ; as XN2
XN11 nqb db vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; as XN1
XP13 qb xqb vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2     ; as XP3
XN13 qb xqb vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1     ; as XN3

* hold loop of the qb rail
XP15 pfqb qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; as XP5
XP16 xqb en pfqb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; as XP6
XN16 xqb enb nfqb vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as XN6
XN15 nfqb qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; as XN5
.ends latch_pair
