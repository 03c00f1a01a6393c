* Gated pre-driver
.subckt predrv d preen sigb vdd vss sub copies=1
* A group's copies multiply each device rather than the instance, because the drawn copies share
* their inner nets.

* gated first stage
XP4 first d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={copies}          ; about a third of the next stage's gate
XP5 first preen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={copies}      ; holds sigb high while the pre-driver is off
XN4 first d stack sub sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}     ; data device next to the output, narrow so the pad rises no earlier than it falls
XN5 stack preen vss sub sg13_lv_nmos w=0.9u l=0.13u ng=1 m={copies}    ; as XN4, series pair

* buffer, fan-out about three a stage
XP6 second first vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m={copies}     ; fan-out about three onto the last stage
XN6 second first vss sub sg13_lv_nmos w=1u l=0.13u ng=2 m={copies}     ; half of XP6 for equal edges
XP7 sigb second vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=4 m={copies}   ; a sixth of a seg unit's data gate, sigb edges of 60 to 80 ps at tt
XN7 sigb second vss sub sg13_lv_nmos w=2.6u l=0.13u ng=4 m={copies}    ; under half of XP7, so the pad rises no earlier than it falls
.ends predrv
