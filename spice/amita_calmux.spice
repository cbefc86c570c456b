* AMITA trim code multiplexer and CAL_DONE driver

.subckt amita_calmux TRIM0 TRIM1 TRIM2 CODE0 CODE1 CODE2 SEL DONE T0 T1 T2 CAL_DONE VDD VSS

* SEL low passes the TRIM pins, SEL high the logic's code register.
* Every bit is two NAND2 into a third, so both inputs see a gate and no pin
* is ever shorted to the logic through a pass device.

* select line
XNS  SELB SEL  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPS  SELB SEL  VDD VDD sg13_lv_pmos w=1u l=0.13u

* bit 0
XN0A A0  TRIM0 N0A VSS sg13_lv_nmos w=1u l=0.13u      ; stacked pair, twice the inverter's width
XN0B N0A SELB  VSS VSS sg13_lv_nmos w=1u l=0.13u
XP0A A0  TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP0B A0  SELB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XN0C B0  CODE0 N0B VSS sg13_lv_nmos w=1u l=0.13u
XN0D N0B SEL   VSS VSS sg13_lv_nmos w=1u l=0.13u
XP0C B0  CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP0D B0  SEL   VDD VDD sg13_lv_pmos w=1u l=0.13u
XN0E T0  A0    N0C VSS sg13_lv_nmos w=1u l=0.13u
XN0F N0C B0    VSS VSS sg13_lv_nmos w=1u l=0.13u
XP0E T0  A0    VDD VDD sg13_lv_pmos w=1u l=0.13u
XP0F T0  B0    VDD VDD sg13_lv_pmos w=1u l=0.13u

* bit 1
XN1A A1  TRIM1 N1A VSS sg13_lv_nmos w=1u l=0.13u
XN1B N1A SELB  VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1A A1  TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1B A1  SELB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1C B1  CODE1 N1B VSS sg13_lv_nmos w=1u l=0.13u
XN1D N1B SEL   VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1C B1  CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1D B1  SEL   VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1E T1  A1    N1C VSS sg13_lv_nmos w=1u l=0.13u
XN1F N1C B1    VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1E T1  A1    VDD VDD sg13_lv_pmos w=1u l=0.13u
XP1F T1  B1    VDD VDD sg13_lv_pmos w=1u l=0.13u

* bit 2
XN2A A2  TRIM2 N2A VSS sg13_lv_nmos w=1u l=0.13u
XN2B N2A SELB  VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2A A2  TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2B A2  SELB  VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2C B2  CODE2 N2B VSS sg13_lv_nmos w=1u l=0.13u
XN2D N2B SEL   VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2C B2  CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2D B2  SEL   VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2E T2  A2    N2C VSS sg13_lv_nmos w=1u l=0.13u
XN2F N2C B2    VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2E T2  A2    VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2F T2  B2    VDD VDD sg13_lv_pmos w=1u l=0.13u

* CAL_DONE pin driver, sized for a few hundred fF of pin and wiring
XND1 DONEB    DONE  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD1 DONEB    DONE  VDD VDD sg13_lv_pmos w=1u l=0.13u
XND2 CAL_DONE DONEB VSS VSS sg13_lv_nmos w=2u l=0.13u
XPD2 CAL_DONE DONEB VDD VDD sg13_lv_pmos w=4u l=0.13u

* wire loads
XW0 T0       VSS cparasitic c=5f
XW1 T1       VSS cparasitic c=5f
XW2 T2       VSS cparasitic c=5f
XW3 SEL      VSS cparasitic c=3f
XW4 CAL_DONE VSS cparasitic c=10f

.ends amita_calmux
