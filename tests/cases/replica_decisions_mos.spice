* Nested subcircuits for the MOS count

.subckt inv a y vdd vss
XP1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4   ; one instance although m=4, not an sg13_lv_nmos
XN1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends inv

.subckt pair a y vdd vss
Xfirst a mid vdd vss inv
Xsecond mid y vdd vss
+ inv
* XN5 mid y vss vss sg13_lv_nmos w=1u l=0.13u
XC1 mid vss cparasitic c=1f
XR1 mid y vss rsil w=1u l=1u
.ends pair

.subckt top a y vdd vss
Xpair0 a b vdd vss pair
Xpair1 b y vdd vss pair
Xinv b c vdd vss inv
XN9 c a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends top
