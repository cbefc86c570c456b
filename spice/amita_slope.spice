* AMITA calibration slope detector: sampling, butterfly, integrators, comparator

.subckt amita_slope OUT REF IBIAS ACTIVE AZ INTEG FLIP CLEAR STROBE CMP VDD VSS

* input inverters
XNA1 ACTN ACTIVE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA1 ACTN ACTIVE VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA2 ACTP ACTN   VSS VSS sg13_lv_nmos w=1u l=0.13u
XPA2 ACTP ACTN   VDD VDD sg13_lv_pmos w=2u l=0.13u
XNZ1 AZI  AZ     VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPZ1 AZI  AZ     VDD VDD sg13_lv_pmos w=1u l=0.13u
XNI1 INTN INTEG  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI1 INTN INTEG  VDD VDD sg13_lv_pmos w=1u l=0.13u
XNI2 INTF INTN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI2 INTF INTN   VDD VDD sg13_lv_pmos w=1u l=0.13u
XNF1 FLN  FLIP   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPF1 FLN  FLIP   VDD VDD sg13_lv_pmos w=1u l=0.13u
XNF2 FLP  FLN    VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPF2 FLP  FLN    VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC1 CLI  CLEAR  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPC1 CLI  CLEAR  VDD VDD sg13_lv_pmos w=1u l=0.13u
XNS1 STN  STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPS1 STN  STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u

* auto-zero and clear, both closed while idle
* Closed while ACTIVE is low, they tie every plate of the integrators to the
* output pull-down, so no node is left floating in power-down.
XNZ2 AZF  AZI  AZ1  VSS sg13_lv_nmos w=1u l=0.13u
XNZ3 AZ1  ACTP VSS  VSS sg13_lv_nmos w=1u l=0.13u
XPZ2 AZF  AZI  VDD  VDD sg13_lv_pmos w=1u l=0.13u
XPZ3 AZF  ACTP VDD  VDD sg13_lv_pmos w=1u l=0.13u
XNZ4 AZFN AZF  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XPZ4 AZFN AZF  VDD  VDD sg13_lv_pmos w=1u l=0.13u
XNC2 CLF  CLI  CL1  VSS sg13_lv_nmos w=1u l=0.13u
XNC3 CL1  ACTP VSS  VSS sg13_lv_nmos w=1u l=0.13u
XPC2 CLF  CLI  VDD  VDD sg13_lv_pmos w=1u l=0.13u
XPC3 CLF  ACTP VDD  VDD sg13_lv_pmos w=1u l=0.13u

* gate drivers, fast to close and about 10 ns to open
* A switch that opens within a fraction of a nanosecond leaves a charge on Ci or
* the summing node that depends on the tracking switch's resistance, which
* differs between OUT and REF, so the two integrators would take different
* packets in rising and falling halves. Opening slowly lets the loop take it.
* Closing stays fast, because AZ lasts only three clocks and the slow corners
* need the full swing to close the switches.
XPZ5 AZE  AZFN VDD VDD sg13_lv_pmos w=1u l=0.13u
XNZ5 AZE  AZFN AZR VSS sg13_lv_nmos w=1u l=0.13u
XRZ  AZR  VSS  VSS rhigh w=0.5u l=40u                  ; about 130 kOhm
XCZ  AZE  VSS  cap_cmim w=7u l=7u                      ; 75 fF
XNZ6 AZEN AZF  VSS VSS sg13_lv_nmos w=1u l=0.13u
XPZ6 AZEN AZF  AZQ VDD sg13_lv_pmos w=1u l=0.13u
XRZN VDD  AZQ  VSS rhigh w=0.5u l=40u
XCZN AZEN VSS  cap_cmim w=7u l=7u
XPI3 INTP INTN VDD VDD sg13_lv_pmos w=1u l=0.13u
XNI3 INTP INTN IR  VSS sg13_lv_nmos w=1u l=0.13u
XRI  IR   VSS  VSS rhigh w=0.5u l=40u
XCIP INTP VSS  cap_cmim w=7u l=7u
XNI4 INTS INTF VSS VSS sg13_lv_nmos w=1u l=0.13u
XPI4 INTS INTF IQ  VDD sg13_lv_pmos w=1u l=0.13u
XRIN VDD  IQ   VSS rhigh w=0.5u l=40u
XCIN INTS VSS  cap_cmim w=7u l=7u
XNC4 CLFN CLF  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPC4 CLFN CLF  VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC5 CLE  CLFN VDD VDD sg13_lv_pmos w=1u l=0.13u
XNC5 CLE  CLFN CR  VSS sg13_lv_nmos w=1u l=0.13u
XRC  CR   VSS  VSS rhigh w=0.5u l=15u                  ; about 50 kOhm, shorter since CLEAR lasts one clock
XCC  CLE  VSS  cap_cmim w=7u l=7u

