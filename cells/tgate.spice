* Transmission gate
.subckt tgate a b en vdd vss

* complement control
XP1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; switches the 8 um pass device within 100 ps of the word-clock control
XN1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; half of XP1

* pass pair
XN2 a en b vss sg13_lv_nmos w=4u l=0.13u ng=2               ; about 400 ohm near vdd/2, so an input settles from 0 V well inside a word clock at slow
XP2 a enb b vdd sg13_lv_pmos w=8u l=0.13u ng=2              ; twice the n width for a flat resistance around vdd/2
.ends tgate
