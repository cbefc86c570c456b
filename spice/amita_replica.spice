* AMITA replica of the input stage, gives REF

.subckt amita_replica REF VB3 VDD VSS
XMR  REF REF VSS VSS sg13_lv_nmos w=1.7u l=2.5u ng=1   ; one M3 unit at half of M3's current, so REF sits at IN
XMRL REF VB3 VDD VDD sg13_lv_pmos w=3u l=4u ng=2       ; two M3L fingers, 8 uA
XCR  REF VSS cap_cmim w=81u l=81u                      ; 10 pF holds the diode's kT/C noise near 2.6 nA at the input
XW1  REF VSS cparasitic c=10f
.ends amita_replica
