* 8:1 serializer and clocks
.include ../cells/latch.spice
.include ../cells/latch_fast.spice
.include ../cells/latch_pair.spice
.include ../cells/inverter.spice
.include ../cells/sel2.spice
.include ../cells/sel2_small.spice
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
xm0 d0 d4 c312 c312b s0 vdd vss mux2_single
xm1 d1 d5 c312 c312b s1 vdd vss mux2_single
xm2 d2 d6 c312 c312b s2 vdd vss mux2_single
xm3 d3 d7 c312 c312b s3 vdd vss mux2_single

* 625 MHz level on the complement clock, mid-bit of the 625 Mb/s streams
xme s0 s2 c625b c625 e vdd vss mux2_fast
xmo s1 s3 c625b c625 o vdd vss mux2_fast

* Ed and Od flip-flops on the 1.25 GHz complement, each master with e or o and its complement
xeinv e eb vdd vss inverter
xoinv o ob vdd vss inverter
xedm e eb c1g25 c1g25b edm edmb vdd vss latch_pair
xeds edm edmb c1g25b c1g25 ed edb vdd vss latch_pair
xodm o ob c1g25 c1g25b odm odmb vdd vss latch_pair
xods odm odmb c1g25b c1g25 od odb vdd vss latch_pair

* b latches, open while c1g25 is high, so each b input holds while its select passes it
xpreb od odb c1g25 c1g25b preb prebb vdd vss latch_pair
xmainb ed edb c1g25 c1g25b mainb mainbb vdd vss latch_pair
xpostb odd oddb c1g25 c1g25b postb postbb vdd vss latch_pair

* Edd and Odd, one more cycle, for the main and post taps
* The main and pre b latches open while c1g25 is high on ed and od, as the masters of these
* flip-flops would, so they serve as those masters.
xedds mainb mainbb c1g25b c1g25 edd eddb vdd vss latch_pair
xodds preb prebb c1g25b c1g25 odd oddb vdd vss latch_pair

* 1.25 GHz taps, one UI apart, each select pair fed by the two rails of the same latches
* A select passes a while c1g25 is high and b while it is low.
xprep ed preb c1g25b c1g25 pre_p vdd vss sel2
xpren edb prebb c1g25b c1g25 pre_n vdd vss sel2
xmainp odd mainb c1g25b c1g25 main_p vdd vss sel2
xmainn oddb mainbb c1g25b c1g25 main_n vdd vss sel2
xpostp edd postb c1g25b c1g25 post_p vdd vss sel2
xpostn eddb postbb c1g25b c1g25 post_n vdd vss sel2
.ends serializer
