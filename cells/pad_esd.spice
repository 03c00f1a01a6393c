* Pad with ESD diodes
.subckt pad_esd pad vddq vssq
XD1 vddq pad vssq diodevdd_2kv   ; pad to vddq
XD2 vddq pad vssq diodevss_2kv   ; vssq to pad
XC1 pad vssq cparasitic c=100f   ; bondpad and its wire to the drivers, estimate because the kit's bondpad model is empty
.ends pad_esd
