* Pull-up enable buffer
.subckt en_buffer_pu qb on enpub vdd vss copies=1
* The middle and last stages scale with copies, and dummy gates fill the middle stage up to 48
* units, so the gate sees the same load in every group and each group's delay matches. copies
* must lie between 1 and 47.

* gate, enpub high while on is low
XP1 a qb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2              ; fan-out about four onto the 48 middle units
XP2 a on vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2              ; as XP1, on is static while data runs
XN1 a qb nand vss sg13_lv_nmos w=6.5u l=0.13u ng=2           ; switching input next to the output, sets the fall to match the rise
XN2 nand on vss vss sg13_lv_nmos w=6.5u l=0.13u ng=2         ; as XN1

* middle stage, scaled to the group
XP3 b a vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m={copies}       ; fan-out about four onto a last-stage copy
XN3 b a vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m={copies}      ; wider than half of XP3, so b falls as fast as it rises at slow

* dummy gates, the rest of the 48 middle units
XP4 vdd a vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m={48-copies}  ; as XP3
XN4 vss a vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m={48-copies} ; as XN3

* last stage, scaled to the group
XP5 enpub b vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=1 m={copies}   ; a copy drives about 11 fF of inner gates and wire
XN5 enpub b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m={copies}   ; about half of XP5 for equal edges
.ends en_buffer_pu
