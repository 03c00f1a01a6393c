* Lane enable drivers
.subckt enable_drive ck312 clk_en enr en_load
+ en_pu_b0 en_pu_b1 en_pu_b2 en_pu_b3 en_pu_b4 en_pu_b5 en_pu_b6 en_pu_b7 en_pu_b8 en_pu_b9 en_pu_b10 en_pu_b11 en_pu_b12 en_pu_b13 en_pu_b14 en_pu_b15 en_pu_b16
+ en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7 en_pd8 en_pd9 en_pd10 en_pd11 en_pd12 en_pd13 en_pd14 en_pd15 en_pd16
+ pre_en0 pre_en1 pre_en2 pre_en3 pre_en4 pre_en5 pre_en6 pre_en7 pre_en8 pre_en9 pre_en10 pre_en11 pre_en12 pre_en13 pre_en14 pre_en15 pre_en16
+ enpub0 enpub1 enpub2 enpub3 enpub4 enpub5 enpub6 enpub7 enpub8 enpub9 enpub10 enpub11 enpub12 enpub13 enpub14 enpub15 enpub16
+ enpd0 enpd1 enpd2 enpd3 enpd4 enpd5 enpd6 enpd7 enpd8 enpd9 enpd10 enpd11 enpd12 enpd13 enpd14 enpd15 enpd16
+ preen0 preen1 preen2 preen3 preen4 preen5 preen6 preen7 preen8 preen9 preen10 preen11 preen12 preen13 preen14 preen15 preen16
+ vdd vss

* flop clock, passed only while en_load is high
Xclock ck312 en_load ck ckb vdd vss clkbuf
XCck ck vss cparasitic c=35f                             ; spine past the 34 flops, about 130 um, and the buffer's own outputs
XCckb ckb vss cparasitic c=35f                           ; as ck

* on and off lines
Xgate clk_en enr on off vdd vss en_gate
XCon on vss cparasitic c=30f                             ; past the 17 pull-up gates, about 200 um
XCoff off vss cparasitic c=30f                           ; past the 17 pull-down gates, about 200 um

* flops
Xflop_pu0 en_pu_b0 ck ckb qpu0 vdd vss en_flop
Xflop_pu1 en_pu_b1 ck ckb qpu1 vdd vss en_flop
Xflop_pu2 en_pu_b2 ck ckb qpu2 vdd vss en_flop
Xflop_pu3 en_pu_b3 ck ckb qpu3 vdd vss en_flop
Xflop_pu4 en_pu_b4 ck ckb qpu4 vdd vss en_flop
Xflop_pu5 en_pu_b5 ck ckb qpu5 vdd vss en_flop
Xflop_pu6 en_pu_b6 ck ckb qpu6 vdd vss en_flop
Xflop_pu7 en_pu_b7 ck ckb qpu7 vdd vss en_flop
Xflop_pu8 en_pu_b8 ck ckb qpu8 vdd vss en_flop
Xflop_pu9 en_pu_b9 ck ckb qpu9 vdd vss en_flop
Xflop_pu10 en_pu_b10 ck ckb qpu10 vdd vss en_flop
Xflop_pu11 en_pu_b11 ck ckb qpu11 vdd vss en_flop
Xflop_pu12 en_pu_b12 ck ckb qpu12 vdd vss en_flop
Xflop_pu13 en_pu_b13 ck ckb qpu13 vdd vss en_flop
Xflop_pu14 en_pu_b14 ck ckb qpu14 vdd vss en_flop
Xflop_pu15 en_pu_b15 ck ckb qpu15 vdd vss en_flop
Xflop_pu16 en_pu_b16 ck ckb qpu16 vdd vss en_flop
Xflop_pd0 en_pd0 ck ckb qpd0 vdd vss en_flop
Xflop_pd1 en_pd1 ck ckb qpd1 vdd vss en_flop
Xflop_pd2 en_pd2 ck ckb qpd2 vdd vss en_flop
Xflop_pd3 en_pd3 ck ckb qpd3 vdd vss en_flop
Xflop_pd4 en_pd4 ck ckb qpd4 vdd vss en_flop
Xflop_pd5 en_pd5 ck ckb qpd5 vdd vss en_flop
Xflop_pd6 en_pd6 ck ckb qpd6 vdd vss en_flop
Xflop_pd7 en_pd7 ck ckb qpd7 vdd vss en_flop
Xflop_pd8 en_pd8 ck ckb qpd8 vdd vss en_flop
Xflop_pd9 en_pd9 ck ckb qpd9 vdd vss en_flop
Xflop_pd10 en_pd10 ck ckb qpd10 vdd vss en_flop
Xflop_pd11 en_pd11 ck ckb qpd11 vdd vss en_flop
Xflop_pd12 en_pd12 ck ckb qpd12 vdd vss en_flop
Xflop_pd13 en_pd13 ck ckb qpd13 vdd vss en_flop
Xflop_pd14 en_pd14 ck ckb qpd14 vdd vss en_flop
Xflop_pd15 en_pd15 ck ckb qpd15 vdd vss en_flop
Xflop_pd16 en_pd16 ck ckb qpd16 vdd vss en_flop

