* Driver side
.subckt driver_side main post pre
+ enpub0 enpub1 enpub2 enpub3 enpub4 enpub5 enpub6 enpub7 enpub8 enpub9 enpub10 enpub11 enpub12 enpub13 enpub14 enpub15 enpub16
+ enpd0 enpd1 enpd2 enpd3 enpd4 enpd5 enpd6 enpd7 enpd8 enpd9 enpd10 enpd11 enpd12 enpd13 enpd14 enpd15 enpd16
+ preen0 preen1 preen2 preen3 preen4 preen5 preen6 preen7 preen8 preen9 preen10 preen11 preen12 preen13 preen14 preen15 preen16
+ pad vdd vss vddq vssq

* The NMOS bodies of the core devices sit in the substrate, which only the driver ground taps, so
* that the two grounds stay apart in the drawn slice.

* tap buffers
* Each bank input is buffered once. The main bank's spine and pre-drivers load it with about 330 fF,
* the post and pre banks' with about 140 and 70 fF, so the main buffer is two copies and the others one.
Xbuffer_main main main_bank vdd vss vssq tapbuf copies=2
Xbuffer_post post post_bank vdd vss vssq tapbuf copies=1
Xbuffer_pre pre pre_bank vdd vss vssq tapbuf copies=1

* main bank
Xdrive0 main_bank preen0 sigb0 vdd vss vssq predrv copies=1
Xgroup0 sigb0 enpub0 enpd0 pad vddq vssq seg_quarter copies=1
Xdrive1 main_bank preen1 sigb1 vdd vss vssq predrv copies=1
Xgroup1 sigb1 enpub1 enpd1 pad vddq vssq seg_half copies=1
Xdrive2 main_bank preen2 sigb2 vdd vss vssq predrv copies=1
Xgroup2 sigb2 enpub2 enpd2 pad vddq vssq seg copies=1
Xdrive3 main_bank preen3 sigb3 vdd vss vssq predrv copies=2
Xgroup3 sigb3 enpub3 enpd3 pad vddq vssq seg copies=2
Xdrive4 main_bank preen4 sigb4 vdd vss vssq predrv copies=4
Xgroup4 sigb4 enpub4 enpd4 pad vddq vssq seg copies=4
Xdrive5 main_bank preen5 sigb5 vdd vss vssq predrv copies=8
Xgroup5 sigb5 enpub5 enpd5 pad vddq vssq seg copies=8
Xdrive6 main_bank preen6 sigb6 vdd vss vssq predrv copies=16
Xgroup6 sigb6 enpub6 enpd6 pad vddq vssq seg copies=16
Xdrive7 main_bank preen7 sigb7 vdd vss vssq predrv copies=16
Xgroup7 sigb7 enpub7 enpd7 pad vddq vssq seg copies=16

* post bank
Xdrive8 post_bank preen8 sigb8 vdd vss vssq predrv copies=1
Xgroup8 sigb8 enpub8 enpd8 pad vddq vssq seg_half copies=1
Xdrive9 post_bank preen9 sigb9 vdd vss vssq predrv copies=1
Xgroup9 sigb9 enpub9 enpd9 pad vddq vssq seg copies=1
Xdrive10 post_bank preen10 sigb10 vdd vss vssq predrv copies=2
Xgroup10 sigb10 enpub10 enpd10 pad vddq vssq seg copies=2
Xdrive11 post_bank preen11 sigb11 vdd vss vssq predrv copies=4
Xgroup11 sigb11 enpub11 enpd11 pad vddq vssq seg copies=4
Xdrive12 post_bank preen12 sigb12 vdd vss vssq predrv copies=8
Xgroup12 sigb12 enpub12 enpd12 pad vddq vssq seg copies=8

* pre bank
Xdrive13 pre_bank preen13 sigb13 vdd vss vssq predrv copies=1
Xgroup13 sigb13 enpub13 enpd13 pad vddq vssq seg_half copies=1
Xdrive14 pre_bank preen14 sigb14 vdd vss vssq predrv copies=1
Xgroup14 sigb14 enpub14 enpd14 pad vddq vssq seg copies=1
Xdrive15 pre_bank preen15 sigb15 vdd vss vssq predrv copies=2
Xgroup15 sigb15 enpub15 enpd15 pad vddq vssq seg copies=2
Xdrive16 pre_bank preen16 sigb16 vdd vss vssq predrv copies=4
Xgroup16 sigb16 enpub16 enpd16 pad vddq vssq seg copies=4

.ends driver_side
