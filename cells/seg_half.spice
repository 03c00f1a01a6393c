* Half driver segment
.subckt seg_half sigb enpub enpd pad vddq vssq copies=1
* A group's copies multiply each device rather than the instance, because the drawn copies share
* their inner nets.

* pull-up stack
XP1 up sigb vddq vddq sg13_lv_pmos w=5.4u l=0.13u ng=2 m={copies}     ; half of the unit
XP2 drain enpub up vddq sg13_lv_pmos w=2.7u l=0.13u ng=2 m={copies}   ; half of the unit

* pull-down stack
XN2 drain enpd down vssq sg13_lv_nmos w=1.15u l=0.13u ng=2 m={copies}  ; half of the unit, widened for the narrow-finger loss
XN1 down sigb vssq vssq sg13_lv_nmos w=2.2u l=0.13u ng=2 m={copies}    ; half of the unit, widened likewise

* series resistor
XR1 drain pad vssq rsil w=0.5u l=83.3u m={copies}   ; twice the unit's sheet, same contacts
.ends seg_half
