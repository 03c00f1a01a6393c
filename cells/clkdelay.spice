* Gated clock delay, a gate and three inverters
.subckt clkdelay a en y vdd vss

* gate on the free clock, stopped in idle
XP1 m1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; small, so that the first stages set most of the delay
XN1 m1 a n1 vss sg13_lv_nmos w=0.59u l=0.13u ng=1      ; with XN5, for the least duty-cycle error at c1g25 over corners
XN5 n1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; static while enabled, switched only while a is low
XP5 m1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; holds m1 high while the gate is off

* delay, a second pair moves e and o ahead of the final level's opening
XP2 m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; as XP1
XN2 m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; half the p width
XP3 m3 m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; as XP1
XN3 m3 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; as XN2
XP4 y m3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2         ; sharp edges into the clock buffer's input
XN4 y m3 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1       ; as XP4
.ends clkdelay