* group buffers
* A copy drives about 11 fF. Each load is the charge that the group's inner gates in both
* extracted slices draw over one swing, plus the 80 fF wire below.
* pull-up
Xpu0 qpu0 on enpub0 vdd vss en_buffer_pu copies=9        ; main 0.25 units, about 99 fF
Xpu1 qpu1 on enpub1 vdd vss en_buffer_pu copies=9        ; main 0.5 units, about 100 fF
Xpu2 qpu2 on enpub2 vdd vss en_buffer_pu copies=10       ; main 1 units, about 105 fF
Xpu3 qpu3 on enpub3 vdd vss en_buffer_pu copies=12       ; main 2 units, about 129 fF
Xpu4 qpu4 on enpub4 vdd vss en_buffer_pu copies=16       ; main 4 units, about 178 fF
Xpu5 qpu5 on enpub5 vdd vss en_buffer_pu copies=25       ; main 8 units, about 276 fF
Xpu6 qpu6 on enpub6 vdd vss en_buffer_pu copies=43       ; main 16 units, about 471 fF
Xpu7 qpu7 on enpub7 vdd vss en_buffer_pu copies=43       ; main 16 units, about 471 fF
Xpu8 qpu8 on enpub8 vdd vss en_buffer_pu copies=9        ; post 0.5 units, about 100 fF
Xpu9 qpu9 on enpub9 vdd vss en_buffer_pu copies=10       ; post 1 units, about 105 fF
Xpu10 qpu10 on enpub10 vdd vss en_buffer_pu copies=12    ; post 2 units, about 129 fF
Xpu11 qpu11 on enpub11 vdd vss en_buffer_pu copies=16    ; post 4 units, about 178 fF
Xpu12 qpu12 on enpub12 vdd vss en_buffer_pu copies=25    ; post 8 units, about 276 fF
Xpu13 qpu13 on enpub13 vdd vss en_buffer_pu copies=9     ; pre 0.5 units, about 100 fF
Xpu14 qpu14 on enpub14 vdd vss en_buffer_pu copies=10    ; pre 1 units, about 105 fF
Xpu15 qpu15 on enpub15 vdd vss en_buffer_pu copies=12    ; pre 2 units, about 129 fF
Xpu16 qpu16 on enpub16 vdd vss en_buffer_pu copies=16    ; pre 4 units, about 178 fF
* pull-down
Xpd0 qpd0 off enpd0 vdd vss en_buffer_pd copies=9        ; main 0.25 units, about 99 fF
Xpd1 qpd1 off enpd1 vdd vss en_buffer_pd copies=9        ; main 0.5 units, about 100 fF
Xpd2 qpd2 off enpd2 vdd vss en_buffer_pd copies=9        ; main 1 units, about 102 fF
Xpd3 qpd3 off enpd3 vdd vss en_buffer_pd copies=11       ; main 2 units, about 123 fF
Xpd4 qpd4 off enpd4 vdd vss en_buffer_pd copies=15       ; main 4 units, about 166 fF
Xpd5 qpd5 off enpd5 vdd vss en_buffer_pd copies=23       ; main 8 units, about 252 fF
Xpd6 qpd6 off enpd6 vdd vss en_buffer_pd copies=38       ; main 16 units, about 421 fF
Xpd7 qpd7 off enpd7 vdd vss en_buffer_pd copies=38       ; main 16 units, about 421 fF
Xpd8 qpd8 off enpd8 vdd vss en_buffer_pd copies=9        ; post 0.5 units, about 100 fF
Xpd9 qpd9 off enpd9 vdd vss en_buffer_pd copies=9        ; post 1 units, about 102 fF
Xpd10 qpd10 off enpd10 vdd vss en_buffer_pd copies=11    ; post 2 units, about 123 fF
Xpd11 qpd11 off enpd11 vdd vss en_buffer_pd copies=15    ; post 4 units, about 166 fF
Xpd12 qpd12 off enpd12 vdd vss en_buffer_pd copies=23    ; post 8 units, about 252 fF
Xpd13 qpd13 off enpd13 vdd vss en_buffer_pd copies=9     ; pre 0.5 units, about 100 fF
Xpd14 qpd14 off enpd14 vdd vss en_buffer_pd copies=9     ; pre 1 units, about 102 fF
Xpd15 qpd15 off enpd15 vdd vss en_buffer_pd copies=11    ; pre 2 units, about 123 fF
Xpd16 qpd16 off enpd16 vdd vss en_buffer_pd copies=15    ; pre 4 units, about 166 fF

