* Static D latch, wider, for the 625 MHz level
.subckt latch_fast d en enb q qb vdd vss

* input clocked inverter, on while en is high
XP1 pd d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; twice the n side for even edges
XP2 x enb pd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; clock device next to x, fast when the latch opens
XN2 x en nd vss sg13_lv_nmos w=1u l=0.13u ng=1           ; clock device, 1.7 times latch's for the 625 MHz slave's setup at slow
XN1 nd d vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; as XN2

* outputs
XP3 q x vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1         ; drives the next latch's 3 um input and its wire
XN3 q x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1         ; half the p width, even edges
XP4 qb q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1        ; drives one select leg of sel2_small
XN4 qb q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; as XP4

* hold loop, on while en is low
XP5 pf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; only holds x, near minimum
XP6 x en pf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1         ; near minimum, small clock load
XN6 x enb nf vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; near minimum, small clock load
XN5 nf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; only holds x, near minimum
.ends latch_fast
