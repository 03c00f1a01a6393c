* lane with its ground diodes both the same way
.subckt tx_lane vdd vss vddq vssq
xdecapq0 vddq vssq decap
xdecapc0 vdd vss decap
xclamp vddq vssq nmoscl_4
xdiodecore vdd vssq vss diodevss_2kv
xdiodedriver vdd vssq vss diodevss_2kv
.ends tx_lane