* park, output to VPK while neither AZ nor INTEG is high
* An open-loop integrator output would rail between y1 and INTEG and between y2
* and AZ, and its off switches would then leak out of Ci and the summing node.
* Park follows the slow gates through inverters with a low threshold, so it
* closes only after the switches are off.
XNK1 AZD1 AZE  VSS VSS sg13_lv_nmos w=2u l=0.13u
XPK1 AZD1 AZE  VDD VDD sg13_lv_pmos w=0.3u l=1u
XNK2 AZD  AZD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPK2 AZD  AZD1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNK3 IND1 INTP VSS VSS sg13_lv_nmos w=2u l=0.13u
XPK3 IND1 INTP VDD VDD sg13_lv_pmos w=0.3u l=1u
XNK4 IND  IND1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPK4 IND  IND1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPK5 PK1  AZD  VDD VDD sg13_lv_pmos w=2u l=0.13u
XPK6 PARK IND  PK1 VDD sg13_lv_pmos w=2u l=0.13u
XNK5 PARK AZD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNK6 PARK IND  VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* bias, all from one leg of the IBIAS reference
XMR  BR   IBIAS VSS VSS sg13_lv_nmos w=2u l=2u         ; one reference finger, 2 uA
XSR  VBP  ACTP  BR  VSS sg13_lv_nmos w=2u l=0.13u
XMBP VBP  VBP   VDD VDD sg13_lv_pmos w=8u l=2u ng=4    ; two PMOS units, wide for headroom at slow_cold
XSBP VBP  ACTP  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPN VBN  VBP   VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMBN VBN  VBN   VSS VSS sg13_lv_nmos w=4u l=2u ng=2    ; a quarter of the unit's density, so the folds run in weak inversion
XSBN VBN  ACTN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* integrator reference, 0.31 to 0.39 V over the corners
* VCM has its own leg and its own decoupling, because a disturbance that is
* still settling at y1 reaches OUT's and REF's sampling capacitors through
* different tracking resistances.
XMPV VCM  VBP   VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMNV VCM  VCM   VSS VSS sg13_lv_nmos w=1u l=2u
XSV  VCM  ACTN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCV  VDD  VCM   VDD VDD sg13_lv_pmos w=10u l=10u       ; about 1 pF

* park level, takes the op-amps' output current while parked
XMPK VPK  VBP   VDD VDD sg13_lv_pmos w=2u l=2u         ; half unit
XMNK VPK  VPK   VSS VSS sg13_lv_nmos w=0.5u l=2u
XSK  VPK  ACTN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCK  VDD  VPK   VDD VDD sg13_lv_pmos w=5u l=5u

* NMOS cascode line, fold nodes near 0.14 V
XMPC VBNC VBP   VDD VDD sg13_lv_pmos w=2u l=2u         ; half unit
XMNC VBNC VBNC  NC  VSS sg13_lv_nmos w=4u l=1u ng=2      ; cascode density
XRNC NC   VSS   VSS rppd w=0.5u l=168u b=2             ; about 260 kOhm
XSNC VBNC ACTN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PMOS cascode line, mirror drains 0.15 V under VDD
XRPC VDD  PC    VSS rppd w=0.5u l=192u b=2             ; about 300 kOhm
XMPP VBPC VBPC  PC  VDD sg13_lv_pmos w=0.5u l=0.5u     ; cascode density
XMNP VBPC VBN   VSS VSS sg13_lv_nmos w=2u l=2u         ; half the NMOS line's current
XSPC VBPC ACTP  VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* tracking switches
* The PMOS wells sit on REF, not VDD. OUT and REF rest near 0.5 V at
* slow_cold, where both halves of a plain transmission gate are nearly off.
XTNO LO ACTP OUT VSS sg13_lv_nmos w=1.5u l=0.13u
XTPO LO ACTN OUT REF sg13_lv_pmos w=3u l=0.13u
XTNR LR ACTP REF VSS sg13_lv_nmos w=1.5u l=0.13u
XTPR LR ACTN REF REF sg13_lv_pmos w=3u l=0.13u
XLO  LO ACTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLR  LR ACTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* sampling capacitors, bottom plates on the driven side
XCSO RO LO cap_cmim w=8.1u l=8.1u                      ; 0.1 pF
XCSR RR LR cap_cmim w=8.1u l=8.1u

