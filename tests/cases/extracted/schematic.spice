* small block: a three-finger output device, two equal legs and a cap
.subckt block IN OUT LEG VB VDD VSS
XM1  OUT IN VSS VSS sg13_lv_nmos w=7.5u l=0.4u ng=3
XML  OUT VB VDD VDD sg13_lv_pmos w=8u l=1.6u ng=2
XLA  LEG VB VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
XLB  LEG VB VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
XC   OUT VSS cap_cmim w=10u l=10u
.ends block
