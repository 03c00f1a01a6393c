* Half driver segment
.subckt seg_half sigb enpub enpd pad vddq vssq copies=1
* A group's copies multiply each device rather than the instance, because the drawn copies share
* their inner nets.
* The resistor is seg's, so the stack takes the other half's worth of resistance. A resistor of
* twice the length held twice seg's capacitance on the pad.

* pull-up stack
XP1 up sigb vddq vddq sg13_lv_pmos w=10.6u l=0.13u ng=4 m={copies}    ; sets half a unit at mid-swing with XP2
XP2 drain enpub up vddq sg13_lv_pmos w=1.78u l=0.13u ng=2 m={copies}  ; a third of seg's enable

* pull-down stack
XN2 drain enpd down vssq sg13_lv_nmos w=0.85u l=0.13u ng=2 m={copies}  ; as XP2, widened for the narrow-finger loss
XN1 down sigb vssq vssq sg13_lv_nmos w=5.1u l=0.13u ng=4 m={copies}    ; sets half a unit at mid-swing with XN2, gates in line with XP1

* series resistor
XR1 drain pad vssq rsil w=0.5u l=60u m={copies}   ; seg's resistor
.ends seg_half