* butterfly, straight while FLIP is low
XB1  RO FLN SUM1 VSS sg13_lv_nmos w=2u l=0.13u
XB2  RR FLN SUM2 VSS sg13_lv_nmos w=2u l=0.13u
XB3  RO FLP SUM2 VSS sg13_lv_nmos w=2u l=0.13u
XB4  RR FLP SUM1 VSS sg13_lv_nmos w=2u l=0.13u

* integrator 1
XCI1 SUM1 CB1 cap_cmim w=18.1u l=18.1u                 ; 0.5 pF, G = 0.2
XAZ1 OI1  AZE  SUM1 VSS sg13_lv_nmos w=1u l=0.13u
XAD1 SUM1 AZEN SUM1 VSS sg13_lv_nmos w=0.5u l=0.13u    ; half-size dummy takes the switch's charge
XIN1 CB1  INTP OI1  VSS sg13_lv_nmos w=1u l=0.13u
XIP1 CB1  INTS OI1  VDD sg13_lv_pmos w=1u l=0.13u
XCL1 CB1  CLE  SUM1 VSS sg13_lv_nmos w=2u l=0.13u
XPR1 OI1  PARK VPK  VSS sg13_lv_nmos w=0.5u l=0.13u
XOD1 OI1  ACTN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* integrator 2
XCI2 SUM2 CB2 cap_cmim w=18.1u l=18.1u
XAZ2 OI2  AZE  SUM2 VSS sg13_lv_nmos w=1u l=0.13u
XAD2 SUM2 AZEN SUM2 VSS sg13_lv_nmos w=0.5u l=0.13u
XIN2 CB2  INTP OI2  VSS sg13_lv_nmos w=1u l=0.13u
XIP2 CB2  INTS OI2  VDD sg13_lv_pmos w=1u l=0.13u
XCL2 CB2  CLE  SUM2 VSS sg13_lv_nmos w=2u l=0.13u
XPR2 OI2  PARK VPK  VSS sg13_lv_nmos w=0.5u l=0.13u
XOD2 OI2  ACTN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* op-amp 1, PMOS pair folded into NMOS cascodes
XT1  S1   VBP  VDD  VDD sg13_lv_pmos w=28u l=2u ng=14  ; 7 uA
XIA1 FA1  VCM  S1   S1  sg13_lv_pmos w=12u l=0.4u ng=6 ; weak inversion for gm, own well for headroom
XIB1 FB1  SUM1 S1   S1  sg13_lv_pmos w=12u l=0.4u ng=6
XFA1 FA1  VBN  VSS  VSS sg13_lv_nmos w=20u l=2u ng=10  ; 5 uA, 1.5 uA left for each cascode
XFB1 FB1  VBN  VSS  VSS sg13_lv_nmos w=20u l=2u ng=10
XCA1 DA1  VBNC FA1  VSS sg13_lv_nmos w=12u l=1u ng=6   ; weak inversion, OI rests only 0.2 V above the fold
XCB1 OI1  VBNC FB1  VSS sg13_lv_nmos w=12u l=1u ng=6
XMA1 TA1  DA1  VDD  VDD sg13_lv_pmos w=2u l=0.5u       ; short, keeps the mirror pole above 300 MHz
XMB1 TB1  DA1  VDD  VDD sg13_lv_pmos w=2u l=0.5u
XQA1 DA1  VBPC TA1  VDD sg13_lv_pmos w=2u l=0.5u
XQB1 OI1  VBPC TB1  VDD sg13_lv_pmos w=2u l=0.5u

* op-amp 2
XT2  S2   VBP  VDD  VDD sg13_lv_pmos w=28u l=2u ng=14
XIA2 FA2  VCM  S2   S2  sg13_lv_pmos w=12u l=0.4u ng=6
XIB2 FB2  SUM2 S2   S2  sg13_lv_pmos w=12u l=0.4u ng=6
XFA2 FA2  VBN  VSS  VSS sg13_lv_nmos w=20u l=2u ng=10
XFB2 FB2  VBN  VSS  VSS sg13_lv_nmos w=20u l=2u ng=10
XCA2 DA2  VBNC FA2  VSS sg13_lv_nmos w=12u l=1u ng=6
XCB2 OI2  VBNC FB2  VSS sg13_lv_nmos w=12u l=1u ng=6
XMA2 TA2  DA2  VDD  VDD sg13_lv_pmos w=2u l=0.5u
XMB2 TB2  DA2  VDD  VDD sg13_lv_pmos w=2u l=0.5u
XQA2 DA2  VBPC TA2  VDD sg13_lv_pmos w=2u l=0.5u
XQB2 OI2  VBPC TB2  VDD sg13_lv_pmos w=2u l=0.5u

