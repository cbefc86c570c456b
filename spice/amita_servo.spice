* AMITA ambient-light servo

.subckt amita_servo IN OUT REF VNS EN PD HOLD VDD VSS

* The regulation loop holds S at VI plus a fixed shift, so the current into IN is
* (VDD - S) / RS at every level. Every bias current comes from VNS, which the
* bias block grounds while ALC is low.

* reference current, five half units of the bias diode in series
* The stack keeps the bias diode's 2 um length, so the ratio holds over the corners.
XMW5 W1  VNS W4  VSS sg13_lv_nmos w=1u l=2u            ; about 0.19 uA
XMW4 W4  VNS W3  VSS sg13_lv_nmos w=1u l=2u
XMW3 W3  VNS W2  VSS sg13_lv_nmos w=1u l=2u
XMW2 W2  VNS W0  VSS sg13_lv_nmos w=1u l=2u
XMW1 W0  VNS VSS VSS sg13_lv_nmos w=1u l=2u

* PTAT current, a weak-inversion Widlar cell
XMPR W1  W1  VDD VDD sg13_lv_pmos w=8u l=1u ng=2       ; weak inversion at 0.19 uA
XMPT VNT W1  WR  VDD sg13_lv_pmos w=32u l=1u ng=8      ; four times MPR, n UT ln 4 across RW
XRW  VDD WR  VSS rppd w=0.5u l=110u b=3                ; about 230 kOhm, about 0.18 uA at tt
XMNT VNT VNT VSS VSS sg13_lv_nmos w=20u l=20u ng=4     ; PTAT line, long like every copy of it

* standing sink at IN
XMPK KD  W1  VDD VDD sg13_lv_pmos w=16u l=1u ng=4      ; 0.39 uA, a quarter of the sink
XMKD KD  KD  VSS VSS sg13_lv_nmos w=0.5u l=16u         ; strong inversion, so the sink's gm is low
XCK  VSS KD  VSS VSS sg13_lv_nmos w=20u l=20u ng=2     ; about 4.4 pF, filters the reference chain's noise
XMK  IN  KD  K   VSS sg13_lv_nmos w=2u l=16u           ; 1.55 uA, above 3 sigma of the dark offset at every corner
XMKS K   EN  VSS VSS sg13_lv_nmos w=2u l=0.13u         ; stacked switch, keeps the leakage off IN

* prefilter input
* The chain hangs on REF while the servo is off or held, because on OUT its distributed
* RC would leave a slow tail on every step, and a held servo would join OUT to REF
* through both chains.
XMHP HOLDB HOLD VDD VDD sg13_lv_pmos w=0.3u l=1u       ; HOLD inverted, long for leakage like the rest
XMHN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.3u l=1u       ; long as well, so neither state leaks
XMGA RUNB EN  VDD VDD sg13_lv_pmos w=0.3u l=1u         ; NAND, RUNB low only while EN is high and HOLD low
XMGB RUNB HOLDB VDD VDD sg13_lv_pmos w=0.3u l=1u       ; a held servo keeps RUNB high
XMGC RUNB EN  GN  VSS sg13_lv_nmos w=0.3u l=1u         ; series pair, slow is fine since EN and HOLD are static
XMGD GN  HOLDB VSS VSS sg13_lv_nmos w=0.3u l=1u        ; long, the stack leaks less than one device
XMRP RUN RUNB VDD VDD sg13_lv_pmos w=0.3u l=1u         ; RUN for the NMOS to OUT and the PMOS to REF
XMRN RUN RUNB VSS VSS sg13_lv_nmos w=0.3u l=1u         ; long for leakage
XTON O0  RUN OUT VSS sg13_lv_nmos w=1u l=0.13u         ; 1 um to conduct at REF's 0.48 V at slow_cold, 1.7 fF on OUT with XTOP while open
XTOP O0  RUNB OUT VDD sg13_lv_pmos w=1u l=0.13u        ; takes over above 0.5 V, where the NMOS fades
XTRN O0  RUNB REF VSS sg13_lv_nmos w=0.3u l=0.13u      ; only holds the chain, and power-down takes it to VSS with REF
XTRP O0  RUN REF VDD sg13_lv_pmos w=0.3u l=0.13u       ; minimum, no current flows through it

* prefilter ahead of the integrator, about 6 us
* RO is drawn in eight pieces so that its own capacitance is spread along it
* and only the first piece loads OUT.
XRO0 O0  O1  VSS rhigh w=0.5u l=50u                    ; eight pieces, about 1.2 MOhm
XRO1 O1  O2  VSS rhigh w=0.5u l=50u
XRO2 O2  O3  VSS rhigh w=0.5u l=50u
XRO3 O3  O4  VSS rhigh w=0.5u l=50u
XRO4 O4  O5  VSS rhigh w=0.5u l=50u
XRO5 O5  O6  VSS rhigh w=0.5u l=50u
XRO6 O6  O7  VSS rhigh w=0.5u l=50u
XRO7 O7  OF  VSS rhigh w=0.5u l=50u
XRR0 REF R1  VSS rhigh w=0.5u l=50u                    ; the same on REF
XRR1 R1  R2  VSS rhigh w=0.5u l=50u
XRR2 R2  R3  VSS rhigh w=0.5u l=50u
XRR3 R3  R4  VSS rhigh w=0.5u l=50u
XRR4 R4  R5  VSS rhigh w=0.5u l=50u
XRR5 R5  R6  VSS rhigh w=0.5u l=50u
XRR6 R6  R7  VSS rhigh w=0.5u l=50u
XRR7 R7  RF  VSS rhigh w=0.5u l=50u
XCD  OF  RF  cap_cmim w=40u l=40u                      ; 2.4 pF across the pair

