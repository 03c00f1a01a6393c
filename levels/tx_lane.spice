* buckle-tx lane

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 clk_en en_load
+ en_pu_b0 en_pu_b1 en_pu_b2 en_pu_b3 en_pu_b4 en_pu_b5 en_pu_b6 en_pu_b7 en_pu_b8 en_pu_b9 en_pu_b10 en_pu_b11 en_pu_b12 en_pu_b13 en_pu_b14 en_pu_b15 en_pu_b16
+ en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7 en_pd8 en_pd9 en_pd10 en_pd11 en_pd12 en_pd13 en_pd14 en_pd15 en_pd16
+ pre_en0 pre_en1 pre_en2 pre_en3 pre_en4 pre_en5 pre_en6 pre_en7 pre_en8 pre_en9 pre_en10 pre_en11 pre_en12 pre_en13 pre_en14 pre_en15 pre_en16
+ padp padn vdd vss vddq vssq

* serializer and clocks
xser d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 clk_en pre_p pre_n main_p main_n post_p post_n enr vdd vss serializer

* enable drivers, shared by both slices
xen ck312 clk_en enr en_load
+ en_pu_b0 en_pu_b1 en_pu_b2 en_pu_b3 en_pu_b4 en_pu_b5 en_pu_b6 en_pu_b7 en_pu_b8 en_pu_b9 en_pu_b10 en_pu_b11 en_pu_b12 en_pu_b13 en_pu_b14 en_pu_b15 en_pu_b16
+ en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pd5 en_pd6 en_pd7 en_pd8 en_pd9 en_pd10 en_pd11 en_pd12 en_pd13 en_pd14 en_pd15 en_pd16
+ pre_en0 pre_en1 pre_en2 pre_en3 pre_en4 pre_en5 pre_en6 pre_en7 pre_en8 pre_en9 pre_en10 pre_en11 pre_en12 pre_en13 pre_en14 pre_en15 pre_en16
+ enpub0 enpub1 enpub2 enpub3 enpub4 enpub5 enpub6 enpub7 enpub8 enpub9 enpub10 enpub11 enpub12 enpub13 enpub14 enpub15 enpub16
+ enpd0 enpd1 enpd2 enpd3 enpd4 enpd5 enpd6 enpd7 enpd8 enpd9 enpd10 enpd11 enpd12 enpd13 enpd14 enpd15 enpd16
+ preen0 preen1 preen2 preen3 preen4 preen5 preen6 preen7 preen8 preen9 preen10 preen11 preen12 preen13 preen14 preen15 preen16
+ vdd vss enable_drive

* slices, each a driver side with its pad
* P side follows main, N side its complement
* The post and pre banks take the opposite polarity of their tap, which makes the FFE subtract.
xsidep main_p post_n pre_n
+ enpub0 enpub1 enpub2 enpub3 enpub4 enpub5 enpub6 enpub7 enpub8 enpub9 enpub10 enpub11 enpub12 enpub13 enpub14 enpub15 enpub16
+ enpd0 enpd1 enpd2 enpd3 enpd4 enpd5 enpd6 enpd7 enpd8 enpd9 enpd10 enpd11 enpd12 enpd13 enpd14 enpd15 enpd16
+ preen0 preen1 preen2 preen3 preen4 preen5 preen6 preen7 preen8 preen9 preen10 preen11 preen12 preen13 preen14 preen15 preen16
+ padp vdd vss vddq vssq slice
xsiden main_n post_p pre_p
+ enpub0 enpub1 enpub2 enpub3 enpub4 enpub5 enpub6 enpub7 enpub8 enpub9 enpub10 enpub11 enpub12 enpub13 enpub14 enpub15 enpub16
+ enpd0 enpd1 enpd2 enpd3 enpd4 enpd5 enpd6 enpd7 enpd8 enpd9 enpd10 enpd11 enpd12 enpd13 enpd14 enpd15 enpd16
+ preen0 preen1 preen2 preen3 preen4 preen5 preen6 preen7 preen8 preen9 preen10 preen11 preen12 preen13 preen14 preen15 preen16
+ padn vdd vss vddq vssq slice

* supply decoupling
* The core pair takes twelve leaves, because the pre-drivers of both sides draw about 6.7 pC from
* it on each data edge and the 0.5 nH package rings with the pattern's current. Ten let the
* extracted lane droop 20.3 mV at the slow corner. The leaves are separate instances, since an m
* on the instance replaces the m of the devices inside the leaf.
* The driver pair takes two, which hold its droop under 20 mV at the fast corner.
xdecapq0 vddq vssq decap
xdecapq1 vddq vssq decap
xdecapc0 vdd vss decap
xdecapc1 vdd vss decap
xdecapc2 vdd vss decap
xdecapc3 vdd vss decap
xdecapc4 vdd vss decap
xdecapc5 vdd vss decap
xdecapc6 vdd vss decap
xdecapc7 vdd vss decap
xdecapc8 vdd vss decap
xdecapc9 vdd vss decap
xdecapc10 vdd vss decap
xdecapc11 vdd vss decap

* rail clamp, one per lane
xclamp vddq vssq nmoscl_4

* ground diodes, one each way between vss and vssq
* Both grounds tap the same p substrate. Each cell's PAD pin is an n+ island that its junction
* keeps apart from that substrate, and the cell's p+ ring ties the substrate around it to the other
* ground, so current flows only once the grounds part by a diode drop. The n-well guard ring (the
* cell's VDD pin) goes to the supply paired with the ring's ground.
xdiodecore vdd vssq vss diodevss_2kv      ; conducts when vssq falls under vss, the pads' 2 kV cell
xdiodedriver vddq vss vssq diodevss_2kv   ; conducts when vss falls under vssq, the same cell turned round

.ends tx_lane
