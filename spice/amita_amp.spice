* AMITA multipath order-reduction amplifier, consolidated single-branch form

.subckt amita_amp IN OUT N2 VB1 VB3 VDD VSS

* Every device with its gate on IN is built from one unit, 2.5 um by 0.4 um.
* M3's load fixes the unit's current, so MF and M1F carry fixed multiples of it
* at every corner, and both cancellations become ratios of transconductances.

* stage 3: slow high-gain stage
XM3  N3 IN  VSS VSS sg13_lv_nmos w=2.5u l=0.4u ng=1    ; one unit, about 15 uA, sets IN
XM3L N3 VB3 VDD VDD sg13_lv_pmos w=9u l=4u ng=6        ; long for gain, 2.5 uA a finger leaves margin at slow
XC3  N3 VSS cap_cmim w=57u l=57u                       ; about 4.9 pF puts the stage 3 zero on P22

* fast feed into stage 2's load
XMF  FD IN  VSS VSS sg13_lv_nmos w=17.5u l=0.4u ng=7   ; seven units, about 105 uA, refers N2's noise to IN
XMFD FD FD  VDD VDD sg13_lv_pmos w=8.75u l=0.5u ng=5   ; low gm for noise, FD near 1 GHz

* stage 2
XM2  N2 N3  VSS VSS sg13_lv_nmos w=37.8u l=3u ng=12    ; long for R2, wide for gm2 and a low N3
XM2L N2 FD  VDD VDD sg13_lv_pmos w=8.75u l=0.5u ng=5   ; 1:1 copy of MFD
XC2  N2 VSS cap_cmim w=26u l=26u                       ; about 1 pF sets P22 near 4 MHz

* stage 1: output stage, sums the direct and the nested path
XM1F OUT IN  VSS VSS sg13_lv_nmos w=70u l=0.4u ng=28   ; 28 units, about 400 uA, its gm sets the GBW
XM1N OUT N2  VSS VSS sg13_lv_nmos w=34u l=1u ng=8      ; wide for a low Vdsat, since OUT rests at IN's level
XM1L OUT VB1 VDD VDD sg13_lv_pmos w=160u l=1.6u ng=40  ; 13.3 times the bias diode, long for A1

.ends amita_amp
