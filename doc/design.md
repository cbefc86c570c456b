# AMITA design

AMITA closes a shunt-feedback loop around an inverting three-stage amplifier. The photodiode hangs on IN, Rf and Cf (amita_fb) run from OUT back to IN, and OUT moves 10 mV per uA of photocurrent against REF.

## The amplifier

amita_amp is the consolidated single-branch form of the multipath order-reduction amplifier, H = G1 (1 + G2 (1 + G3)).
Stage 3 (M3 into its PMOS load M3L) is the slow, high-gain stage on node N3.
Stage 2 (M2, gate on N3) sums stage 3 and the fast feed on N2.
Stage 1 is the output stage. M1F (gate on IN) and M1N (gate on N2) share the load M1L and drive OUT, Rf, Cf and the 1 pF next stage directly.

Every common-source stage inverts, so the fast feed reaches N2 through stage 2's load rather than through M2.
MF (gate on IN) pulls its current through the PMOS diode MFD, and M2L mirrors MFD 1:1 into N2.
When IN rises, N2 rises on both of its paths, and the direct, nested and three-stage paths all reach OUT inverted.

For large A2 and A3 the two cancellations ask for

    P22 = 1 / (R2 C2) = (gm2 / (k gmF)) gm3 / C3
    P11 = 1 / (R1 C1) = (gm1N / gm1F) k gmF / C2

with k the ratio of M2L to MFD. Each right-hand side is a ratio of transconductances over a capacitance, so it only tracks the left-hand side if the currents behind the transconductances scale together.

### One input unit

M3, MF and M1F share the gate voltage IN, and the loop holds IN where M3 carries M3L's current.
In the first cut M3 was long (2.5 um) and MF and M1F short (0.2 um). Their currents at one gate voltage followed different threshold laws, so MF ran from 35 to 97 uA over the corners and both doublets drifted apart (see the design failures).
Now every device with its gate on IN is built from one unit, 2.5 um wide and 0.4 um long: M3 is one unit, MF seven, M1F twenty-eight, and the replica device and the bias block's copy at REF use the same unit.
M3L sets the unit's current (about 15 uA), and the other devices at IN carry fixed multiples of it at every corner, limited by mismatch.
The price is stage 3's gain, since a 0.4 um M3 has a low output resistance. It is won back in stage 2 and in the output stage, with a long and wide M2 and a wide M1N.

Currents and transconductances come from an operating-point print of the closed loop at tt and slow (a scratch deck of the schematic at trim code 4).

| device | W / L (fingers) | role | tt | slow |
| --- | --- | --- | --- | --- |
| M3 | 2.5 / 0.4 um (1) | stage 3, one unit | 15 uA | 14 uA |
| M3L | 9 / 4 um (6) | stage 3 load | 15 uA | 14 uA |
| MF | 17.5 / 0.4 um (7) | fast feed, seven units | 106 uA, 1.35 mS | 90 uA, 0.94 mS |
| MFD, M2L | 8.75 / 0.5 um (5) | fast-feed diode and its 1:1 mirror into N2 | 106 uA | 89 uA |
| M2 | 37.8 / 3 um (12) | stage 2, with the trim leg | 122 uA | 103 uA |
| M1F | 70 / 0.4 um (28) | direct path, 28 units | 409 uA, 5.3 mS | 377 uA, 3.9 mS |
| M1N | 34 / 1 um (8) | nested path | 208 uA | 162 uA |
| M1L | 160 / 1.6 um (40) | output load | 617 uA | 540 uA |

