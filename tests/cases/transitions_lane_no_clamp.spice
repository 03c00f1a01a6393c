* lane without a rail clamp
.subckt tx_lane vdd vss vddq vssq
xdecapq0 vddq vssq decap
xdecapc0 vdd vss decap
xdiodecore vdd vssq vss diodevss_2kv
xdiodedriver vddq vss vssq diodevss_2kv
.ends tx_lane
