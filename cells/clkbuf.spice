* Gated clock buffer, true and complement
.subckt clkbuf ckin en ck ckb vdd vss

* gate, gn is high while en is low
XP1 gn ckin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; light load on the bench buffer
XP2 gn en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; static enable
XN1 gn ckin gs vss sg13_lv_nmos w=1.45u l=0.13u ng=1      ; sets the duty cycle, a 0.1u step moves it by about 5 ps
XN2 gs en vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1       ; stacked with XN1, same width

* true branch, three inverters
XP3 t1 gn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1        ; first stage, light load on gn
XN3 t1 gn vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1       ; ratio matches the pass gate's delay in the other branch
XP4 t2 t1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; fan-out about three
XN4 t2 t1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1        ; fan-out about three
XP5 ck t2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6         ; about 90 fF of latch, select and wire load with 60 ps edges
XN5 ck t2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3          ; as the p side

* complement branch, a pass gate in place of the first inverter
XP6 c1 vss gn vdd sg13_lv_pmos w=1.2u l=0.13u ng=1        ; always on, matches the delay of t1's inverter
XN6 c1 vdd gn vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; always on, with XP6
XP7 c2 c1 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2        ; as XP4, a little wider for the pass gate's slower edge
XN7 c2 c1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1        ; as XN4
XP8 ckb c2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6        ; as XP5
XN8 ckb c2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3         ; as XN5

* cross-coupling makes the two branches cross together
XP9 c2 t2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1        ; about a third of the branch drive
XN9 c2 t2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; about a third of the branch drive
XP10 t2 c2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       ; mirror of XP9
XN10 t2 c2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1       ; mirror of XN9

* wire estimate
XC1 ck vss cparasitic c=15f                               ; clock spine across the mux tree
XC2 ckb vss cparasitic c=15f                              ; as ck
.ends clkbuf