The DC gain at slow, stage by stage from the same print, is about 17 for stage 3 (M3's own output conductance dominates), 22 for stage 2 and 3.2 for the output stage, where Rf and M1F's output conductance load OUT.
The openloop bench gives 61.8 dB there and 61.4 dB at slow_lowrc.

### Doublets over the corners

`make doublets` fits 5 poles and 4 zeros to the openloop bench's response from 100 Hz to 300 MHz at each corner, on the extracted core at trim code 4, with amita/fit.py. The table below is its output, with poles fitted above 300 MHz left out.

| corner | DC gain, dB | dominant pole, kHz | P22 doublet, pole / zero, MHz | P11 doublet, pole / zero, MHz | fit error, % |
| --- | --- | --- | --- | --- | --- |
| tt | 67.4 | 221 | 3.61 / 3.53 | 52.1 / 50.5 | 0.47 |
| slow | 61.8 | 179 | 3.33 / 2.82 | 43.2 / 29.7 | 0.86 |
| slow_cold | 68.6 | 200 | 4.60 / 5.12 | 51.9 / 40.9 | 0.54 |
| fast | 71.1 | 272 | 5.87 / 6.09 | 72.3 / 100 | 0.29 |
| slow_lowrc | 61.4 | 208 | 4.07 / 3.47 | 51.8 / 36.1 | 0.47 |

The P22 pole stays within 18% of its zero at every corner, against a factor of 0.44 to 2.3 in the first cut.
The P11 doublet still drifts from 0.72 (fast) to 1.46 (slow), because OUT's pole is set by Rf and the output conductances, which no transconductance follows. At fast its pole sits below its zero and costs phase near the crossover, and the loop bench still gives 53.6 degrees of margin there.
The openloop bench's phase from 3 to 300 MHz, in the CI run of commit 6e9bf8e, shows the order reduction at every corner.

| corner | phase, deg |
| --- | --- |
| tt | -89.6 to -85.3 |
| slow | -87.2 to -76.5 |
| slow_cold | -89.4 to -83.5 |
| fast | -99.1 to -86.6 |
| slow_lowrc | -87.2 to -78.6 |

### Stage currents set in nested order

`make sizing` runs the nested procedure of A New Multipath Amplifier Design Technique for Enhancing Gain Without Sacrificing Bandwidth (Section 4) with amita/sizing.py. It rewrites the amplifier's schematic with M2L's and M1L's finger widths scaled, runs the openloop deck, fits 6 poles and 5 zeros, and compares each doublet's pole with its zero. M3L's stage 3 current is held. M2L sets stage 2's current and the P22 doublet, and M1L sets stage 1's current and the P11 doublet. Before every trial of M1L the search brings P22 back within 5% of its zero.

The run at tt on the schematic (build/sizing/steps.log) took 7 simulations.

| step | M2L scale | M1L scale | M2L, uA | M1L, uA | P22 pole / zero, MHz | P11 pole / zero, MHz |
| --- | --- | --- | --- | --- | --- | --- |
| 1 (drawn) | 1.000 | 1.000 | 105.9 | 616.7 | 4.78 / 4.54 | 62.0 / 58.1 |
| 3 | 0.953 | 1.000 | 101.6 | 616.7 | 4.77 / 4.77 | 62.0 / 54.9 |
| 5 | 1.007 | 1.250 | 106.2 | 762.4 | 5.06 / 5.06 | 68.4 / 79.7 |
| 7 (final) | 1.007 | 1.039 | 106.6 | 639.4 | 4.75 / 4.53 | 62.9 / 62.2 |

At the drawn sizes both poles sit above their zeros, P22 by 5.2% and P11 by 6.6%, so the drawn design just misses the tool's 5% criterion at tt. The tool closes it with M2L 0.7% and M1L 3.9% wider (22 uA more in M1L). We keep the drawn sizes. The held trim code already sets the P22 tail at tt (see Trim), and the P11 doublet moves from 0.72 to 1.46 of its zero over the corners, far more than the 6.6% at tt. The tool works on the schematic, because it rescales devices there. Its P22 sits higher than the extracted core's (4.78 against 3.61 MHz in the doublet table), and the cause of that difference was not looked into.

### Speed, peaking and noise

slow and slow_lowrc share the amplifier and differ only in Rf and Cf. Cf (about 0.19 pF) was set for 60 MHz at slow with worst-case passives, and M1F's transconductance at the slow corners damps slow_lowrc with best-case passives.
The noise row follows the peaking at slow_lowrc, because the amplifier's noise current rises with frequency and the capacitance on IN. The short input unit keeps that capacitance down. MF's seven units refer the noise of every device on N2 to IN through about 1.35 mS.

The project's margin rows ask for about 10% in hand on every locked row, and for bandwidth and peaking held with the photodiode and the next stage each at 0.8 and 1.2 pF. The design holds the peaking, settling, start-up, phase margin and supply current margins, and misses the bandwidth (61.5 MHz against 66 at slow), noise (23.5 nA against 22.5 at slow_lowrc) and open-loop gain (61.4 dB against 63 at slow_lowrc) margins and both load rows. The reason is one trade. The bandwidth at slow is capped by the Rf Cf pole with worst-case passives, and a smaller Cf under-damps slow_lowrc and fast, where only more output-stage current damps it again, and the supply margin leaves none at tt. The four attempts are in the design failures, and the datasheet gives the DC input range and the load capacitance over which the rows hold.

The least damped case of all lies outside the locked corners: fast transistors at 125 C and 1.32 V with best-case Rf and Cf. The rows transimpedance_fast_hot, bandwidth_fast_hot, peaking_fast_hot and noise_fast_hot run the ac and noise benches there, the fast corner heated to 125 C. The loop peaks by 1.109 dB and the input noise is 25.09 nA, against 1 dB and 25 nA, and both rows stand in signoff/pending. At 1.32 V the PMOS mirrors' outputs sit at a larger drain voltage than their diodes, so M1N and the fast feed carry 30% and 17% more current than at 1.08 V. The nested zero then moves above OUT's pole and the amplifier's phase at the crossover falls by about 4 degrees. On the schematic the same corner peaks by 0.90 dB at 1.08 V and 1.02 dB at 1.32 V (`signoff sim --schematic`, with the operating points behind the currents above). Every lever that damps this corner costs the bandwidth at slow, the peaking margin at slow_lowrc, the order reduction or the supply margin at tt. The three attempts are in the design failures. A stage current that rises with best-case passives and falls with worst-case ones meets every row in scratch decks, but it needs a reference voltage that does not move with temperature, which the IP does not have.

## Trim

TRIM2 to TRIM0 switch 0 to 7 units of a 4 uA leg from the bias block into N2.
The legs are short (0.2 um) PMOS sources, so their output conductance loads N2 and raises P22, while the stage 3 zero, a ratio of transconductances over C3, stays. A long-channel leg only added current, which moves P22 and its zero together.
Each code costs about 0.2 dB of DC gain.

`make trim` runs the step bench at every code at the five corners and over ten mismatch samples at tt (bench/trim.toml, mismatch off at the corners). A tail is the output's error against its own final level, in % of the step and positive beyond it, 30 ns and 100 ns after the edge's 50% point. The figures below come from the whole sweep, run outside CI on the tree of commit 9ff5274 (the front end with the calibration present and idle, the step bench's 100 ps time-step ceiling), and its summary build/trim/trim.md.

| code | tt, 30 ns rise / fall | slow, 30 ns rise / fall | slow_cold, 30 ns rise / fall | fast, 30 ns rise / fall | slow_lowrc, 30 ns rise / fall |
| --- | --- | --- | --- | --- | --- |
| 0 | +0.0176 / +0.0204 | +0.0083 / -0.0599 | +0.0700 / +0.0433 | +0.0119 / +0.0153 | +0.0181 / +0.0402 |
| 1 | +0.0104 / +0.0128 | -0.0216 / -0.0865 | +0.0585 / +0.0351 | +0.0089 / +0.0122 | +0.0008 / +0.0252 |
| 2 | +0.0049 / +0.0070 | -0.0447 / -0.1070 | +0.0502 / +0.0291 | +0.0065 / +0.0097 | -0.0121 / +0.0142 |
| 3 | -0.0018 / +0.0001 | -0.0725 / -0.1315 | +0.0402 / +0.0220 | +0.0039 / +0.0069 | -0.0280 / +0.0002 |
| 4 | -0.0030 / -0.0013 | -0.0779 / -0.1362 | +0.0391 / +0.0214 | +0.0031 / +0.0061 | -0.0293 / -0.0004 |
| 5 | -0.0092 / -0.0078 | -0.1043 / -0.1594 | +0.0300 / +0.0149 | +0.0007 / +0.0036 | -0.0445 / -0.0139 |
| 6 | -0.0141 / -0.0129 | -0.1249 / -0.1773 | +0.0233 / +0.0102 | -0.0012 / +0.0016 | -0.0559 / -0.0239 |
| 7 | -0.0198 / -0.0189 | -0.1498 / -0.1989 | +0.0155 / +0.0044 | -0.0033 / -0.0007 | -0.0702 / -0.0368 |

| code | tt, 100 ns rise / fall | slow, 100 ns rise / fall | slow_cold, 100 ns rise / fall | fast, 100 ns rise / fall | slow_lowrc, 100 ns rise / fall |
| --- | --- | --- | --- | --- | --- |
| 0 | -0.0004 / +0.0002 | -0.0207 / -0.0173 | +0.0038 / +0.0040 | -0.0003 / -0.0001 | -0.0151 / -0.0125 |
| 1 | -0.0016 / -0.0010 | -0.0256 / -0.0219 | +0.0024 / +0.0027 | -0.0006 / -0.0004 | -0.0188 / -0.0160 |
| 2 | -0.0024 / -0.0018 | -0.0291 / -0.0253 | +0.0015 / +0.0019 | -0.0008 / -0.0006 | -0.0214 / -0.0184 |
| 3 | -0.0033 / -0.0027 | -0.0334 / -0.0293 | +0.0004 / +0.0009 | -0.0011 / -0.0008 | -0.0245 / -0.0214 |
| 4 | -0.0035 / -0.0029 | -0.0337 / -0.0295 | +0.0004 / +0.0007 | -0.0011 / -0.0009 | -0.0246 / -0.0215 |
| 5 | -0.0043 / -0.0036 | -0.0376 / -0.0333 | -0.0005 / -0.0001 | -0.0013 / -0.0010 | -0.0274 / -0.0242 |
| 6 | -0.0048 / -0.0042 | -0.0405 / -0.0359 | -0.0011 / -0.0007 | -0.0014 / -0.0011 | -0.0294 / -0.0261 |
| 7 | -0.0055 / -0.0048 | -0.0441 / -0.0392 | -0.0018 / -0.0013 | -0.0015 / -0.0013 | -0.0320 / -0.0284 |

The tails move monotonically with the code at every corner. The code with the smallest worse 30 ns tail is 3 at tt (0.0018%, against 0.0030% at the held code 4), 0 at slow (0.060% against 0.136%), 7 at slow_cold (0.016% against 0.039%), 6 at fast (0.0016% against 0.0061%) and 2 at slow_lowrc (0.014% against 0.029%). So the best code sits at the end of the range at slow and slow_cold, and a calibration buys about a factor of two there. At tt and fast every code lies within about 0.02% of the step.

Over the ten mismatch samples at tt the best code spreads over the whole range:

| sample at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| best code | 2 | 1 | 5 | 1 | 3 | 0 | 5 | 4 | 1 | 0 |
| its worse 30 ns tail, % | 0.0027 | 0.0054 | 0.0049 | 0.0057 | 0.0045 | 0.0068 | 0.0030 | 0.0037 | 0.0053 | 0.0163 |
| code 4's, % | 0.0107 | 0.0206 | 0.0110 | 0.0202 | 0.0063 | 0.0259 | 0.0068 | 0.0037 | 0.0156 | 0.0417 |

Mismatch moves the tail at code 4 up to 0.042% at tt, and the best code brings every sample to within 0.017%. Before the servo's prefilter was taken off OUT (see the design failures) the same sweep on commit 70c5ab7 gave +0.05 to +0.09% at tt at every code.

## Bias, replica and feedback

The bias block mirrors IBIAS through an NMOS diode. One leg sets the PMOS diode of the stage 3 line VB3, which feeds M3L and the replica's load.
M1L's line VB1 carries an IBIAS share for M1N and, beside it, the current of two input units with their gate on REF, mirrored 13.3 times into M1L.
M1L therefore carries M1F's current plus a fixed share at every corner, and M1N rests near a third of M1L (208 of 617 uA at tt).
VB1, VB3 and the trim line VB2 each go through an rppd of about 310 kOhm into a cap_cmim to VDD, a low-pass near 100 kHz, so the diodes' noise does not reach the stages.

The replica is one input unit, diode-connected and fed by a copy of M3L, so REF sits where IN settles (0.408 V against 0.406 V at tt). REF carries 10 pF of cap_cmim, which holds the diode's kT/C noise low.

Rf is an rppd 1 um wide and 38.5 um long (9.96 kOhm of transimpedance at tt). Cf is a cap_cmim of 11.13 um square. Cf was first tuned as an 11.1 um square on the extracted core, whose own wiring puts 2.11 fF between IN and OUT, then shortened to 11.075 um for the 0.82 fF that the drawn network and the top-level wiring add. The servo, present but off with ALC low, then raised the peaking at slow_lowrc from 0.87 to 0.905 dB with the blocks extracted (7 fF on IN and 2.3 fF on OUT in its extraction, the first of them mostly MS's drain), so Cf grew by 1% to 11.13 um. In the CI run of commit f076285 the bandwidth at slow is then 60.87 MHz with the five blocks extracted and 60.71 MHz in the macro with its top-level wiring, and the peaking at slow_lowrc 0.883 dB.

## Ambient-light servo and power-down

With ALC high the servo (amita_servo) sources the DC photocurrent into IN, so OUT rests at REF whatever the ambient light, and the output stage keeps the room it has in the dark. Pulses of the curtain's own light (1 to 10 us) pass, because the servo's loop crosses unity near 1 kHz. With ALC low the servo draws no current and the front end is DC-coupled as before. PD high powers the whole IP down.

The servo is a transconductance integrator that drives a regulated PMOS source into IN, against a standing sink at IN:

| part | devices | what it does |
| --- | --- | --- |
| prefilter | RO and RR (1.2 MOhm of rhigh each, eight pieces), CD (2.4 pF across) | about 6 us between OUT and REF and the integrator, so a 2 us pulse reaches the integrator at a tenth of its height |
| integrator | MO1/MO2 and MR1/MR2 (self-cascoded NMOS pair), ML1 and ML2 (PMOS mirror), CIA and CIB (10 pF to VDD) | compares the filtered OUT and REF at about 1.5 nA a side and integrates onto VI |
| slew boost | MB1 to MB4 (two offset pairs, one unit against eight), MD, MDC, MDN, MTX | sets the integrator's tail: 2/9 of the pairs' current at rest, all of it once OUT and REF part by more than about n UT ln 8 (75 mV at 27 C) |
| PTAT reference | MW1 to MW5 (five half units of the bias diode), MPR and MPT (4:1 Widlar pair), RW (230 kOhm rppd), MNT | a weak-inversion Widlar current near 0.18 uA, whose NMOS line VNT sets every servo tail, so the integrator's gm holds over temperature |
| regulated source | RS (6.5 kOhm rppd), MS (own well on S), MQ, MQR, MTQ, MP1, MPC, MNG, MCB, MNC, CG (accumulation, on G), CP | a folded regulation amplifier holds S about 0.15 V above VI, so the current into IN is (VDD - S) / RS and the servo's transconductance is 1/RS at every ambient level |
| standing sink | MK (1.55 uA in strong inversion), MKD, MPK, CK (4.4 pF on its gate line), MKS | takes current out of IN, so that offsets of either sign can be taken out |
| prefilter input | XTON, XTOP, XTRN, XTRP and their control gates | put the OUT-side chain on OUT while the servo runs and is not held, and on REF otherwise |
| off state | SI, SG, MKS, SO, the park generator MA and MB | with EN low G goes to VDD and the sink's switch opens; VI goes to VDD with ALC low and to its park level SV, a weak-inversion step under VDD, in power-down; SO pulls OUT to VSS in power-down |
| hold | SH | with HOLD high OF and RF are shorted, so the integrator's pair and mirror balance and VI holds |

The loop's unity-gain frequency is gm_int Rf / (2 pi C_int RS), set by the integrator's tail, the 10 pF and RS, with RS and Rf both rppd, so their ratio holds over the corners. The PTAT tail keeps gm_int from falling with temperature, and the regulation keeps the source's transconductance from moving fourfold between dark (where MS runs at 1.55 uA, gm RS about 0.3) and 50 uA. The regulation loop must stay a few times faster than the servo's crossover, while its own input noise reaches IN as v_n / RS within its bandwidth, so its bandwidth (about 4 kHz at dark, rising with the ambient current) is a trade against noise (see the design failures).

The prefilter's OUT-side chain sits on OUT only while the servo runs. A distributed RC hung on OUT draws a current that decays over microseconds, and the loop's output impedance, which rises with frequency, turns that current into a slow tail of every step. With the chain on OUT at all times the 30 ns tail at tt was +0.068% of the step, code-independent, and the DC input range with ALC low fell to 10 uA at slow_cold (see the design failures). With ALC high the tail remains (+0.057% rise, +0.019% fall at tt on 50 uA), because the servo needs the chain there, and it stays far inside the 1% settling row.

In power-down the servo parks VI near its dark level instead of at VDD, so that after a wake with ALC high the integrator does not have to crawl through the dead zone below VDD before MS conducts the standing sink's current. The park level SV comes from an NMOS pair into a PMOS mirror, whose weak-inversion step tracks the regulation pair's shift (about 0.6 mV/K), and it costs about 0.16 uA in power-down at tt. With ALC low VI still goes to VDD, so the servo adds no current. HOLD (from the calibration logic) shorts OF to RF and moves the chain's input to REF, so the integrator sees no difference and OUT is not joined to REF through the chains.

Every servo current comes from VNS, the bias block's IBIAS diode line, which the bias block switches through to the servo only while EN (ALC high and PD low) is high, and grounds otherwise. The bias block also holds the mode logic. With PD high it shunts IBIAS to VSS, pulls the PMOS gate-line nodes G1, G3 and G2 to VDD, so that VB1, VB3 and VB2 follow through their filters, and pulls REF to VSS. The servo's SO pulls OUT to VSS. Every node of the bias block and the servo has a rail or a defined level in power-down (N2 and the trim leg's sources included), so the operating point with PD high converges at every corner without the transient fallback that ngspice used at slow_cold before. Only N3 and FD inside the amplifier core still float between two off devices, and the operating point converges without a device there.

The bias block also makes RST, the calibration logic's asynchronous reset. RC, a 2 pF cap_cmim to VSS, starts at VSS on any supply ramp. MPC charges it with a 1.4 nA copy of the current in the stack of MPR, MNG and MNR (about 80 nA from the IBIAS mirror), so it charges only once the supply carries a PMOS and an NMOS gate voltage in series. The inverter of MDN and MDP compares RC with about half the supply and drives RD, and RST is RD or PD, through a NOR and an inverter. After a fast ramp RST therefore falls 0.6 to 0.8 ms after the supply and IBIAS are present at the five corners (reset bench, CI run of commit 9759020). At 1.32 V the inverter's threshold sits higher and RC has further to charge, so with typical or slow devices at 125 C, or slow devices at -40 C, none of which the five corners pair with 1.32 V, RST falls later; no run of this project gives a figure there. On a slow ramp the threshold climbs with the supply, so RST stays high until the supply is close to its final value. Once RST falls, MSH, a long PMOS from VDD, holds RC at VDD, which also defines RC in an operating point. PD pulls RC to VDD, so PD resets the logic at once and releases it as soon as it falls, and the delay acts at power-up only. MSH takes RST rather than RD because below about 0.2 V of supply RD does not follow VDD while RST does, and a keeper on RD latched RC high there. The stack draws its 80 nA whenever PD is low, and nothing else of the reset draws static current.

The reset bench (bench/reset.spice) ramps the supply of the whole top in 1 us, 20 us and 1 ms, with IBIAS present from the start or ramped with the supply, and prints the time that RST spends above VDD/2 while the supply is above 0.7 of its final value, and the time from the ramp's end until RST falls for good. Its rows are the project's own. RST is shown over ramps of 1 us to 1 ms: in the clean-clone CI run of commit 9759020 it stays high for 373 to 797 us while the supply is above 0.7 of its value, the least at fast on the 1 ms ramp, and falls 73 to 796 us after the ramp's end, the latest at slow on the 1 us ramp. A 2 ms ramp with IBIAS present from the start leaves RST low above 0.7 of the supply at fast (scratch runs of the schematic).

The lv NMOS sets three constraints at these currents. Its long-channel Early voltage is about 3 V in weak inversion, so the integrator's pair is self-cascoded. At 125 C a PMOS drain leaks about 57 pA per um of width into its well, so the integrator's devices are narrow and the mirror's diode and output leak alike. And a long PMOS at 0.38 V of Vsg draws about 0.2 pA/um2 of gate current, so the mirror runs at a lower Vsg.

The servo's figures in the CI run of commit f076285 (clean clone, `.ci/run`), every block extracted, ALC high unless said otherwise:

| figure | tt | slow | slow_cold | fast | slow_lowrc |
| --- | --- | --- | --- | --- | --- |
| loop unity-gain frequency at dark, kHz | 0.95 | 1.03 | 0.61 | 1.22 | 1.18 |
| loop unity-gain frequency with 50 uA, kHz | 0.99 | 1.02 | 0.60 | 1.26 | 1.37 |
| rejection of 100 Hz flicker at dark, dB | 19.8 | 20.7 | 15.9 | 22.0 | 22.0 |
| droop of a 2 us, 10 uA pulse, % | 0.12 | 0.15 | 0.08 | 0.09 | 0.17 |
| recovery from a 0 to 50 uA ambient step to 1 mV, ms | 0.61 | 0.65 | 1.04 | 0.26 | 0.46 |
| input noise at dark, nA | 20.25 | 20.89 | 16.18 | 18.59 | 25.22 |
| input noise with 50 uA cancelled, nA | 23.69 | 24.13 | 18.48 | 22.53 | 29.32 |
| 1% settling of a 10 uA step on 50 uA, ns | 13.7 | 20.9 | 16.8 | 13.8 | 16.0 |

The unity-gain frequency runs from 0.60 to 1.37 kHz over the corners and from dark to 50 uA, inside the plan's window of 0.5 to 1.6 kHz. The slowest corner is slow_cold, where the Widlar current falls short of a true PTAT law (its logarithm shrinks as the current grows) and the integrator's tail with it. The servo's phase margin, read from the transimpedance below 100 kHz, is 65 to 78 degrees in the same run (servo bench), and the transimpedance peaks 1.3 to 2.5 dB above its flat band near 2 to 3 kHz, where the regulation loop's pole adds its lag.

Over 20 mismatch samples at tt the residual offset at dark runs from -1.46 mV (sample 11) to +0.51 mV, against 2 mV. Without mismatch it is -0.27 mV at tt and -0.56 to +0.10 mV over the corners at dark, and with 50 uA it rises to 4.5 mV at slow and 2.4 mV at slow_lowrc, where the integrator's output sits low in its range and its gain falls (0.07 mV at tt). These come from the offset bench on the five extracted blocks at commit 45e4921, `signoff sim` for the dark and a copy of its deck with 50 uA of photocurrent for the rest. The servo draws 2.2 uA more at tt with ALC high, and in power-down the IP draws 23 nA at tt and 0.33 uA at slow and slow_lowrc. The output settles within 5 mV 5.4 to 8.6 us after PD falls.

With ALC low the servo adds 7.0 fF to IN and 2.3 fF to OUT in its own extraction, and in the macro IN carries 26 fF to VSS and OUT 24 fF to VSS, against 23 and 19 fF before the servo. MS, sized to carry 55 uA, leaks 2.9 nA into IN at slow with its gate at VDD (0.05 nA at tt, 18 nA at ff, 1.08 V and 125 C), against the plan's budget of 1 nA at 125 C (scratch deck of the extracted servo). That is 29 uV on OUT, beside the photodiode's own 0.3 uA of dark current at 125 C, so the budget is left missed and noted here.

The noise with ALC high at dark misses the specification's 25 nA at slow_lowrc by 0.36 nA and stands in signoff/pending. It also fails at ff, 125 C with best-case passives at both ends of the supply, by more than at slow_lowrc. The standing current's shot noise in MS and the sink alone adds about 7 nA to the 23.7 nA of the front end with the servo off there, and the design failures give the three attempts and this analysis.

## Dipole calibration

One trim code held at every corner leaves whatever tail that corner's doublet gives (see Trim). A calibration measures the tail on the chip, at its own temperature and supply, and picks the code, after Technique to Eliminate Slow-Settling Components that Appear Due to Dipoles (Sections III and IV). A rising edge on CAL starts it. The logic then steps a 10 uA sink at IN on and off, 480 ns each way, so that OUT steps by about 100 mV against REF, and it accumulates y2 - y1 after every edge, where y1 is OUT minus REF about 40 ns after the edge and y2 its settled value near the end of the same half-period. A tail beyond the final level makes y2 - y1 negative after a rising edge and positive after a falling one, and the butterfly turns both into the same sign. The comparator reads the sign once a bit, and a binary search over the three bits, most significant first, keeps a bit when the tail is positive, because more trim current moves the P22 pole down onto its zero. From the synchronised CAL edge on the logic's code drives the trim leg through amita_calmux, the trial codes first and then the result, with CAL_DONE high, until PD or the next CAL.

| part | file | what it does |
| --- | --- | --- |
| sink | spice/amita_calsrc.spice | a 1:1 copy of the IBIAS diode whose current is steered between IN and a dump, so its drain stays put and the edges take about 1 ns; its gate stays on IBIAS, so a calibration puts no gate charge on the bias line |
| slope detector | spice/amita_slope.spice | the sampling capacitors CsO on OUT and CsR on REF (0.1 pF each), the butterfly, two auto-zeroed switched-capacitor integrators (Ci of 0.5 pF, so G = 0.2) and a clocked comparator |
| code multiplexer | spice/amita_calmux.spice | the trim leg's code from the TRIM pins while SEL is low, from the logic's register while it is high, and the CAL_DONE pin driver |
| logic | rtl/amita_cal.sv | the CAL synchroniser, the period and phase sequencer, the search and CAL_DONE, simulated in ngspice by Icarus through d_cosim |
| reset | amita_bias (RST) | the power-on reset ORed with PD, which clears the logic asynchronously |
| hold | amita_servo (HOLD) | holds the servo's integrator while a calibration runs |

y2 - y1 is formed on the sampling capacitor itself. CsO's left plate stays on OUT during the whole calibration. While AZ is high each integrator's op-amp is shorted to its own inverting input, so the sampling capacitor charges to OUT against the virtual ground with the op-amp's offset, and AZ falling is the y1 instant. INTEG then connects Ci, and as OUT moves on to y2 the charge Cs (y2 - y1) flows into Ci. INTEG falling is the y2 instant. Each transfer therefore carries only the small difference and never the 100 mV levels, which a finite-gain integrator would leak into the result. The butterfly puts CsO on integrator 1 and CsR on integrator 2 in the rising half, and crosses them in the falling half. So OI1 - OI2 grows by 2 G T S a period for a tail T (a fraction of the step S, positive beyond the final level), while every packet common to both integrators cancels.

| phase, in 20 ns clock cycles of a 24-cycle half-period | cycles |
| --- | --- |
| sink edge, butterfly change | 0 |
| AZ high (auto-zero), falls at y1 | 23 to 1, falls at 2 |
| INTEG high (integrate), falls at y2 | 3 to 21, falls at 22 |
| CLEAR (integrators reset) | 0 of the first counted half of each bit |
| STROBE (comparator), last half of each bit | 20 and 21 |

Each bit starts with one settling period after its trial code is set, in which the sink toggles and nothing is integrated, and then integrates N periods. The first bit has three more settling periods ahead of it (WARM), since the integrators' reference VCM comes up from power-down through its diode onto about 1 pF and needs about 2 us to come within a few microvolts of its level (design failures). The noise of a period asks for 5,481 (slow_cold) to 9,589 periods a bit (slow_lowrc) for z of 3 at a tail of 0.01% of the step, in the calnoise bench of the clean-clone CI run of commit da58cab, where OUT minus REF carries 0.24 (slow_cold) to 0.33 mV rms (fast) over 1 kHz to 2 GHz. The logic's N is therefore 9,600, and a calibration takes 3 + 3 (1 + 9,600) periods of 0.96 us, 27.7 ms. The benches on transistors compile the logic with N of 2, since a transient has no device noise.

The integrators' op-amps are PMOS-input folded cascodes at 10 uA each, with VCM at 0.31 to 0.40 V so that the NMOS switches conduct at every corner. The switch drivers close fast and open in about 10 ns, because a switch that opens in well under a nanosecond leaves a packet that depends on which input it tracked. In scratch decks of the slope block with a programmed OUT (a 100 mV square wave with a known tail), OI1 - OI2 after a bit comes within 0.95 to 1.0 of 2 N G T S at tt, slow, slow_cold and fast, with the right sign at +-0.1% and +-0.02% of the step. Three figures fall short of the plan's budgets there:

| figure | scratch decks | budget |
| --- | --- | --- |
| op-amp gain A | 47 dB at slow to 56 dB at slow_cold | A/G at least 2N |
| A/G with G of 0.2 | 1,160 to 3,050, enough for N up to about 580 | 19,200 for the logic's N of 9,600 |
| comparator offset | about 20 to 60 uV static in nominal runs, 1.15 mV random (Pelgrom estimate) | a third of the accumulated noise, about 4 mV at the logic's N |
| auto-zero tracking time constant | about 4 to 5 ns | about 3 ns |
| capacitance added to OUT and IN while idle | 5.4 to 6.2 fF and 2.7 to 3.2 fF with wiring estimates | about 5 fF each |
| active current of the sink and the slope block | about 44 uA at tt | |

The op-amps' gain is capped by the NMOS fold and cascode, which have little room with the outputs near VCM. A two-stage or current-mirror op-amp is the next step, together with an auto-zeroed comparator preamplifier, once the calibration is drawn. Until then the logic's full N would see an integrator that forgets most of a bit, so the noise-limited calibration does not yet reach z of 3 (signoff/pending).

A transient has no device noise, so on transistors a calibration runs noise-free with N of 2 periods a bit. There the comparator's static offset is worth 0.025 to 0.075% of the step in tail, against 8 uV of OI1 - OI2 for each 0.01%, so the search can land a code or two from the one with the smallest tail where the tails lie within a few hundredths of a percent, as at tt. The calibration rows judge the chosen code against its neighbours, as the plan's resolution asks.

d_cosim runs the logic in the first analysis of an ngspice run only, and only in a transient that skips the operating point. The calibration bench therefore takes the front end's operating point in a run of its own, with the logic's outputs at their reset values, and starts the calibration's transient from it with `uic` and an `.ic` for every node, with the power-on reset's output set high at the first instant so that the logic starts from its reset. Every other deck that holds the top runs one analysis, in which the logic's outputs read low, which is their idle state.

The noise of a period comes from the calnoise bench: OUT minus REF over 1 kHz to 2 GHz from `.noise`, taken twice for y1, plus the kT/C of a 0.1 pF sampling capacitor for each of the four samples of a period at the corner's temperature. Since ngspice has no periodic noise analysis, this is an estimate from `.noise` of the front end at rest.

### The calibration on transistors

The calibration bench runs a whole calibration at every corner with N of 2, the logic through d_cosim and every analog block as transistors (the five drawn blocks extracted, the calibration's blocks as schematics), then the step bench through the TRIM pins at the chosen code and its neighbours. The cal_tail_excess rows hold the chosen code's worse 30 ns tail within 0.02% of the step of its better neighbour's. Figures of the clean-clone CI run of commit 6b69ec9, tails in % of the step:

| corner | ALC, DC photocurrent | trial codes | chosen | its 30 ns tails, rise / fall | neighbours' worse tails | excess |
| --- | --- | --- | --- | --- | --- | --- |
| tt | low, 0 | 4, 6, 7 | 6 | -0.014 / -0.013 | 0.009 (5), 0.020 (7) | 0.005 |
| slow | low, 0 | 4, 2, 1 | 0 | +0.008 / -0.060 | 0.087 (1) | -0.027 |
| slow_cold | low, 0 | 4, 6, 7 | 7 | +0.015 / +0.004 | 0.023 (6) | -0.008 |
| fast | low, 0 | 4, 6, 7 | 6 | -0.001 / +0.002 | 0.004 (5), 0.003 (7) | -0.002 |
| slow_lowrc | low, 0 | 4, 2, 1 | 0 | +0.018 / +0.040 | 0.025 (1) | 0.015 |
| tt | high, 20 uA | 4, 2, 3 | 3 | +0.060 / +0.021 | 0.067 (2), 0.059 (4) | 0.001 |
| slow | high, 20 uA | 4, 2, 1 | 0 | +0.069 / -0.056 | 0.082 (1) | -0.013 |
| slow_cold | high, 20 uA | 4, 2, 3 | 3 | +0.064 / +0.024 | 0.074 (2), 0.063 (4) | 0.001 |
| fast | high, 20 uA | 4, 2, 3 | 3 | +0.069 / +0.036 | 0.072 (2), 0.068 (4) | 0.001 |
| slow_lowrc | high, 20 uA | 4, 2, 1 | 0 | +0.209 / +0.161 | 0.191 (1) | 0.018 |

Every row is met. Before the warm-up the first bit read a positive tail at code 4 at every corner with ALC low, because the integrators' reference VCM was still settling from power-down (design failures). With the warm-up the search at slow goes 4, 2, 1 and picks 0, the code with the smallest tail there in the trim sweep (0.060% against 0.136% at code 4). At slow_cold and fast it picks the sweep's best code too (7 and 6), while at tt it picks 6 where 3 is best and at slow_lowrc 0 where 2 is best. At tt it read code 6's tail of -0.014% as positive, about 11 uV of OI1 - OI2 against the comparator's static offset of 20 to 60 uV, so where the codes' tails lie within a few hundredths of a percent the offset, not the tail, sets the decision. The chosen code's excess over its neighbours stays within 0.015% everywhere. An auto-zeroed comparator preamplifier is the planned cure (signoff/pending, with the slope block).

With ALC high the held servo moves the prefilter's input to REF, so the calibration measures the front end without the prefilter's tail, while the step bench with the servo running includes it (about +0.06% at every code). The code that a calibration with ALC high picks therefore suits the held state and not the running servo. signoff/pending keeps it as an open item.

## Headroom and crossings

The headroom bench takes two operating points, dark and at the held top of a 10 uA pulse, and prints the least saturation margin over the amplifying devices and current sources of the core and the bias block. Diode-connected devices, the trim switches and the TRIM inverters are left out. The blocks are extracted, one device a finger under new names, so amita.extracted first expands each device that the deck names into its fingers, matched by model, gate, drain and source nets and length. It also prints M1N's current at the top of the pulse (88 uA at slow_cold, 130 uA at slow_lowrc).

`make crossings` runs the openloop, loop, ac, step, headroom, startup, noise, offset, servo and wake benches at the crossings, on the five extracted blocks with mismatch off (build/crossings/crossings.log, commit 672eb3b). fast_hot_low is ff at 1.08 V and 125 C with typical passives, and fast_highrc is ff at 1.32 V and -40 C with worst-case passives, both defined in bench/crossings.toml.

| crossing | bandwidth, MHz | peaking, dB | noise, nA | gain, dB | phase, deg | margin, deg | settling, ns | start-up, us | headroom, mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold | 72.6 | 0.06 | 14.1 | 68.6 | -89.5 to -83.6 | 71.7 | 16.8 | 8.4 | 209.8 |
| fast_hot_low | 71.8 | 0.55 | 22.2 | 61.2 | -87.4 to -76.9 | 63.2 | 16.7 | 7.4 | 49.9 |
| fast_highrc | 86.2 | 0.00 | 14.4 | 71.5 | -96.8 to -87.0 | 65.3 | 11.0 | 8.1 | 205.4 |
| slow_lowrc | 79.6 | 0.88 | 23.7 | 61.4 | -87.2 to -78.7 | 58.9 | 15.9 | 6.4 | 110.2 |

The servo's benches at the same crossings, ALC high:

| crossing | noise at dark, nA | noise with 50 uA, nA | settling on 50 uA, ns | offset at dark, mV | unity-gain frequency, dark / 50 uA, kHz | settling after PD, ALC low, us |
| --- | --- | --- | --- | --- | --- | --- |
| slow_cold | 16.2 | 18.5 | 16.8 | -0.42 | 0.61 / 0.60 | 8.0 |
| fast_hot_low | 23.7 | 28.1 | 16.7 | 0.32 | 0.97 / 2.65 | 7.0 |
| fast_highrc | 16.4 | 19.1 | 11.0 | -0.23 | 0.91 / 0.92 | 7.8 |
| slow_lowrc | 25.2 | 29.3 | 16.0 | 0.13 | 1.18 / 1.37 | 6.0 |

Every locked row holds at every crossing. Of the project's own rows, the headroom misses at fast_hot_low, where IN rests at 0.31 V and M1N sits 50 mV inside saturation in the dark and M2 56 mV at the top of the pulse. The case stands in signoff/pending, and its four attempts, with the operating points that show why more width cannot close it with one input unit, are in the design failures. The margin rows that miss at the locked corners miss at the crossings too, and the open-loop gain margin also misses at fast_hot_low (61.2 dB against 63). With 50 uA at fast_hot_low the servo's loop crosses unity at 2.65 kHz, above the plan's window, with 56 degrees of phase margin and 3.7 dB of peaking below 100 kHz. That printed row stands in signoff/pending, and every gated servo row that the crossings run holds there.

## The model

model/amita.va is the front end in Verilog-A, for OpenVAF. Each stage is a node with a unit conductance and a capacitance, so it reads as x = a u / (1 + s/p). With u = V(IN) - vq:

    x3  = a3 (u + e3) / (1 + s/p33)              stage 3
    xf  = (u + e2) / (1 + s/pfd)                 fast feed through the diode node FD
    x2  = a2 (xf + x3) / (1 + s/p22)             stage 2 sums the feed and stage 3
    x1  = a1 (u + e1 + x2) / (1 + s/p11)         stage 1 sums the direct path and stage 2
    OUT = vq - x1 (1 - s/zrhp)                   inverted, with M1F's gate-drain feedthrough

IN carries cin to VSS and cm to OUT, Rf and Cf run from OUT to IN with Rf's thermal noise, and REF is vref behind the replica's resistance and capacitance with its own noise. e1, e2 and e3 are the paths' input noise (white, and flicker on stage 3).

The model bench (amita/model.py, a command bench in signoff/amita.toml) fits these parameters at each corner. One deck runs the blocks from signoff's netlist, with the four blocks extracted:

- the amplifier with its loads, the loop closed at DC only (as the openloop bench does), for the open-loop gain, the input admittance and the output noise,
- amita_fb driven from each side, for Rf, Cf and its capacitance at IN,
- REF driven by a test current, for the replica's resistance, capacitance and noise.

The fitter of the sizing tool gives the starting poles and zeros, and scipy's least_squares (its Levenberg-Marquardt method) fits the form above for a1 to zrhp. It replaced a small Levenberg-Marquardt loop of the project's own, and on the same netlists (the core extracted) every printed figure of the model bench stayed the same to its five digits at all five corners (`signoff sim` of the model bench before and after). cin and cm come from Y = s (cin + cm (1 - H)), and the noise terms from a least-squares fit of OUT's density with every term kept at or above zero. The bench then runs the transistors' closed loop (the top cell) and the model in the same fixture and load, and prints the two bandwidths, bw_error_pct and, on the model, settle_0p1_ns: the last exit from 0.1% of a 10 uA step over a 2 us record. The model's figures end in _model and the transistors' in _extracted.

Fitted parameters in `signoff run signoff/amita.toml` on commit 3e6f54e, with the four blocks extracted, before the servo was added (not tabulated again since):

| corner | a1 | a2 | a3 | DC gain, dB | p33, kHz | p22, MHz | p11, MHz | pfd, MHz | zrhp, GHz | cin, fF | cm, fF | Rf, kOhm | Cf, fF | worst fit error, % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 16.33 | 104.08 | 0.37 | 67.4 | 200 | 0.31 | 35.3 | 563 | 13.2 | 271 | 36 | 9.96 | 186 | 0.94 |
| slow | 8.98 | 8.67 | 14.63 | 61.8 | 179 | 3.24 | 47.3 | 575 | 8.8 | 258 | 35 | 11.17 | 205 | 1.07 |
| slow_cold | 12.54 | 7.80 | 26.39 | 68.6 | 200 | 4.94 | 51.8 | 765 | 12.9 | 272 | 35 | 10.85 | 205 | 1.06 |
| fast | 10.25 | 11.38 | 29.82 | 71.1 | 271 | 7.99 | 73.7 | 979 | 14.0 | 289 | 37 | 8.89 | 168 | 1.00 |
| slow_lowrc | 8.46 | 8.40 | 15.32 | 61.4 | 208 | 3.89 | 51.4 | 581 | 8.9 | 258 | 35 | 9.15 | 168 | 0.69 |

At tt the fit lands in another minimum (a3 of 0.37, p22 of 0.31 MHz) that fits the response as well as the physical one. The P22 doublet nearly cancels there (1.52 MHz against 1.49 MHz in the sizing tool's general fit), so the response alone cannot place it, and the fit spends the freedom on a feature near 200 kHz. Started from the physical values of the core-only extraction (a3 of 16.2, p22 of 3.86 MHz) it lands in the same minimum, and holding every stage gain at 1 or more only pins a3 at 1. The bandwidth still agrees within 1.32%, but the noise fit at tt misses OUT's density by up to 48% at single frequencies (about 10% at the other corners), and the model's noise at tt is 19.6 nA against 18.4 nA. With the servo present in the CI run of commit f076285 the tt fit lands in the same kind of minimum (a3 of 0.30, p22 of 0.29 MHz, noise fit off by up to 51%), and the bandwidth agrees within 1.31%.

On the core-only extraction, where the tt fit was physical, the white input noise of the paths at tt was 2.5 nV/rtHz for the direct path (M1F), 6.6 nV/rtHz for the fast feed and 12 nV/rtHz for stage 3, close to the budget of the architecture (2.3, 6.7 and 17).

Agreement in the clean-clone CI run of commit f076285, with the five blocks extracted and the servo present and off:

| corner | bandwidth, extracted, MHz | bandwidth, model, MHz | error, % | peaking, extracted / model, dB | noise, extracted / model, nA | 0.1% settling on the model, ns |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 86.48 | 85.35 | 1.31 | 0.37 / 0.33 | 18.5 / 20.0 | 21.7 |
| slow | 60.87 | 60.03 | 1.38 | 0.28 / 0.25 | 19.3 / 19.8 | 32.6 |
| slow_cold | 72.65 | 71.77 | 1.21 | 0.06 / 0.06 | 14.1 / 14.7 | 20.1 |
| fast | 119.78 | 118.33 | 1.21 | 0.52 / 0.47 | 16.5 / 17.4 | 20.0 |
| slow_lowrc | 79.60 | 78.74 | 1.08 | 0.88 / 0.79 | 23.7 / 24.4 | 25.8 |

The model runs about 1.2% slow at every corner, and the cause of that steady offset was not isolated. One known approximation is that the open-loop gain is measured with Rf's far end at AC ground, while in the loop that end moves with IN. Its error grows as Rf falls. With Rf at a tenth of its value (the planted fault feedback_resistor_short, Rf drawn ten times as wide) the model runs 22% fast at slow_lowrc, and the model_bandwidth row catches it.
The slowest 0.1% settling is at slow (32.6 ns), where both doublets sit above their zeros and leave the largest positive residues.

Run with `--schematic` at tt, the fit lands in another minimum too (a3 of 0.1, 2.3% error), because the schematic's response also shows a doublet near 85 kHz, yet the bandwidth still agrees within 1.7%.

## Layout

Each block is drawn by its own klayout.db script in layout/, from the kit's PCells, one finger a PCell, and wired by hand. The scripts share layout/drawing.py, which places rows of single-finger units with neighbours mirrored drain to drain, their tap rails, gate straps and Metal2 slots, and the Metal3 port columns (the spine) at each block's left edge. `make layout` draws every block and then the macro into build/layout, and `make layout-png` writes doc/amita_amp_layout.png and doc/amita_layout.png.

The core (layout/amita_amp.py) places its 36 input units (1 M3, 7 MF, 28 M1F) in one interleaved row with M3 at the centre and MF spread in mirrored pairs, and MFD and M2L are interleaved D L D L L D L D L D. Every array has a dummy at each end. C2 and C3 are cap_cmim beside and above the transistor rows, clear of FD and OUT, whose wiring sets the fast-feed pole and the output pole.

The feedback network (layout/amita_fb.py) is one upright rppd body with Cf beside its middle. IN leaves at the foot of Rf on Metal5 and OUT at its head on TopMetal1, so the two never run side by side.

The bias block (layout/amita_bias.py) has the NMOS mirror (MN0, MN1, MN3, MN2) as one common-centroid array of 21 units with a dummy at each end, beside MT's two input units and the TRIM inverters. MN0 and MN2 are exactly centred, and MN1 and MN3 sit a seventh of a pitch off, since three of the devices have odd counts. The PMOS diodes MP3 and MP1 have a row of their own. The seven trim units stand in one row with MP2 at their centre and their switches beside them. The three gate-line rppd lie along the block above the rows and their cap_cmim stand in a row above them, with the reset's RC at the end of the row, its bottom plate on a VSS line of its own. The mode logic, the power-down switches and the reset stand in two rows of their own right of the trim row, under the resistors, with a small spine of their own whose nets cross over the trim row on Metal4. The reset's long devices (MNR 24 um, MNG 16 um, MPC 32 um) sit at the far end of those rows, and every device of its mirror is 0.5 um wide.

The replica (layout/amita_replica.py) draws MR as one input unit between two dummies on the block's bottom edge, MRL as six units like M3L, and its 10 pF as two plates of 81 by 40.5 um, since one MIM may not exceed 5625 um2.

The servo (layout/amita_servo.py) stacks its resistors at the bottom (RW, the two prefilter chains drawn alike side by side, and RS), then rows of NMOS and PMOS units with the IN and OUT devices (MK, SO, MS) nearest the spine, the integrator's long pair MO1 and MR1 one above the other with their sources joined, and the regulation amplifier with CG and CP each in an n-well of its own. MS is one four-finger PCell in its own well on S, so its drains are shared and IN's junction stays small. The offset pairs and the Widlar pair are common-centroid arrays with end dummies. The three cap_cmim (CIA, CIB and CD) lie over the upper rows, clear of IN and OUT.

The macro (layout/amita.py) copies the five blocks from their GDS and joins their port columns on a bus of Metal4 lines under the core, one line a net, each column reaching its line straight up or down on Metal3. The bias block lies under the bus, mirrored so that its columns face it, and the replica stands right of the core with its unit at the height of the core's input row. The feedback network stands left of the core with the foot of Rf level with the core's IN column, so IN runs 8 um on Metal4, while OUT runs from the head of Rf across and down the core's output column. IN and OUT are labelled at Rf's two ends, 39 um apart. The servo stands left of the feedback network, mirrored so that its port columns face it, and clear of the bias block's columns below the bus. Its IN column meets the line from Rf's foot, which runs on to it (41 um of Metal4 in all), and its OUT column runs down to a Metal4 line of its own at 2.5 um, which joins the core's output column low, 12 um from the IN line.

Each drawn block has a configuration of its own with its locked row, run with the block extracted in the full loop and the other blocks as schematics (clean-clone CI run of commit f076285):

| configuration | DRC | LVS | locked row, tt / slow / fast | area, um2 | wiring, fF |
| --- | --- | --- | --- | --- | --- |
| amita_amp | no violation | 11 devices, 7 ports | bandwidth 87.0 / 61.2 / 120.6 MHz | 8676 | 213 |
| amita_fb | no violation | 2 devices, 3 ports | bandwidth 89.2 / 62.7 / 123.7 MHz | 682 | 15 |
| amita_bias (CI run of commit 9759020) | no violation | 67 devices, 15 ports | start-up 7.1 / 9.0 / 5.7 us | 25558 | 968 |
| amita_replica | no violation | 4 devices, 4 ports | noise 18.4 / 19.3 / 16.3 nA | 8490 | 41 |
| amita_servo | no violation | 64 devices, 8 ports | bandwidth 89.2 / 62.7 / 123.7 MHz | 17715 | 1404 |
| amita_macro (CI run of commit 9759020) | no violation | 176 devices, 11 ports | bandwidth 85.9 / 60.5 / 118.8 MHz | 103823 | 3415 |

In the macro's extraction IN carries 26 fF to VSS and 3.4 fF to OUT, and OUT 24 fF to VSS and 11 fF to VDD, against 19, 12 and 11 fF in the core's own. Most of the servo's 1404 fF of wiring is the extractor's share of the long devices' gate area to bulk and coupling under the capacitor plates, none of it on IN or OUT. The macro's bounding box, 103,823 um2, is about twice the 49,442 um2 of the first macro with the core alone, because the servo stands beside the feedback network, where IN and OUT stay short, and leaves the space under it empty.
