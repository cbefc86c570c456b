* AMITA bias block: IBIAS mirrors, tracked output-stage line, trim leg

.subckt amita_bias IBIAS REF TRIM0 TRIM1 TRIM2 ALC PD VB1 VB3 ITRIM VNS EN RST VDD VSS

* NMOS reference from IBIAS
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=2u ng=5   ; 2 uA a finger from the 10 uA bench current
XMN1 G1    IBIAS VSS VSS sg13_lv_nmos w=14u l=2u ng=7   ; 14 uA, M1N's share of M1L
XMN3 G3    IBIAS VSS VSS sg13_lv_nmos w=14u l=2u ng=7   ; 14 uA, the input unit's current
XMN2 G2    IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2    ; one 4 uA trim unit

* M1F's share follows M1F itself
* Two input units at the replica level carry 2/28 of M1F's current, so M1L
* carries M1F's current plus a fixed share for M1N over every corner.
XMT  G1 REF VSS VSS sg13_lv_nmos w=5u l=0.4u ng=2       ; two input units

* PMOS diodes
XMP1 G1 G1 VDD VDD sg13_lv_pmos w=12u l=1.6u ng=3       ; 3 fingers of M1L's 40
XMP3 G3 G3 VDD VDD sg13_lv_pmos w=9u l=4u ng=6          ; copy of M3L
XMP2 G2 G2 VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1        ; copy of one trim leg

* gate line low-pass near 100 kHz
XR1 G1 VB1 VSS rppd w=0.5u l=200u b=2                   ; about 310 kOhm
XC1 VB1 VDD cap_cmim w=48u l=48u                        ; 3.5 pF beside M1L's gate
XR3 G3 VB3 VSS rppd w=0.5u l=200u b=2
XC3 VB3 VDD cap_cmim w=56u l=56u                        ; 4.7 pF
XR2 G2 VB2 VSS rppd w=0.5u l=200u b=2
XC2 VB2 VDD cap_cmim w=56u l=56u

* trim leg into N2, binary weighted in 4 uA units
* The legs are short on purpose. Their output conductance loads N2 and moves
* P22, while the stage 3 zero, a ratio of transconductances over C3, stays.
* A long leg only added current, which moves P22 and its zero together.
XI0A ITRIM VB2 S0 VDD sg13_lv_pmos w=1u l=0.2u ng=1
XI1A ITRIM VB2 S1 VDD sg13_lv_pmos w=1u l=0.2u ng=1
XI1B ITRIM VB2 S1 VDD sg13_lv_pmos w=1u l=0.2u ng=1
XI2A ITRIM VB2 S2 VDD sg13_lv_pmos w=1u l=0.2u ng=1
XI2B ITRIM VB2 S2 VDD sg13_lv_pmos w=1u l=0.2u ng=1
XI2C ITRIM VB2 S2 VDD sg13_lv_pmos w=1u l=0.2u ng=1
XI2D ITRIM VB2 S2 VDD sg13_lv_pmos w=1u l=0.2u ng=1

* source switches, on while their TRIM bit is high
XS0 S0 T0N VDD VDD sg13_lv_pmos w=2u l=0.13u
XS1 S1 T1N VDD VDD sg13_lv_pmos w=2u l=0.13u
XS2 S2 T2N VDD VDD sg13_lv_pmos w=2u l=0.13u

* TRIM inverters
XN0 T0N TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 T0N TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 T1N TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 T1N TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 T2N TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 T2N TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* mode logic: EN is ALC and not PD
XN3  PDN  PD   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3  PDN  PD   VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4  ALCN ALC  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4  ALCN ALC  VDD VDD sg13_lv_pmos w=1u l=0.13u
XP5  E1   ALCN VDD VDD sg13_lv_pmos w=2u l=0.13u
XP6  EN   PD   E1  VDD sg13_lv_pmos w=2u l=0.13u
XN5  EN   ALCN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN6  EN   PD   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN7  ENN  EN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP7  ENN  EN   VDD VDD sg13_lv_pmos w=1u l=0.13u

* power-down: bench current to VSS, PMOS gate lines to VDD, REF to VSS
XSB  IBIAS PD  VSS VSS sg13_lv_nmos w=2u l=0.13u        ; carries the 10 uA bench current
XSG1 G1   PDN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSG3 G3   PDN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSG2 G2   PDN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSR  REF  PD   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSI  ITRIM PD   VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; N2, left floating by the core
XSS0 S0   PDN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSS1 S1   PDN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSS2 S2   PDN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSE1 E1   PDN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* servo bias line, the IBIAS diode's gate while EN is high and VSS otherwise
XSN  VNS  EN   IBIAS VSS sg13_lv_nmos w=1u l=0.13u
XSNG VNS  ENN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* power-on reset, high until RC reaches RD's threshold, and while PD is high
* RC starts at VSS on any ramp and charges only once the supply carries the stack of
* MPR, MNG and MNR. The threshold rises with the supply, so a slow ramp holds RST longer.
XMNR RS   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=24u       ; about 80 nA, 0.5 um wide like the mirror below, so the ratios hold over the corners
XMNG RP   RP   RS   VSS sg13_lv_nmos w=0.5u l=16u       ; long, so that the stack needs more supply at 125 C
XMPR RP   RP   VDD  VDD sg13_lv_pmos w=2u l=2u ng=4
XMPC RC   RP   VDD  VDD sg13_lv_pmos w=0.5u l=32u       ; about 1.4 nA
XCR  RC   VSS  cap_cmim w=36.5u l=36.5u                  ; 2 pF, 0.6 to 0.8 ms to the threshold at the five corners
XMDN RD   RC   VSS VSS sg13_lv_nmos w=0.15u l=1u         ; small gates, whose leakage would charge RC
XMDP RD   RC   VDD VDD sg13_lv_pmos w=0.3u l=1u

* once RST falls, MSH holds RC at VDD
* RC's 1.4 nA alone barely defines it at DC, and the operating point can then fail. MSH takes
* RST, not RD, since below about 0.2 V of supply RST follows VDD and RD does not.
XMSH RC   RST  VDD VDD sg13_lv_pmos w=0.15u l=8u          ; long, for little leakage into RC while RST is high

* PD holds RC at VDD, and RST is RD or PD
XSRC RC   PDN  VDD VDD sg13_lv_pmos w=0.15u l=2u         ; long, for little leakage while PD is low
XN8  RSTN RD   VSS VSS sg13_lv_nmos w=0.15u l=1u         ; long, for the slow edge on RD
XN8P RSTN PD   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP8  RSTN RD   P8S VDD sg13_lv_pmos w=0.15u l=1u
XP8P P8S  PD   VDD VDD sg13_lv_pmos w=1u l=0.13u
XN9  RST  RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP9  RST  RSTN VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends amita_bias