* pre-driver enables, about 25 fF a copy
Xpre0 pre_en0 preen0 vdd vss en_prebuf copies=4          ; main 0.25 units, about 90 fF
Xpre1 pre_en1 preen1 vdd vss en_prebuf copies=4          ; main 0.5 units, about 90 fF
Xpre2 pre_en2 preen2 vdd vss en_prebuf copies=4          ; main 1 units, about 90 fF
Xpre3 pre_en3 preen3 vdd vss en_prebuf copies=4          ; main 2 units, about 100 fF
Xpre4 pre_en4 preen4 vdd vss en_prebuf copies=5          ; main 4 units, about 118 fF
Xpre5 pre_en5 preen5 vdd vss en_prebuf copies=6          ; main 8 units, about 156 fF
Xpre6 pre_en6 preen6 vdd vss en_prebuf copies=9          ; main 16 units, about 231 fF
Xpre7 pre_en7 preen7 vdd vss en_prebuf copies=9          ; main 16 units, about 231 fF
Xpre8 pre_en8 preen8 vdd vss en_prebuf copies=4          ; post 0.5 units, about 92 fF
Xpre9 pre_en9 preen9 vdd vss en_prebuf copies=4          ; post 1 units, about 92 fF
Xpre10 pre_en10 preen10 vdd vss en_prebuf copies=4       ; post 2 units, about 103 fF
Xpre11 pre_en11 preen11 vdd vss en_prebuf copies=5       ; post 4 units, about 123 fF
Xpre12 pre_en12 preen12 vdd vss en_prebuf copies=7       ; post 8 units, about 164 fF
Xpre13 pre_en13 preen13 vdd vss en_prebuf copies=4       ; pre 0.5 units, about 92 fF
Xpre14 pre_en14 preen14 vdd vss en_prebuf copies=4       ; pre 1 units, about 92 fF
Xpre15 pre_en15 preen15 vdd vss en_prebuf copies=4       ; pre 2 units, about 102 fF
Xpre16 pre_en16 preen16 vdd vss en_prebuf copies=5       ; pre 4 units, about 123 fF

* wire to both slices
XCenpub0 enpub0 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub1 enpub1 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub2 enpub2 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub3 enpub3 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub4 enpub4 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub5 enpub5 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub6 enpub6 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub7 enpub7 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub8 enpub8 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub9 enpub9 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub10 enpub10 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub11 enpub11 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub12 enpub12 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub13 enpub13 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub14 enpub14 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub15 enpub15 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpub16 enpub16 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd0 enpd0 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd1 enpd1 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd2 enpd2 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd3 enpd3 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd4 enpd4 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd5 enpd5 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd6 enpd6 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd7 enpd7 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd8 enpd8 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd9 enpd9 vss cparasitic c=80f       ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd10 enpd10 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd11 enpd11 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd12 enpd12 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd13 enpd13 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd14 enpd14 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd15 enpd15 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCenpd16 enpd16 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen0 preen0 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen1 preen1 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen2 preen2 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen3 preen3 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen4 preen4 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen5 preen5 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen6 preen6 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen7 preen7 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen8 preen8 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen9 preen9 vss cparasitic c=80f     ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen10 preen10 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen11 preen11 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen12 preen12 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen13 preen13 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen14 preen14 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen15 preen15 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
XCpreen16 preen16 vss cparasitic c=80f   ; about 530 um to the group's slot in the two slices, 0.15 fF/um
.ends enable_drive
