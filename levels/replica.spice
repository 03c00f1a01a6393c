* Calibration replicas
.subckt replica
+ rpua0 rpua1 rpua2 rpua3 rpua4 rpua5 rpua6 rpua7
+ rpub0 rpub1 rpub2 rpub3 rpub4 rpub5 rpub6 rpub7
+ rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7
+ cal_en x y vdd vss vddq vssq

* PU-A into the ZQ pad
XP1 pua0_b rpua0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; turns a 16-unit group off within a few hundred ps
XP2 pua0_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as XP1
XN1 pua0_b rpua0 pua0_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; settles a 16-unit group's 100 fF enable in a fraction of a word clock
XN2 pua0_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2      ; series pair with XN1
Xpua0 vssq pua0_b vssq xa vddqa vssq seg_quarter copies=1            ; quarter unit of the main bank, pull-up side only

XP3 pua1_b rpua1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; as the first gate
XP4 pua1_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN3 pua1_b rpua1 pua1_m vss sg13_lv_nmos w=2u l=0.13u ng=2  ; as the first gate
XN4 pua1_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
Xpua1 vssq pua1_b vssq xa vddqa vssq seg_half copies=1               ; half unit of the main bank, pull-up side only

XP5 pua2_b rpua2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; as the first gate
XP6 pua2_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN5 pua2_b rpua2 pua2_m vss sg13_lv_nmos w=2u l=0.13u ng=2  ; as the first gate
XN6 pua2_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
Xpua2 vssq pua2_b vssq xa vddqa vssq seg copies=1                    ; one unit of the main bank, pull-up side only

XP7 pua3_b rpua3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; as the first gate
XP8 pua3_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN7 pua3_b rpua3 pua3_m vss sg13_lv_nmos w=2u l=0.13u ng=2  ; as the first gate
XN8 pua3_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
Xpua3 vssq pua3_b vssq xa vddqa vssq seg copies=2                    ; 2 units of the main bank, pull-up side only

XP9 pua4_b rpua4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; as the first gate
XP10 pua4_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN9 pua4_b rpua4 pua4_m vss sg13_lv_nmos w=2u l=0.13u ng=2  ; as the first gate
XN10 pua4_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpua4 vssq pua4_b vssq xa vddqa vssq seg copies=4                    ; 4 units of the main bank, pull-up side only

XP11 pua5_b rpua5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP12 pua5_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN11 pua5_b rpua5 pua5_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN12 pua5_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpua5 vssq pua5_b vssq xa vddqa vssq seg copies=8                    ; 8 units of the main bank, pull-up side only

XP13 pua6_b rpua6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP14 pua6_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN13 pua6_b rpua6 pua6_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN14 pua6_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpua6 vssq pua6_b vssq xa vddqa vssq seg copies=16                   ; 16 units of the main bank, pull-up side only

XP15 pua7_b rpua7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP16 pua7_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN15 pua7_b rpua7 pua7_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN16 pua7_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpua7 vssq pua7_b vssq xa vddqa vssq seg copies=16                   ; 16 units of the main bank, pull-up side only

* PU-B onto node y
XP17 pub0_b rpub0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP18 pub0_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN17 pub0_b rpub0 pub0_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN18 pub0_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpub0 vssq pub0_b vssq yb vddqb vssq seg_quarter copies=1            ; quarter unit of the main bank, pull-up side only

XP19 pub1_b rpub1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP20 pub1_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN19 pub1_b rpub1 pub1_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN20 pub1_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpub1 vssq pub1_b vssq yb vddqb vssq seg_half copies=1               ; half unit of the main bank, pull-up side only

XP21 pub2_b rpub2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP22 pub2_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN21 pub2_b rpub2 pub2_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN22 pub2_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpub2 vssq pub2_b vssq yb vddqb vssq seg copies=1                    ; one unit of the main bank, pull-up side only

XP23 pub3_b rpub3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP24 pub3_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN23 pub3_b rpub3 pub3_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN24 pub3_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpub3 vssq pub3_b vssq yb vddqb vssq seg copies=2                    ; 2 units of the main bank, pull-up side only

XP25 pub4_b rpub4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP26 pub4_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN25 pub4_b rpub4 pub4_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN26 pub4_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpub4 vssq pub4_b vssq yb vddqb vssq seg copies=4                    ; 4 units of the main bank, pull-up side only

XP27 pub5_b rpub5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP28 pub5_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN27 pub5_b rpub5 pub5_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN28 pub5_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpub5 vssq pub5_b vssq yb vddqb vssq seg copies=8                    ; 8 units of the main bank, pull-up side only

