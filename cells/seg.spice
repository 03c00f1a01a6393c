* Driver segment
.subckt seg sigb enpub enpd pad vddq vssq copies=1
* A group's copies multiply each device rather than the instance, because the drawn copies share
* their inner nets.

* pull-up stack
XP1 up sigb vddq vddq sg13_lv_pmos w=32.4u l=0.13u ng=12 m={copies}   ; six times the enable width, so the enable takes most of the stack's share
XP2 drain enpub up vddq sg13_lv_pmos w=5.4u l=0.13u ng=2 m={copies}    ; narrow enable, its drain loads the pad in every group

* pull-down stack
XN2 drain enpd down vssq sg13_lv_nmos w=2.1u l=0.13u ng=2 m={copies}   ; narrow enable, drain shared between fingers
XN1 down sigb vssq vssq sg13_lv_nmos w=12.6u l=0.13u ng=12 m={copies}  ; six times the enable width, gates in line with XP1

* series resistor
* A resistor that takes most of the unit keeps the stack's small-signal resistance near its
* large-signal one while the post tap pulls against the main tap, at the cost of a longer resistor
* on the pad.
XR1 drain pad vssq rsil w=0.5u l=60u m={copies}   ; 62% of the 1.34k unit at mid-swing
.ends seg