* comparator, static gain stages
* A latch straight on OI1 and OI2 kicks them by millivolts before it has
* decided, so the latch only reads the amplified difference. The input pair is
* cascoded so that both integrators see the same load whatever the decision,
* and each later stage is balanced against its own replica leg, so that the
* last stage rests at a diode level instead of an arbitrary one.
XCT  CS   VBP  VDD VDD sg13_lv_pmos w=8u l=2u ng=4     ; 2 uA
XC1  CE   OI1  CS  CS  sg13_lv_pmos w=8u l=2u ng=4     ; 16 um2 each for the offset
XC2  CF   OI2  CS  CS  sg13_lv_pmos w=8u l=2u ng=4
XC9  CD   VSS  CE  VDD sg13_lv_pmos w=4u l=0.5u
XC10 C1   VSS  CF  VDD sg13_lv_pmos w=4u l=0.5u
XC3  CD   CD   VSS VSS sg13_lv_nmos w=4u l=4u          ; 16 um2 each for the offset
XC4  C1   CD   VSS VSS sg13_lv_nmos w=4u l=4u
XC5  C2   C1   VSS VSS sg13_lv_nmos w=0.5u l=1u        ; small, so that C1 stays fast
XC6  C2   PR   VDD VDD sg13_lv_pmos w=1u l=2u
XC5R PR   CD   VSS VSS sg13_lv_nmos w=0.5u l=1u
XC6R PR   PR   VDD VDD sg13_lv_pmos w=1u l=2u
XC11 C3   C2   VDD VDD sg13_lv_pmos w=0.5u l=1u
XC12 C3   NR   VSS VSS sg13_lv_nmos w=0.5u l=2u
XC11R NR  PR   VDD VDD sg13_lv_pmos w=0.5u l=1u
XC12R NR  NR   VSS VSS sg13_lv_nmos w=0.5u l=2u
XC7  C1   ACTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC8  C3   ACTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC13 PR   ACTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XC14 C2   ACTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* decision latch, follows while STROBE is high and holds while it is low
XNS2 STP  STN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPS2 STP  STN  VDD VDD sg13_lv_pmos w=1u l=0.13u
XNO0 CO   C3   VSS VSS sg13_lv_nmos w=0.3u l=2u       ; long, one more gain stage that draws little near balance
XPO0 CO   C3   VDD VDD sg13_lv_pmos w=0.6u l=2u
XLT1 CO   STP  LN  VSS sg13_lv_nmos w=0.5u l=0.13u
XLT2 CO   STN  LN  VDD sg13_lv_pmos w=1u l=0.13u
XLN1 LP   LN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XLP1 LP   LN   VDD VDD sg13_lv_pmos w=1u l=0.13u
XLN2 LF   LP   VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XLP2 LF   LP   VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XLT3 LF   STN  LN  VSS sg13_lv_nmos w=0.5u l=0.13u
XLT4 LF   STP  LN  VDD sg13_lv_pmos w=1u l=0.13u
XLS  LN   ACTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* output driver
XNO1 CMP  LN   VSS VSS sg13_lv_nmos w=1u l=0.13u
XPO1 CMP  LN   VDD VDD sg13_lv_pmos w=2u l=0.13u

* wiring
XW1  OUT  VSS cparasitic c=2f
XW2  REF  VSS cparasitic c=2f
XW3  LO   VSS cparasitic c=2f
XW4  LR   VSS cparasitic c=2f
XW5  SUM1 VSS cparasitic c=3f
XW6  SUM2 VSS cparasitic c=3f
XW7  OI1  VSS cparasitic c=5f
XW8  OI2  VSS cparasitic c=5f
XW9  VCM  VSS cparasitic c=10f
XW10 VPK  VSS cparasitic c=5f
XW11 IBIAS VSS cparasitic c=5f
XW12 CMP  VSS cparasitic c=5f

.ends amita_slope
