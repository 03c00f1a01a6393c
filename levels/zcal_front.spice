* Calibration front end

.subckt zcal_front
+ rpua0 rpua1 rpua2 rpua3 rpua4 rpua5 rpua6 rpua7
+ rpub0 rpub1 rpub2 rpub3 rpub4 rpub5 rpub6 rpub7
+ rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7
+ cal_en cal_sel cal_swap cal_clk vref_en cmp_out zq vdd vss vddq vssq

* replicas
Xreplica rpua0 rpua1 rpua2 rpua3 rpua4 rpua5 rpua6 rpua7
+ rpub0 rpub1 rpub2 rpub3 rpub4 rpub5 rpub6 rpub7
+ rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7
+ cal_en zq y vdd vss vddq vssq replica

* pad, reference and comparator
Xsense zq y cal_sel cal_swap cal_clk vref_en cmp_out vdd vss vddq vssq zcal_sense
.ends zcal_front
