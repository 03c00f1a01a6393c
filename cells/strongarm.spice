* StrongARM comparator with SR latch
.subckt strongarm inp inm clk q vdd vss

* tail
XN0 tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2          ; twice the pair width, so the pair sets the current

* input pair
XN1 d1 inp tail vss sg13_lv_nmos w=1u l=0.26u ng=1          ; 0.26 um^2 of gate keeps the kickback near 1 fC, offset is swapped out
XN2 d2 inm tail vss sg13_lv_nmos w=1u l=0.26u ng=1          ; matches XN1

* cross-coupled pair
XN3 xa xb d1 vss sg13_lv_nmos w=1u l=0.13u ng=1             ; regeneration, as wide as the input pair
XN4 xb xa d2 vss sg13_lv_nmos w=1u l=0.13u ng=1             ; matches XN3
XP1 xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; restores the losing side to vdd
XP2 xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; matches XP1

* precharge while clk is low
XP3 xa clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         ; resets xa within 100 ps of the falling clock
XP4 xb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         ; matches XP3
XP5 d1 clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1         ; clears the pair drains, so no decision is remembered
XP6 d2 clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1         ; matches XP5

* isolating inverters
* The latch loads each side differently after a decision, so a direct SR latch would make the
* comparator favour its last result. Both inverters sit in one state at every decision instead.
XP7 set xa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1         ; small load on xa, drives the latch in under 100 ps
XN5 set xa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; half of XP7
XP8 reset xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       ; matches XP7
XN6 reset xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; matches XN5

* SR latch, set when xa falls and reset when xb falls
XP9 sm reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       ; series pair, only holds the state
XP10 s sb sm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           ; series pair with XP9
XN7 s reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; minimum
XN8 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1           ; minimum
XP11 rm set vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; mirror of XP9
XP12 sb s rm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           ; mirror of XP10
XN9 sb set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; mirror of XN7
XN10 sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; mirror of XN8

* output buffer
XP13 q sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1          ; drives the wire to the synchroniser
XN11 q sb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1          ; half of XP13

* wire estimate
XC1 q vss cparasitic c=5f                                   ; route to the logic's first flop
.ends strongarm
