* Pad with ESD diodes
.subckt pad_esd pad vddq vssq
XD1 vddq pad vssq diodevdd_2kv   ; pad to vddq
XD2 vddq pad vssq diodevss_2kv   ; vssq to pad
.ends pad_esd
