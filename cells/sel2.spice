* Clocked 2:1 select with pass gates
.subckt sel2 a b s sb y vdd vss

* a pass gate, on while s is low
XN1 z sb a vss sg13_lv_nmos w=1.4u l=0.13u ng=1          ; passes a falling z, with no stacked node to hold a charge
XP1 z s a vdd sg13_lv_pmos w=3.3u l=0.13u ng=1           ; passes a rising z, 2.4 times the n side

* b pass gate, on while s is high
XN2 z s b vss sg13_lv_nmos w=1.4u l=0.13u ng=1           ; mirror of the a gate
XP2 z sb b vdd sg13_lv_pmos w=3.3u l=0.13u ng=1          ; mirror of the a gate

* output buffer
XP5 w z vdd vdd sg13_lv_pmos w=7.6u l=0.13u ng=3           ; fan-out about three into the last stage
XN5 w z vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2         ; ratio set for equal rise and fall at the output with XP6
XP6 y w vdd vdd sg13_lv_pmos w=23u l=0.13u ng=8          ; 60 fF pre-driver bank with 10-90% edges under 50 ps
XN6 y w vss vss sg13_lv_nmos w=9u l=0.13u ng=4           ; as the p side, the kit's p is 2.7 times weaker here
.ends sel2
