* AMITA multipath order-reduction amplifier, consolidated single-branch form

.subckt amita_amp IN OUT N2 VB1 VB3 VDD VSS

* stage 3: slow high-gain stage
XM3  N3 IN  VSS VSS sg13_lv_nmos w=3.4u l=2.5u ng=2     ; two 1.7 x 2.5 um units of 4.25 um2 for 2 mV sigma(Vth), long for gain
XM3L N3 VB3 VDD VDD sg13_lv_pmos w=6u l=4u ng=4         ; 4 uA a finger at Vsg near 0.84 V, so low gm for noise
XC3  N3 VSS cap_cmim w=37.6u l=37.6u                   ; 2.1 pF puts P33 near 250 kHz, where the inner GBW meets stage 1's

* fast feed into stage 2's load
XMF  FD IN  VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=3     ; M1F's finger so the two track, about 87 uA and 1 mS
XMFD FD FD  VDD VDD sg13_lv_pmos w=7u l=0.5u ng=4       ; Vsg near 0.75 V keeps its gm low for noise and FD near 1 GHz

* stage 2
XM2  N2 N3  VSS VSS sg13_lv_nmos w=8.4u l=1u ng=4       ; gm2 sets A3 with gm(MF), L=1u for R2
XM2L N2 FD  VDD VDD sg13_lv_pmos w=7u l=0.5u ng=4       ; 1:1 mirror of MFD, pushes MF's signal into N2
XC2  N2 VSS cap_cmim w=21.3u l=21.3u                   ; 0.68 pF puts P22 on the zero of the stage 3 path, near 6 MHz

* stage 1: output stage, sums the direct and the nested path
XM1F OUT IN  VSS VSS sg13_lv_nmos w=30u l=0.2u ng=12    ; short for 34 fF on IN, its 4.2 mS sets the GBW
XM1N OUT N2  VSS VSS sg13_lv_nmos w=8.5u l=0.5u ng=2    ; nested path, rests at a third of M1L
XM1L OUT VB1 VDD VDD sg13_lv_pmos w=180u l=1u ng=36     ; 12 times the bias diode, long for A1

* estimated wire loads
XW1 N3  VSS cparasitic c=5f
XW2 N2  VSS cparasitic c=10f
XW3 FD  VSS cparasitic c=5f
XW4 OUT VSS cparasitic c=20f
XW5 IN  VSS cparasitic c=15f

.ends amita_amp
