* Driver slice with its pad
.include ../cells/seg.spice
.include ../cells/seg_half.spice
.include ../cells/seg_quarter.spice
.include ../cells/tapbuf.spice
.include ../cells/predrv.spice
.include ../cells/pad_esd.spice
.include driver_side.spice
.subckt slice main post pre
+ enpub0 enpub1 enpub2 enpub3 enpub4 enpub5 enpub6 enpub7 enpub8 enpub9 enpub10 enpub11 enpub12 enpub13 enpub14 enpub15 enpub16
+ enpd0 enpd1 enpd2 enpd3 enpd4 enpd5 enpd6 enpd7 enpd8 enpd9 enpd10 enpd11 enpd12 enpd13 enpd14 enpd15 enpd16
+ preen0 preen1 preen2 preen3 preen4 preen5 preen6 preen7 preen8 preen9 preen10 preen11 preen12 preen13 preen14 preen15 preen16
+ pad vdd vss vddq vssq
xside main post pre
+ enpub0 enpub1 enpub2 enpub3 enpub4 enpub5 enpub6 enpub7 enpub8 enpub9 enpub10 enpub11 enpub12 enpub13 enpub14 enpub15 enpub16
+ enpd0 enpd1 enpd2 enpd3 enpd4 enpd5 enpd6 enpd7 enpd8 enpd9 enpd10 enpd11 enpd12 enpd13 enpd14 enpd15 enpd16
+ preen0 preen1 preen2 preen3 preen4 preen5 preen6 preen7 preen8 preen9 preen10 preen11 preen12 preen13 preen14 preen15 preen16
+ pad vdd vss vddq vssq driver_side
xpad pad vddq vssq pad_esd
.ends slice
