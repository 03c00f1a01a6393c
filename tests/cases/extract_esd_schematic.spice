* Two ESD cells on their own pins
.subckt esd_pair pad pad2 vddq vdd2 vssq
XD1 vddq pad vssq diodevdd_2kv
XD2 vdd2 pad2 vssq diodevss_2kv
.ends esd_pair