XP29 pub6_b rpub6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP30 pub6_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN29 pub6_b rpub6 pub6_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN30 pub6_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpub6 vssq pub6_b vssq yb vddqb vssq seg copies=16                   ; 16 units of the main bank, pull-up side only

XP31 pub7_b rpub7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XP32 pub7_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as the first gate
XN31 pub7_b rpub7 pub7_m vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first gate
XN32 pub7_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; as the first gate
Xpub7 vssq pub7_b vssq yb vddqb vssq seg copies=16                   ; 16 units of the main bank, pull-up side only

* PD against PU-B on node y
XP33 pd0_b rpd0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as the first gate
XP34 pd0_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN33 pd0_b rpd0 pd0_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XN34 pd0_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XP35 pd0 pd0_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; drives the 16-unit group's 40 fF enable
XN35 pd0 pd0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; half of the p width
Xpd0 vddq vddq pd0 yd vddq vssqd seg_quarter copies=1                ; quarter unit of the main bank, pull-down side only

XP36 pd1_b rpd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as the first gate
XP37 pd1_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN36 pd1_b rpd1 pd1_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XN37 pd1_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XP38 pd1 pd1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; as the first inverter
XN38 pd1 pd1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as the first inverter
Xpd1 vddq vddq pd1 yd vddq vssqd seg_half copies=1                   ; half unit of the main bank, pull-down side only

XP39 pd2_b rpd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as the first gate
XP40 pd2_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN39 pd2_b rpd2 pd2_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XN40 pd2_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XP41 pd2 pd2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; as the first inverter
XN41 pd2 pd2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as the first inverter
Xpd2 vddq vddq pd2 yd vddq vssqd seg copies=1                        ; one unit of the main bank, pull-down side only

XP42 pd3_b rpd3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as the first gate
XP43 pd3_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN42 pd3_b rpd3 pd3_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XN43 pd3_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XP44 pd3 pd3_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; as the first inverter
XN44 pd3 pd3_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as the first inverter
Xpd3 vddq vddq pd3 yd vddq vssqd seg copies=2                        ; 2 units of the main bank, pull-down side only

XP45 pd4_b rpd4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as the first gate
XP46 pd4_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN45 pd4_b rpd4 pd4_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XN46 pd4_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XP47 pd4 pd4_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; as the first inverter
XN47 pd4 pd4_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as the first inverter
Xpd4 vddq vddq pd4 yd vddq vssqd seg copies=4                        ; 4 units of the main bank, pull-down side only

XP48 pd5_b rpd5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as the first gate
XP49 pd5_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN48 pd5_b rpd5 pd5_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XN49 pd5_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XP50 pd5 pd5_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; as the first inverter
XN50 pd5 pd5_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as the first inverter
Xpd5 vddq vddq pd5 yd vddq vssqd seg copies=8                        ; 8 units of the main bank, pull-down side only

XP51 pd6_b rpd6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as the first gate
XP52 pd6_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN51 pd6_b rpd6 pd6_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XN52 pd6_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XP53 pd6 pd6_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; as the first inverter
XN53 pd6 pd6_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as the first inverter
Xpd6 vddq vddq pd6 yd vddq vssqd seg copies=16                       ; 16 units of the main bank, pull-down side only

XP54 pd7_b rpd7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as the first gate
XP55 pd7_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as the first gate
XN54 pd7_b rpd7 pd7_m vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XN55 pd7_m cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; as the first gate
XP56 pd7 pd7_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; as the first inverter
XN56 pd7 pd7_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as the first inverter
Xpd7 vddq vddq pd7 yd vddq vssqd seg copies=16                       ; 16 units of the main bank, pull-down side only

* wire estimates
* Each replica sees the drawn slice's pad bus and rail resistance, which layout/slice.py computes, so
* that the calibration takes them out of the driver's impedance. Update them with the layout.
Rpua_bus xa x 0.290                                           ; pad bus of the slice
Rpua_rail vddqa vddq 0.489                                    ; vddq rail of the slice
Rpub_bus yb y 0.290                                           ; as Rpua_bus
Rpub_rail vddqb vddq 0.489                                    ; as Rpua_rail
Rpd_bus yd y 0.290                                            ; as Rpua_bus
Rpd_rail vssqd vssq 0.428                                     ; vssq rail of the slice
XC1 y vssq cparasitic c=20f                                   ; node y route to the input select
.ends replica
