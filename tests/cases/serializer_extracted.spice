* serializer stand-in for the extracted view, flat, with wiring capacitors on its clock nets
.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck625 ck1g25 clk_en
+ pre_p pre_n main_p main_n post_p post_n enr vdd vss
XM0 c312 a_410_120 vdd vdd sg13_lv_pmos ad=2.66p pd=19.6u as=2.66p ps=19.6u w=14u l=0.13u ng=6
XM1 c312 a_410_120 vss vss sg13_lv_nmos ad=1.14p pd=8.4u as=1.14p ps=8.4u w=6u l=0.13u ng=3
XM2 xm0_bd xm0_bsbd vss vss sg13_lv_nmos ad=0.08p pd=1.2u as=0.08p ps=1.2u w=0.3u l=0.13u
+ ng=1
XM3 xretime_m1 clk_en vss vss sg13_lv_nmos ad=0.08p pd=1.2u as=0.08p ps=1.2u w=0.3u l=0.13u ng=1
C0 c312 vss 12.5f m={cap_cpara}
C1 c312 c312b 1.5f m={cap_cpara}
C2 vss c312b 11f m={cap_cpara}
C3 c625 vss 20.25f m={cap_cpara}
C4 c625b vss 0.0195p m={cap_cpara}
C5 c1g25 vss 30f m={cap_cpara}
C6 c1g25 c1g25b 2f m={cap_cpara}
C7 c1g25b a_410_120 28f m={cap_cpara}
C8 xm0_bd vss 0.8f m={cap_cpara}
C9 a_410_120 vss 3.2f m={cap_cpara}
C10 en1g25 vss 18f m={cap_cpara}
C11 en1g25 ck1g25 1.5f m={cap_cpara}
C12 ck1g25d vss 9.5f m={cap_cpara}
.ends serializer
