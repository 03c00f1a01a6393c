* clk_en retiming flops
.subckt en_retime en ck312 ck625 ck1g25 enr en1g25 vdd vss

* local clocks, a312 high while ck312 is low, f625 and f1g while ck625 and ck1g25 are low
XP1 a312 ck312 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; drives the wider first master's clock devices
XN1 a312 ck312 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; half the p width
XP2 b312 a312 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; as XP1
XN2 b312 a312 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; as XP2
XP5 f1g ck1g25 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; drives the gate latch's clock devices, the only node at 1.25 GHz in idle
XN5 f1g ck1g25 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; half the p width
XP7 f625 ck625 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; as XP5, at 625 MHz in idle
XN7 f625 ck625 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; half the p width

* gated local clocks, a1g high while ck1g25 is low or the gate is off
XP3 a1g ck1g25 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; drives the second and third flops
XN3 a1g ck1g25 n3 vss sg13_lv_nmos w=1u l=0.13u ng=1        ; twice the inverter's width, for the stack
XN6 n3 en1g25 vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; static while enabled, so a1g falls almost as through XN3 alone
XP6 a1g en1g25 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; holds a1g high in idle, small load on a1g
XP4 b1g a1g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; as XP3
XN4 b1g a1g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; half the p width

* first master, open while ck312 is low
XP11 p11 en vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1        ; keeps clk_en's setup under 0.1 ns at slow
XP12 x1 b312 p11 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       ; clock device next to x1
XN12 x1 a312 n11 vss sg13_lv_nmos w=0.6u l=0.13u ng=1       ; clock device next to x1
XN11 n11 en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; as XP11
XP13 m1 x1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1         ; gain of the loop that resolves a late clk_en
XN13 m1 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as XP13
XP14 p14 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1        ; hold loop, strong enough to resolve fast
XP15 x1 a312 p14 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1       ; on while ck312 is high
XN15 x1 b312 n14 vss sg13_lv_nmos w=0.4u l=0.13u ng=1       ; on while ck312 is high
XN14 n14 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1        ; as XP14

* first slave, open while ck312 is high
XP21 p21 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; as the master's input
XP22 x2 a312 p21 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       ; clock device next to x2
XN22 x2 b312 n21 vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; clock device next to x2
XN21 n21 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; as XP21
XP23 s1 x2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1         ; drives the second master and the gate latch
XN23 s1 x2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as XP23
XP24 p24 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; hold loop, near minimum
XP25 x2 b312 p24 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; on while ck312 is low
XN25 x2 a312 n24 vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; on while ck312 is low
XN24 n24 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; minimum

* second and third flops, on falling edges of the gated ck1g25
* The clock buffers' enable latches close on rising edges of the three clocks, which all fall on
* ck1g25 rising edges, so enr only moves a quarter ck1g25 period after one. The third flop gives a
* second flop that a late first flop left undecided a whole ck1g25 period to settle.
* second master, open while ck1g25 is high
XP31 p31 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; as the first master's input
XP32 x3 a1g p31 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; clock device next to x3
XN32 x3 b1g n31 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; clock device next to x3
XN31 n31 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; as XP31
XP33 m3 x3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1         ; loop gain, as the first master's
XN33 m3 x3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as XP33
XP34 p34 m3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1        ; hold loop, as the first master's
XP35 x3 b1g p34 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1        ; on while ck1g25 is low
XN35 x3 a1g n34 vss sg13_lv_nmos w=0.4u l=0.13u ng=1        ; on while ck1g25 is low
XN34 n34 m3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1        ; as XP34

* second slave, open while ck1g25 is low
XP41 p41 m3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; drives only the third master
XP42 x4 b1g p41 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; clock device next to x4
XN42 x4 a1g n41 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; clock device next to x4
XN41 n41 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; as XP41
XP43 s4 x4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         ; drives only the third master
XN43 s4 x4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; as XP43
XP44 p44 s4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; hold loop, near minimum
XP45 x4 a1g p44 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; on while ck1g25 is high
XN45 x4 b1g n44 vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; on while ck1g25 is high
XN44 n44 s4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; minimum

