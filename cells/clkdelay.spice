* Clock delay, two inverters
.subckt clkdelay a y vdd vss
XP1 m a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; small, so that the first stage sets most of the delay
XN1 m a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; ratio for the least duty-cycle error at tt and slow
XP2 y m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2           ; sharp edges into the clock buffer's input
XN2 y m vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1         ; as XP2
.ends clkdelay
