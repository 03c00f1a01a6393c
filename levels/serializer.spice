* 8:1 serializer and clocks
.include ../cells/latch.spice
.include ../cells/sel2.spice
.include ../cells/hold_delay.spice
.include ../cells/clkbuf.spice
.include ../cells/clkdelay.spice
.include ../cells/en_retime.spice
.include mux2.spice
.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 clk_en
+ pre_p pre_n main_p main_n post_p post_n enr vdd vss

* clocks
xretime clk_en ck312 ck625 ck1g25 enr en1g25 vdd vss en_retime
xck312 ck312 enr c312 c312b vdd vss clkbuf
xck625 ck625 enr c625 c625b vdd vss clkbuf
xdelay ck1g25 en1g25 ck1g25d vdd vss clkdelay
xck1g25 ck1g25d enr c1g25 c1g25b vdd vss clkbuf

* 312.5 MHz level, captures d8 on the rising edge
xm0 d0 d4 c312 c312b s0 vdd vss mux2_single_long
xm1 d1 d5 c312 c312b s1 vdd vss mux2_single_long
xm2 d2 d6 c312 c312b s2 vdd vss mux2_single_long
xm3 d3 d7 c312 c312b s3 vdd vss mux2_single_long

* 625 MHz level on the complement clock, mid-bit of the 625 Mb/s streams
xme s0 s2 c625b c625 e vdd vss mux2_single
xmo s1 s3 c625b c625 o vdd vss mux2_single

* one-cycle delays of e and o on the 1.25 GHz complement
* The final mux2 closes its inputs on the same clock edge that launches ed and od. The slaves'
* clock to output and the drawn wire to the final row hold them, without the open delay latches
* that the schematic needed, which made od miss the next edge at slow once drawn.
xedm e c1g25 c1g25b edm edmb vdd vss latch
xeds edm c1g25b c1g25 ed edlb vdd vss latch
xodm o c1g25 c1g25b odm odmb vdd vss latch
xods odm c1g25b c1g25 od odlb vdd vss latch

* 1.25 GHz taps, one UI apart
xpre e o c1g25b c1g25 pre_p pre_n vdd vss mux2
xmain od e c1g25b c1g25 main_p main_n vdd vss mux2
xpost ed od c1g25b c1g25 post_p post_n vdd vss mux2
.ends serializer