* third master, open while ck1g25 is high
XP51 p51 s4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; as the second master's input
XP52 x5 a1g p51 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; clock device next to x5
XN52 x5 b1g n51 vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; clock device next to x5
XN51 n51 s4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; as XP51
XP53 m5 x5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1         ; drives the third slave and the gate latch
XN53 m5 x5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as XP53
XP54 p54 m5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; hold loop, near minimum
XP55 x5 b1g p54 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; on while ck1g25 is low
XN55 x5 a1g n54 vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; on while ck1g25 is low
XN54 n54 m5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1       ; minimum

* third slave, open while ck1g25 is low, on the free clock itself where it opens
* While the gate is off, a1g stays high, so the slave passes m5 on every low phase of ck1g25
* and x6 keeps its level on its own capacitance while ck1g25 is high.
XP61 p61 m5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1        ; drives the output stage
XP62 x6 ck1g25 p61 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1     ; opens with ck1g25's fall, a stage ahead of a1g
XN62 x6 a1g n61 vss sg13_lv_nmos w=1u l=0.13u ng=1          ; one stage behind ck1g25
XN61 n61 m5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; as XP61
XP63 enr x6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1        ; about 10 fF of latch gates and 5 fF of wire
XN63 enr x6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1        ; as XP63
XP64 p64 enr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; hold loop, near minimum
XP65 x6 a1g p64 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; on while ck1g25 is high
XN65 x6 ck1g25 n64 vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; off with ck1g25's fall, before the slave opens
XN64 n64 enr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      ; minimum

* gate latch, open while ck1g25 and ck625 are both low, en1g25 high while s1 or m5 holds a one
* It opens only in the second low phase of ck1g25 after a ck312 rising edge, so that a first flop
* left undecided by a late clk_en has most of 1.6 ns to settle before the latch closes, and the
* first gated pulse comes two ck1g25 periods after the sampling edge. The domain must run until
* the low that s1 took has reached m5, which changes only while ck1g25 is high. en1g25 also
* gates the clock delay in front of the 1.25 GHz clock buffer.
XP71 p71 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; quick rise of o7 once m5 falls at slow
XP72 o7 m5 p71 vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; as XP71, m5 next to o7 since it is the late input
XN71 o7 s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as XP71
XN72 o7 m5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; as XP71
XP73 e7 o7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1         ; e7 is s1 or m5, into the latch's input devices
XN73 e7 o7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1         ; as XP73
XP74 p74 e7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1        ; three in series, wide enough to settle x7 early in the low phase at slow
XP75 p75 ck625 p74 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1     ; as XP74, off with ck625's rise
XP76 x7 ck1g25 p75 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1     ; clock device next to x7, off with ck1g25's rise
XN76 x7 f1g n75 vss sg13_lv_nmos w=1.2u l=0.13u ng=1        ; clock device next to x7
XN75 n75 f625 n74 vss sg13_lv_nmos w=1.2u l=0.13u ng=1      ; as XN76
XN74 n74 e7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1        ; as XN76
XP77 en1g25 x7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2       ; about 28 fF of wire to the clock delay and both gates' enable devices
XN77 en1g25 x7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; as XP77

* hold loop, on while ck1g25 or ck625 is high
XP91 p91 en1g25 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; near minimum
XP92 x7 f1g p91 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; on while ck1g25 is high
XP93 x7 f625 p91 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       ; on while ck625 is high
XN92 x7 ck1g25 n91 vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; on while ck1g25 is high
XN93 x7 ck625 n91 vss sg13_lv_nmos w=0.15u l=0.13u ng=1     ; on while ck625 is high
XN91 n91 en1g25 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   ; minimum
.ends en_retime
