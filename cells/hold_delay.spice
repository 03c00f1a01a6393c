* Hold delay, two long-channel inverters
.subckt hold_delay a y vdd vss len=0.3u

* The length sets the delay, 0.11 ns at fast and 0.23 ns at slow for 0.3u, 0.42 and 0.89 ns for 0.8u.
XP1 m a vdd vdd sg13_lv_pmos w=0.3u l={len} ng=1       ; twice the n width for even edges
XN1 m a vss vss sg13_lv_nmos w=0.15u l={len} ng=1      ; minimum width, least gate load for the delay
XP2 y m vdd vdd sg13_lv_pmos w=0.3u l={len} ng=1       ; as XP1
XN2 y m vss vss sg13_lv_nmos w=0.15u l={len} ng=1      ; as XN1
.ends hold_delay
