* 8:1 serializer and clocks
.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 clk_en
+ pre_p pre_n main_p main_n post_p post_n vdd vss

* clocks
xck312 ck312 clk_en c312 c312b vdd vss clkbuf
xck625 ck625 clk_en c625 c625b vdd vss clkbuf
xck1g25 ck1g25 clk_en c1g25 c1g25b vdd vss clkbuf

* 312.5 MHz level, captures d8 on the rising edge
xm0 d0 d4 c312 c312b s0 s0b vdd vss mux2
xm1 d1 d5 c312 c312b s1 s1b vdd vss mux2
xm2 d2 d6 c312 c312b s2 s2b vdd vss mux2
xm3 d3 d7 c312 c312b s3 s3b vdd vss mux2

* 625 MHz level on the complement clock, mid-bit of the 625 Mb/s streams
xme s0 s2 c625b c625 e eb vdd vss mux2
xmo s1 s3 c625b c625 o ob vdd vss mux2

* one-cycle delays of e and o on the 1.25 GHz complement
xedm e c1g25 c1g25b edm edmb vdd vss latch
xeds edm c1g25b c1g25 ed edb vdd vss latch
xodm o c1g25 c1g25b odm odmb vdd vss latch
xods odm c1g25b c1g25 od odb vdd vss latch

* 1.25 GHz taps, one UI apart
xpre e o c1g25b c1g25 pre_p pre_n vdd vss mux2
xmain od e c1g25b c1g25 main_p main_n vdd vss mux2
xpost ed od c1g25b c1g25 post_p post_n vdd vss mux2
.ends serializer
