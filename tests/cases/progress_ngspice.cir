progress case
V1 a 0 PULSE(0 1 0 10p 10p 190p 400p)
R1 a b 50
C1 b 0 1p
.control
tran 0.1p 60n
.endc
.end
