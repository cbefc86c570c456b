* block with one output finger missing
.subckt block IN OUT LEG VB VDD VSS
X0 VSS IN OUT VSS sg13_lv_nmos w=2.5u l=0.4u
X1 OUT IN VSS VSS sg13_lv_nmos w=2.5u l=0.4u
X4 VDD VB OUT VDD sg13_lv_pmos w=4u l=1.6u
X5 OUT VB VDD VDD sg13_lv_pmos w=4u l=1.6u
X6 LEG VB VDD VDD sg13_lv_pmos w=1u l=0.2u
X7 VDD VB LEG VDD sg13_lv_pmos w=1u l=0.2u
.ends block
