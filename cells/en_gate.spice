* Enable buffers' on and off lines
.subckt en_gate clk_en enr on off vdd vss

* off while either enable is low
XP1 n1 clk_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; small load on the logic's pin
XP2 n1 enr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; small load on the retimed enable
XN1 n1 clk_en na vss sg13_lv_nmos w=1u l=0.13u ng=1      ; series pair
XN2 na enr vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; series pair
XP3 n2 n1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2         ; drives both line drivers
XN3 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; half the p width

* off line, 17 pull-down gates
XP4 off n2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6       ; about 490 fF of gates and wire, edges near 100 ps
XN4 off n2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3        ; half the p width

* on line, 17 pull-up gates
XP5 n3 n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2         ; fan-out about three onto the on line driver
XN5 n3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1       ; half the p width
XP6 on n3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4         ; about 320 fF of gates and wire, edges near 100 ps
XN6 on n3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; half the p width
.ends en_gate
