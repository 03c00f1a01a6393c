* Clocked 2:1 select, inverting
.subckt sel2 a b s sb y vdd vss

* a leg, on while s is low
XP1 pa a vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1        ; stacked pull-up, 2.4 times the n side for equal rise and fall
XP2 z s pa vdd sg13_lv_pmos w=3.3u l=0.13u ng=1          ; clock device next to z, the select edge sets the output edge
XN2 z sb na vss sg13_lv_nmos w=1.4u l=0.13u ng=1         ; clock device next to z
XN1 na a vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1        ; stacked pull-down, drives the buffer input

* b leg, on while s is high
XP3 pb b vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1        ; mirror of the a leg
XP4 z sb pb vdd sg13_lv_pmos w=3.3u l=0.13u ng=1         ; mirror of the a leg
XN4 z s nb vss sg13_lv_nmos w=1.4u l=0.13u ng=1          ; mirror of the a leg
XN3 nb b vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1        ; mirror of the a leg

* output buffer
XP5 w z vdd vdd sg13_lv_pmos w=7.6u l=0.13u ng=3           ; fan-out about three into the last stage
XN5 w z vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2         ; ratio set for equal rise and fall at the output
XP6 y w vdd vdd sg13_lv_pmos w=22u l=0.13u ng=8          ; 60 fF pre-driver bank with 10-90% edges under 50 ps
XN6 y w vss vss sg13_lv_nmos w=9u l=0.13u ng=4           ; as the p side, the kit's p is 2.7 times weaker here
.ends sel2
