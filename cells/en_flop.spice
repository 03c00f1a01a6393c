* Enable flop
.subckt en_flop d ck ckb qb vdd vss

* master, open while ck is low
XP1 p1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; small, d is a routed pin of the logic
XP2 x1 ck p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; clock device next to x1
XN2 x1 ckb n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; clock device next to x1
XN1 n1 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; half the p width
XP3 m1 x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       ; drives the slave input and the hold loop
XN3 m1 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; half the p width
XP4 p4 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; hold loop, near minimum
XP5 x1 ckb p4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; on while ck is high
XN5 x1 ck n4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; on while ck is high
XN4 n4 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; minimum

* slave, open while ck is high
XP11 p11 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; a little wider than the master, x2 starts the timed path
XP12 x2 ckb p11 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1     ; clock device next to x2
XN12 x2 ck n11 vss sg13_lv_nmos w=0.4u l=0.13u ng=1      ; clock device next to x2
XN11 n11 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1     ; half the p width
XP13 s x2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       ; drives the output inverter and the hold loop
XN13 s x2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1       ; half the p width
XP14 p14 s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      ; hold loop, near minimum
XP15 x2 ck p14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      ; on while ck is low
XN15 x2 ckb n14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; on while ck is low
XN14 n14 s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; minimum

* output
XP16 qb s vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1       ; fan-out about four onto the gate of the group buffer
XN16 qb s vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1       ; half the p width

* wire estimate
XC1 qb vss cparasitic c=1f                               ; a few um to the group buffer
.ends en_flop
