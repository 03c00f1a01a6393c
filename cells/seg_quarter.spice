* Quarter driver segment
.subckt seg_quarter sigb enpub enpd pad vddq vssq copies=1
* A group's copies multiply each device rather than the instance, because the drawn copies share
* their inner nets.

* pull-up stack
XP1 up sigb vddq vddq sg13_lv_pmos w=2.6u l=0.13u ng=2 m={copies}      ; quarter of the unit
XP2 drain enpub up vddq sg13_lv_pmos w=1.3u l=0.13u ng=2 m={copies}    ; quarter of the unit

* pull-down stack
XN2 drain enpd down vssq sg13_lv_nmos w=0.58u l=0.13u ng=2 m={copies}  ; quarter of the unit, widened for the narrow-finger loss
XN1 down sigb vssq vssq sg13_lv_nmos w=1.12u l=0.13u ng=2 m={copies}   ; quarter of the unit, widened likewise

* series resistor
XR1 drain pad vssq rsil w=0.5u l=168u m={copies}   ; four times the unit's sheet, same contacts
.ends seg_quarter
