* Driver segment
.subckt seg sigb enpub enpd pad vddq vssq copies=1
* A group's copies multiply each device rather than the instance, because the drawn copies share
* their inner nets.

* pull-up stack
XP1 up sigb vddq vddq sg13_lv_pmos w=10.8u l=0.13u ng=4 m={copies}    ; twice the enable width, so the enable can shrink
XP2 drain enpub up vddq sg13_lv_pmos w=5.4u l=0.13u ng=2 m={copies}   ; narrow enable, its drain loads the pad in every group

* pull-down stack
XN2 drain enpd down vssq sg13_lv_nmos w=2.1u l=0.13u ng=2 m={copies}  ; narrow enable, drain shared between fingers
XN1 down sigb vssq vssq sg13_lv_nmos w=4.2u l=0.13u ng=2 m={copies}   ; twice the enable width

* series resistor
XR1 drain pad vssq rsil w=0.5u l=41u m={copies}   ; 45% of the 1.3k unit, linear part without a long resistor's capacitance
.ends seg
