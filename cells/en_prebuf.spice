* Pre-driver enable buffer
.subckt en_prebuf pre_en preen vdd vss copies=1

XP1 b pre_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1              ; small load on the logic's pin
XN1 b pre_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1              ; half the p width
XP2 preen b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 m={copies}  ; a copy drives about 25 fF of pre-driver gates and wire
XN2 preen b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m={copies}  ; half the p width
.ends en_prebuf
