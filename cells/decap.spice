* Supply decoupling
.subckt decap vp vn

* undamped bank
XM1 vn vp vn vn sg13_lv_nmos w=20u l=2u ng=4 m=45   ; 25 pF, short channel for low ESR, holds a main-tap edge to about 20 mV

* damped bank
* Three times the undamped bank behind about 4 ohm, so the 0.5 nH supply settles with Q near 1.
XR1 vp damped vn rsil w=10u l=4.5u                    ; 4 ohm at 27 C, centred so Q stays near 1 from -40 to 125 C
XM2 vn damped vn vn sg13_lv_nmos w=20u l=4u ng=4 m=67   ; 75 pF
.ends decap
