* top around the small block
.subckt top IN OUT VDD VSS
Xblk IN OUT LEG VB VDD VSS block
.ends top
