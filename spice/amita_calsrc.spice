* AMITA calibration sink, 10 uA out of IN while SINK is high

.subckt amita_calsrc IN IBIAS SINK ACTIVE VDD VSS

* input inverters
XNA  ACTN ACTIVE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA  ACTN ACTIVE VDD VDD sg13_lv_pmos w=1u l=0.13u
XNS  SNKN SINK   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPS  SNKN SINK   VDD VDD sg13_lv_pmos w=1u l=0.13u
XNS2 SNKP SNKN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPS2 SNKP SNKN   VDD VDD sg13_lv_pmos w=1u l=0.13u

* steering gates, both low while ACTIVE is low
XPG1 GI1  SNKN VDD VDD sg13_lv_pmos w=2u l=0.13u
XPG2 GIX  ACTN GI1 VDD sg13_lv_pmos w=2u l=0.13u
XNG1 GIX  SNKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNG2 GIX  ACTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPG3 GD1  SNKP VDD VDD sg13_lv_pmos w=2u l=0.13u
XPG4 GDX  ACTN GD1 VDD sg13_lv_pmos w=2u l=0.13u
XNG3 GDX  SNKP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNG4 GDX  ACTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* gate edges slowed to about 3 ns, so that the current moves over in about 1 ns
XRI  GIX GI VSS rhigh w=0.5u l=30u                    ; about 100 kOhm
XCI  VSS GI VSS VSS sg13_lv_nmos w=2u l=1u            ; about 20 fF
XRD  GDX GD VSS rhigh w=0.5u l=30u
XCD  VSS GD VSS VSS sg13_lv_nmos w=2u l=1u

* mirror
* Its gate stays on IBIAS and only its drain is switched, so starting and
* stopping a calibration puts no gate charge onto the front end's bias line.
XM0  D IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=5     ; 1:1 with the bias block's reference

* current steering
XSI  IN  GI D VSS sg13_lv_nmos w=1u l=0.13u           ; about 2 fF on IN while open, 50 mV drop at 10 uA
XSD  VDD GD D VSS sg13_lv_nmos w=0.5u l=0.4u          ; follower, holds D near IN's level while dumping
XSP  D ACTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; idle: no drain voltage, no current

* wiring
XW1  IN    VSS cparasitic c=2f
XW2  IBIAS VSS cparasitic c=5f
XW3  D     VSS cparasitic c=1f

.ends amita_calsrc
