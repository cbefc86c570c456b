* AMITA replica of the input stage, gives REF

.subckt amita_replica REF VB3 VDD VSS
XMR  REF REF VSS VSS sg13_lv_nmos w=2.5u l=0.4u ng=1   ; one input unit at M3's current, so REF sits at IN
XMRL REF VB3 VDD VDD sg13_lv_pmos w=9u l=4u ng=6       ; copy of M3L
* 10 pF holds the diode's kT/C noise near 2.6 nA at the input, in two plates
* since one cap_cmim may not exceed 75 um by 75 um
XCRA REF VSS cap_cmim w=81u l=40.5u
XCRB REF VSS cap_cmim w=81u l=40.5u
.ends amita_replica
