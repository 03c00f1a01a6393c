* Clock delay, four inverters
.subckt clkdelay a y vdd vss
XP1 m1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; small, so that the first stages set most of the delay
XN1 m1 a vss vss sg13_lv_nmos w=0.49u l=0.13u ng=1       ; ratio for the least duty-cycle error at c1g25 over corners
XP2 m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; as XP1, a second pair moves e and o ahead of the final level's opening
XN2 m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; as XN1
XP3 m3 m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; as XP1
XN3 m3 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; as XN1
XP4 y m3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2         ; sharp edges into the clock buffer's input
XN4 y m3 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1       ; as XP4
.ends clkdelay