* integrator, NMOS pair into a PMOS mirror
XMO1 VOA OF  C   VSS sg13_lv_nmos w=2u l=100u          ; 200 um2 for a 0.4 mV offset, self-cascoded
XMO2 VI  OF  VOA VSS sg13_lv_nmos w=8u l=1u            ; top of the self-cascode, lifts the gain
XMR1 VRA RF  C   VSS sg13_lv_nmos w=2u l=100u
XMR2 D   RF  VRA VSS sg13_lv_nmos w=8u l=1u
XML1 D   D   VDD VDD sg13_lv_pmos w=3u l=33u           ; 100 um2, narrow for junction leakage at 125 C
XML2 VI  D   VDD VDD sg13_lv_pmos w=3u l=33u           ; low gate current, which would offset the pair
XMTX C   DN  VSS VSS sg13_lv_nmos w=1u l=4u            ; tail, the boost cell's output
XCIA VI  VDD cap_cmim w=58u l=58u                      ; 10 pF to VDD, so VDD ripple leaves RS alone
XCIB VI  VDD cap_cmim w=58u l=58u
XSI  VI  EN  SV  VDD sg13_lv_pmos w=0.3u l=10u         ; off state: integrator to SV, long for leakage
XSH  OF  HOLD RF  VSS sg13_lv_nmos w=1u l=0.13u        ; hold: the pair and the boost see no difference

* slew boost, two offset pairs that set the integrator's tail
* Each pair hands its small device's current to the tail: 2/9 of its own at
* rest, all of it once OUT and REF part by more than about n UT ln 8.
XMB1 X   OF  CA  VSS sg13_lv_nmos w=1u l=4u            ; one unit against eight
XMB2 VDD RF  CA  VSS sg13_lv_nmos w=8u l=4u ng=8
XMTA CA  VNT VSS VSS sg13_lv_nmos w=2u l=20u           ; about 13 nA at tt
XMB3 X   RF  CB  VSS sg13_lv_nmos w=1u l=4u
XMB4 VDD OF  CB  VSS sg13_lv_nmos w=8u l=4u ng=8
XMTB CB  VNT VSS VSS sg13_lv_nmos w=2u l=20u
XMD  X   X   VDD VDD sg13_lv_pmos w=1u l=4u
XMDC DN  X   VDD VDD sg13_lv_pmos w=1u l=4u
XMDN DN  DN  VSS VSS sg13_lv_nmos w=1u l=4u

* regulated source
XRS  VDD S   VSS rppd w=1u l=25u                       ; 6.5 kOhm, 0.36 V at 55 uA still leaves MS its room at slow_cold
XMS  IN  G   S   S   sg13_lv_pmos w=16u l=0.4u ng=4    ; own well, 55 uA with G above 0.1 V at slow_cold
XMQ  F   S   P   VSS sg13_lv_nmos w=1u l=30u           ; narrow against MQR, so VI sits 0.15 V under S
XMQR VDD VI  P   VSS sg13_lv_nmos w=20u l=5u ng=4
XMTQ P   VNT VSS VSS sg13_lv_nmos w=5u l=20u           ; about 55 nA
XMP1 F   VPC VDD VDD sg13_lv_pmos w=3u l=30u           ; folding source, self-cascoded with MPC
XMPC G   VPC F   VDD sg13_lv_pmos w=10u l=1u
XMNG G   VNT VSS VSS sg13_lv_nmos w=2.5u l=20u         ; about 25 nA
XMCB VPC VPC VDD VDD sg13_lv_pmos w=3u l=30u
XMNC VPC VNT VSS VSS sg13_lv_nmos w=5u l=20u
XCG  G   VDD G   G   sg13_lv_pmos w=30u l=30u ng=3     ; accumulation, sets the loop near 4 kHz at dark
XCP  VPC VDD VPC VPC sg13_lv_pmos w=30u l=30u ng=3     ; quiets the cascode line
XSG  G   EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u       ; off state: MS off

* park level for VI in power-down
* MA and MB put SV a weak-inversion step under VDD that follows the regulation
* pair's shift over the corners, so a wake with ALC high starts with MS near its
* dark current. The step needs about 0.2 uA in power-down. With PD low, SV is at VDD.
XMPA RA  RA  VDD VDD sg13_lv_pmos w=1u l=4u            ; three diodes set the reference, about 50 nA at tt
XMZ  RA  RA  NZ  VSS sg13_lv_nmos w=0.15u l=30u        ; long, so the reference stays small at ff 1.32 V
XMNA NZ  NZ  NS  VSS sg13_lv_nmos w=0.15u l=20u
XSZ  NS  PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; on in power-down only
XSRA RA  PD  VDD VDD sg13_lv_pmos w=0.3u l=0.13u       ; with PD low, holds every park node near VDD with no current
XMPB SV  RA  VDD VDD sg13_lv_pmos w=0.5u l=4u          ; half the reference into MB
XMNB N1  NZ  NS  VSS sg13_lv_nmos w=0.3u l=20u ng=2    ; twice the reference out of N1
XMA  VDD VDD N1  VSS sg13_lv_nmos w=0.4u l=4u          ; dense, stands in for MQ with S at VDD
XMB  SV  SV  N1  VSS sg13_lv_nmos w=72u l=0.4u ng=24   ; sparse, sets the step with MA
XSIP SV  PD  VDD VDD sg13_lv_pmos w=0.3u l=1u          ; SV to VDD while PD is low

* power-down levels
XSO  OUT PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSW1 W1  EN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u       ; Widlar and sink mirrors off
XSNT VNT PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSKD KD  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSPC VPC EN  VDD VDD sg13_lv_pmos w=0.3u l=0.13u       ; folding sources off
XSDN DN  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends amita_servo
