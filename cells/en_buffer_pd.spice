* Pull-down enable buffer
.subckt en_buffer_pd qb off enpd vdd vss copies=1
* The middle and last stages scale with copies, and dummy gates fill the middle stage up to 48
* units, so the gate sees the same load in every group and each group's delay matches. copies
* must lie between 1 and 47.

* gate, enpd low while off is high
XP2 nor off vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=6        ; series pair, off is static while data runs
XP1 a qb nor vdd sg13_lv_pmos w=13.5u l=0.13u ng=6           ; switching input next to the output, rise as fast as the pull-up's gate
XN1 a qb vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2            ; fall as fast as the pull-up's gate
XN2 a off vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2           ; as XN1

* middle stage, scaled to the group
XP3 b a vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m={copies}       ; fan-out about four onto a last-stage copy
XN3 b a vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m={copies}      ; wider than half of XP3, so b falls as fast as it rises at slow

* dummy gates, the rest of the 48 middle units
XP4 vdd a vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m={48-copies}  ; as XP3
XN4 vss a vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m={48-copies} ; as XN3

* last stage, scaled to the group
XP5 enpd b vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=1 m={copies}    ; a copy drives about 11 fF of inner gates and wire
XN5 enpd b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m={copies}    ; about half of XP5 for equal edges
.ends en_buffer_pd
