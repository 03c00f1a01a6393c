* Clocked 2:1 select, inverting, for the short nets of the lower levels
.subckt sel2_small a b s sb y vdd vss

* a leg, on while s is low
XP1 pa a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; stacked pull-up, about 2.2 times the n side
XP2 z s pa vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; clock device next to z
XN2 z sb na vss sg13_lv_nmos w=0.9u l=0.13u ng=1         ; clock device next to z
XN1 na a vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1        ; 2.9 um of input for the small latches that drive it

* b leg, on while s is high
XP3 pb b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; mirror of the a leg
XP4 z sb pb vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; mirror of the a leg
XN4 z s nb vss sg13_lv_nmos w=0.9u l=0.13u ng=1          ; mirror of the a leg
XN3 nb b vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1        ; mirror of the a leg

* output buffer
XP5 w z vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1         ; fan-out about three into the last stage
XN5 w z vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; ratio as in sel2
XP6 y w vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=3         ; about 20 fF of wire and two latch inputs
XN6 y w vss vss sg13_lv_nmos w=3u l=0.13u ng=1           ; ratio as in sel2
.ends sel2_small
