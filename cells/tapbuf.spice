* Tap buffer
.subckt tapbuf a y vdd vss sub copies=1
* A bank's copies multiply each device rather than the instance, as in the pre-driver.

* first stage, small input
XP1 w a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 m={copies}      ; about 12 fF of input a copy, well inside the serializer output's 60 fF
XN1 w a vss sub sg13_lv_nmos w=2.3u l=0.13u ng=2 m={copies}    ; half of XP1 for equal edges

* second stage, fan-out about four
XP2 y w vdd vdd sg13_lv_pmos w=26u l=0.13u ng=10 m={copies}    ; a copy for each 150 fF of spine and pre-driver input, edges near 50 ps
XN2 y w vss sub sg13_lv_nmos w=12u l=0.13u ng=8 m={copies}     ; half of XP2 for equal edges
.ends tapbuf
