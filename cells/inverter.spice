* Data inverter
.subckt inverter a y vdd vss
XP1 y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1         ; one latch input of 2.4 um and a short wire
XN1 y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1         ; half the p width
.ends inverter
