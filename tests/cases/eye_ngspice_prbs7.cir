Ideal PRBS7 pair at 2.5 Gb/s with 100 ps edges and 1 ns delay
* Run ngspice -b eye_ngspice_prbs7.cir in this folder to write eye_ngspice_prbs7.txt again.
VP p 0 PWL(0p 0.75 3800p 0.75 3900p 0.45 6200p 0.45 6300p 0.75 6600p 0.75 6700p 0.45 8600p 0.45 8700p 0.75 9400p 0.75 9500p 0.45 11000p 0.45 11100p 0.75 11400p 0.75 11500p 0.45 11800p 0.45 11900p 0.75 12200p 0.75 12300p 0.45 13400p 0.45 13500p 0.75 15000p 0.75 15100p 0.45 15800p 0.45 15900p 0.75 16200p 0.75 16300p 0.45 17400p 0.45 17500p 0.75 17800p 0.75 17900p 0.45 18200p 0.45 18300p 0.75 19000p 0.75 19100p 0.45 19800p 0.45 19900p 0.75 21000p 0.75 21100p 0.45 21400p 0.45 21500p 0.75 21800p 0.75 21900p 0.45 22200p 0.45 22300p 0.75 22600p 0.75 22700p 0.45 23400p 0.45 23500p 0.75 25400p 0.75 25500p 0.45 25800p 0.45 25900p 0.75 26200p 0.75 26300p 0.45 27800p 0.45 27900p 0.75 29000p 0.75 29100p 0.45 30200p 0.45 30300p 0.75 30600p 0.75 30700p 0.45 31400p 0.45 31500p 0.75 31800p 0.75 31900p 0.45 32600p 0.45 32700p 0.75 33400p 0.75 33500p 0.45 33800p 0.45 33900p 0.75 34600p 0.75 34700p 0.45 35000p 0.45 35100p 0.75 35400p 0.75 35500p 0.45 35800p 0.45 35900p 0.75 36600p 0.75 36700p 0.45 37000p 0.45 37100p 0.75 38600p 0.75 38700p 0.45 39000p 0.45 39100p 0.75 39800p 0.75 39900p 0.45 41000p 0.45 41100p 0.75 41800p 0.75 41900p 0.45 42200p 0.45 42300p 0.75 42600p 0.75 42700p 0.45 43400p 0.45 43500p 0.75 43800p 0.75 43900p 0.45 44200p 0.45 44300p 0.75 45400p 0.75 45500p 0.45 45800p 0.45 45900p 0.75 47000p 0.75 47100p 0.45 47800p 0.45 47900p 0.75 48600p 0.75 48700p 0.45 49400p 0.45 49500p 0.75 49800p 0.75 49900p 0.45 50200p 0.45 50300p 0.75 50600p 0.75 50700p 0.45 51000p 0.45 51100p 0.75 51400p 0.75 51500p 0.45 51800p 0.45 51900p 0.75)
VN n 0 PWL(0p 0.45 3800p 0.45 3900p 0.75 6200p 0.75 6300p 0.45 6600p 0.45 6700p 0.75 8600p 0.75 8700p 0.45 9400p 0.45 9500p 0.75 11000p 0.75 11100p 0.45 11400p 0.45 11500p 0.75 11800p 0.75 11900p 0.45 12200p 0.45 12300p 0.75 13400p 0.75 13500p 0.45 15000p 0.45 15100p 0.75 15800p 0.75 15900p 0.45 16200p 0.45 16300p 0.75 17400p 0.75 17500p 0.45 17800p 0.45 17900p 0.75 18200p 0.75 18300p 0.45 19000p 0.45 19100p 0.75 19800p 0.75 19900p 0.45 21000p 0.45 21100p 0.75 21400p 0.75 21500p 0.45 21800p 0.45 21900p 0.75 22200p 0.75 22300p 0.45 22600p 0.45 22700p 0.75 23400p 0.75 23500p 0.45 25400p 0.45 25500p 0.75 25800p 0.75 25900p 0.45 26200p 0.45 26300p 0.75 27800p 0.75 27900p 0.45 29000p 0.45 29100p 0.75 30200p 0.75 30300p 0.45 30600p 0.45 30700p 0.75 31400p 0.75 31500p 0.45 31800p 0.45 31900p 0.75 32600p 0.75 32700p 0.45 33400p 0.45 33500p 0.75 33800p 0.75 33900p 0.45 34600p 0.45 34700p 0.75 35000p 0.75 35100p 0.45 35400p 0.45 35500p 0.75 35800p 0.75 35900p 0.45 36600p 0.45 36700p 0.75 37000p 0.75 37100p 0.45 38600p 0.45 38700p 0.75 39000p 0.75 39100p 0.45 39800p 0.45 39900p 0.75 41000p 0.75 41100p 0.45 41800p 0.45 41900p 0.75 42200p 0.75 42300p 0.45 42600p 0.45 42700p 0.75 43400p 0.75 43500p 0.45 43800p 0.45 43900p 0.75 44200p 0.75 44300p 0.45 45400p 0.45 45500p 0.75 45800p 0.75 45900p 0.45 47000p 0.45 47100p 0.75 47800p 0.75 47900p 0.45 48600p 0.45 48700p 0.75 49400p 0.75 49500p 0.45 49800p 0.45 49900p 0.75 50200p 0.75 50300p 0.45 50600p 0.45 50700p 0.75 51000p 0.75 51100p 0.45 51400p 0.45 51500p 0.75 51800p 0.75 51900p 0.45)
RP p 0 50
RN n 0 50
.control
set num_threads=1
tran 100p 53.4n
linearize
wrdata eye_ngspice_prbs7.txt v(p) v(n)
.endc
.end
