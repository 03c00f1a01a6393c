* Tap buffer
.subckt tapbuf a y vdd vss sub

* first stage, small input
XP1 w a vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4      ; about 25 fF of input, well inside the serializer output's 60 fF
XN1 w a vss sub sg13_lv_nmos w=4.6u l=0.13u ng=2     ; half of XP1 for equal edges

* second stage, fan-out about four
XP2 y w vdd vdd sg13_lv_pmos w=52u l=0.13u ng=16     ; main bank's 225 fF of pre-driver input with edges near 45 ps
XN2 y w vss sub sg13_lv_nmos w=24u l=0.13u ng=8      ; half of XP2 for equal edges
.ends tapbuf
