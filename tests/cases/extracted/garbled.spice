* block with a length that is no number
.subckt block IN OUT LEG VB VDD VSS
X0 VSS IN OUT VSS sg13_lv_nmos w=2.5u l=0.4uu
.ends block
