* Gated clock delay, a gate and an inverter
.subckt clkdelay a en y vdd vss
XP1 m a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; small, so that the first stage sets most of the delay
XN1 m a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; with XN3 about the 0.5u device it replaces, set for the least duty-cycle error at tt and slow
XN3 n1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; static while enabled, switched only while a is low
XP3 m en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      ; holds m high while the gate is off
XP2 y m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2           ; sharp edges into the clock buffer's input
XN2 y m vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1         ; as XP2
.ends clkdelay
