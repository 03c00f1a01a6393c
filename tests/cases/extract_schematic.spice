* Small slice
.subckt small sigb pad vddq vssq
XN1 drain sigb vssq vssq sg13_lv_nmos w=2.1u l=0.13u ng=2
XR1 drain pad vssq rsil w=0.5u l=41u
xkeep sigb vssq keeper m=3
xpad pad vddq vssq esd_pair
.ends small

.subckt keeper a vssq
XN1 a vssq vssq vssq sg13_lv_nmos w=0.3u l=0.13u
.ends keeper

.subckt esd_pair pad vddq vssq
XD1 vddq pad vssq diodevdd_2kv  ; pad to vddq
XD2 vddq pad vssq diodevss_2kv  ; vssq to pad
.ends esd_pair
