* block, one device a finger, drain and source as the extractor found them
.subckt block IN OUT LEG VB VDD VSS
X0 VSS IN OUT VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.4u
X1 OUT IN VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p
+ ps=5.68u w=2.5u l=0.4u
X2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=0.4u
X3 out in vss VSS sg13_lv_nmos w=2.5u l=400n
X4 VDD VB OUT VDD sg13_lv_pmos w=4u l=1.6u
X5 OUT VB VDD VDD sg13_lv_pmos w=4u l=1.6u
X6 LEG VB VDD VDD sg13_lv_pmos w=1u l=0.2u
X7 VDD VB LEG VDD sg13_lv_pmos w=1u l=0.2u
X8 OUT VSS cap_cmim l=10u w=10u
Cw0 IN OUT 1e-15
.ends block
