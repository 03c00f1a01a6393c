* Quarter driver segment
.subckt seg_quarter sigb enpub enpd pad vddq vssq copies=1
* A group's copies multiply each device rather than the instance, because the drawn copies share
* their inner nets.
* The resistor is seg's, so the stack takes the other three quarters' worth of resistance. A
* resistor of four times the length held four times seg's capacitance on the pad.

* pull-up stack
XP1 up sigb vddq vddq sg13_lv_pmos w=4.77u l=0.13u ng=2 m={copies}     ; sets a quarter unit at mid-swing with XP2
XP2 drain enpub up vddq sg13_lv_pmos w=0.79u l=0.13u ng=2 m={copies}   ; a seventh of seg's enable

* pull-down stack
XN2 drain enpd down vssq sg13_lv_nmos w=0.3u l=0.13u ng=2 m={copies}   ; narrowest two-finger device
XN1 down sigb vssq vssq sg13_lv_nmos w=1.15u l=0.13u ng=2 m={copies}   ; sets a quarter unit at mid-swing with XN2, gates in line with XP1

* series resistor
XR1 drain pad vssq rsil w=0.5u l=60u m={copies}   ; seg's resistor
.ends seg_quarter
