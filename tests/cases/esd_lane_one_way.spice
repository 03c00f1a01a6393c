* lane with ground diodes one way only
.subckt tx_lane padp padn vdd vss vddq vssq
xclamp vddq vssq nmoscl_4
xdiodecore vdd vssq vss diodevss_2kv   ; vss to vssq
xantenna vss vssq dantenna l=2u w=2u   ; vss to vssq
.ends tx_lane
