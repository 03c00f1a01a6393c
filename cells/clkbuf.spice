* Gated clock buffer, true and complement
.subckt clkbuf ckin en ck ckb vdd vss

* latch clocks, cl is high while ckin is low
XP11 cl ckin vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; near minimum, the latch's only load on ckin
XN11 cl ckin vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; minimum
XP12 cd cl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; cd follows ckin one stage late
XN12 cd cl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; minimum

* enable latch, open while ckin is low
XP13 pa cd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       ; off while ckin is high
XP14 x en pa vdd sg13_lv_pmos w=1.2u l=0.13u ng=1         ; en next to x, since en is the late input
XN14 x en na vss sg13_lv_nmos w=1.2u l=0.13u ng=1         ; wide, so the enable reaches gs before the clock edge
XN13 na cl vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1       ; off while ckin is high, small load on cl
XP16 y x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2           ; y is the latched enable, quick to rise for the same reason
XN16 y x vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; drives XN2 and XP2

* hold loop, on while ckin is high
XP18 pf y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; only holds x, near minimum
XP19 x cl pf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1         ; near minimum
XN19 x cd nf vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; near minimum
XN18 nf y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; only holds x, near minimum

* gate ground, switched only while ckin is low
XN2 gs y vss vss sg13_lv_nmos w=14u l=0.13u ng=7           ; static while enabled, wide so gn falls almost as through XN1 alone
XP2 gs y vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2           ; lifts gs in idle so that XN1 cannot pull gn down

* gate, gn is the inverse of ckin while enabled
XP1 gn ckin vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2      ; fast gn edges keep the duty cycle over process
XN1 gn ckin gs vss sg13_lv_nmos w=2.06u l=0.13u ng=1      ; sets the duty cycle, 1.7 times the width that did it for the schematic loads
XP17 gn y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; holds gn high in idle, small load on gn

* true branch, three inverters
XP3 t1 gn vdd vdd sg13_lv_pmos w=1.36u l=0.13u ng=1       ; small, so gn stays fast and t1 slow; its rise sets where ck crosses ckb
XN3 t1 gn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1      ; its fall sets where ck crosses ckb on the other edge
XP4 t2 t1 vdd vdd sg13_lv_pmos w=6.9u l=0.13u ng=3          ; fan-out about three
XN4 t2 t1 vss vss sg13_lv_nmos w=3.06u l=0.13u ng=2        ; fan-out about three
XP5 ck t2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10         ; about 60 fF of latch and select gates and 85 fF of drawn wire
XN5 ck t2 vss vss sg13_lv_nmos w=10u l=0.13u ng=5          ; as the p side

* complement branch, a pass gate in place of the first inverter
XP6 c1 vss gn vdd sg13_lv_pmos w=1.16u l=0.13u ng=1       ; always on, matches the delay of t1's inverter
XN6 c1 vdd gn vss sg13_lv_nmos w=0.58u l=0.13u ng=1       ; always on, with XP6
XP7 c2 c1 vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=3       ; as XP4, a little wider for the pass gate's slower edge
XN7 c2 c1 vss vss sg13_lv_nmos w=3.06u l=0.13u ng=2        ; as XN4
XP8 ckb c2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10        ; as XP5
XN8 ckb c2 vss vss sg13_lv_nmos w=10u l=0.13u ng=5         ; as XN5

* cross-coupling makes the two branches cross together
XP9 c2 t2 vdd vdd sg13_lv_pmos w=2.18u l=0.13u ng=1       ; about a third of the branch drive
XN9 c2 t2 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1       ; about a third of the branch drive
XP10 t2 c2 vdd vdd sg13_lv_pmos w=2.18u l=0.13u ng=1      ; mirror of XP9
XN10 t2 c2 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1      ; mirror of XN9
.ends clkbuf
