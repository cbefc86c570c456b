# Port note: from the 0.5 um original to the AMITA loop

The amplifier in A New Multipath Amplifier Design Technique for Enhancing Gain Without Sacrificing Bandwidth (Section 4, Table 1) drives 20 pF at 100 MHz unity gain from 3.3 V in a 0.5 um process. AMITA's amplifier drives about 1.3 pF (the next stage, Rf, Cf and its own drains) from 1.08 to 1.32 V in SG13G2, inside a transimpedance loop that needs about 600 MHz of gain-bandwidth at typical. The topology is the same consolidated single-branch form, H = G1 (1 + G2 (1 + G3)), with every path's input device on one node. This note covers what changed on the way.

## Stage currents and channel lengths

The original's lengths below are Table 1's, with lambda taken as 0.25 um for the 0.5 um process. AMITA's currents are from the sizing run at tt on the schematic (`make sizing`, build/sizing/steps.log, step 1 at the drawn sizes) and the operating-point table of the design description.

| stage | original current | original L, um | AMITA current | AMITA L, um |
| --- | --- | --- | --- | --- |
| 1, output (M1a, M1b, M1c) | 20 mA | 0.5 | 617 uA (M1L), 409 uA in M1F | 0.4 (M1F), 1 (M1N), 1.6 (M1L) |
| 2 (M2a, M2b, M2c) | 78 uA | 4 | 106 uA (M2L), 122 uA in M2 with the trim leg | 3 (M2), 0.5 (M2L, MFD), 0.4 (MF) |
| 3 (M3b, M3c) | 0.288 uA | 56 (input), 12 (load) | 15 uA | 0.4 (M3), 4 (M3L) |

The reasons, stage by stage:

- **Stage 1.** The unity-gain frequency is gm over the output capacitance. With 1.3 pF in place of 20 pF, M1F needs about 5 mS rather than tens of millisiemens, so stage 1 runs at 617 uA instead of 20 mA. M1F stays at 0.4 um to keep its gate capacitance on IN small, since that capacitance sets the loop's noise gain. M1N and M1L are longer (1 and 1.6 um) for output resistance, because at 1.2 V there is no room for a cascode.
- **Stage 2.** Its current is set by the fast feed. MF carries seven input units (106 uA) into the diode MFD, and M2L mirrors it 1:1 into N2. The original's 78 uA served a 20 pF load at 100 MHz. Ours is higher because every device on N2 is referred to IN through gm(MF), and the noise row needs about 1.35 mS there. M2 is 3 um long for stage 2's gain.
- **Stage 3.** The original ran 0.288 uA through a 56 um device for a very low dominant pole and 90 dB. In the loop we need about 66 dB and a dominant pole near 200 kHz, and the input device must be the same 2.5 x 0.4 um unit as MF and M1F, so that their currents keep fixed ratios over the corners. Stage 3 therefore runs at the unit's 15 uA. The short M3 costs gain, which the long M3L, M2 and M1N win back.
- **Supply.** At 1.2 V each stage is one NMOS under one PMOS load. The original's bias voltages (1.65 to 1.9 V) have no counterpart. Every gate voltage here is taken from a mirror of the bench current or from the input unit itself.

## The pole recursion in this loop

For the consolidated form, Section 3 of the multipath paper asks for P_kk = P_nn + A_(k+1) P_(k+1,k+1), here with n = 3. The model bench fits the consolidated form to the extracted amplifier's open-loop response at each corner (amita/model.py, with the loop's loads kept). Its figures at tt, from the model bench in the CI run of commit 0d55bc8, are:

| quantity | fitted | from the recursion |
| --- | --- | --- |
| A1, A2, A3 | 10.1, 13.4, 16.2 | |
| P33 (dominant) | 221 kHz | |
| P22 | 3.86 MHz | P33 + A3 P33 = 3.80 MHz |
| P11 | 58.0 MHz | P33 + A2 P22 = 51.8 MHz |
| DC gain, A1 (1 + A2 (1 + A3)) | 2337 (67.4 dB) | |

As a worked example, P22 follows from the inner pair alone: 221 kHz times (1 + 16.2) is 3.80 MHz, and the fitted pole sits 1.6% above it. P11 then follows from stage 2's gain-bandwidth, 13.4 times 3.86 MHz plus 0.22 MHz, which gives 51.8 MHz. The fitted pole sits 12% above, which leaves the P11 doublet's small residue (1.4e-4 of the step in the doublet table). Over the corners, P22 stays within 16% of its recursion value. P11 drifts from 0.80 (fast) to 1.68 (slow) times its value, because OUT's pole is set by Rf and output conductances that no transconductance follows. The fitted parameters at every corner are in the design description.

## The gate-drain dipole

The multipath paper notes that gate-drain capacitance keeps the hand equations from giving exact cancellations, and sets the stage currents by simulation. The same holds here in two ways.

- M1F's gate-drain capacitance couples IN straight to OUT. The model bench fits it from the amplifier's input admittance as 36 fF at tt. It gives the right-half-plane zero that the fit puts at 11.8 GHz, far above the loop's crossover.
- The gate-drain capacitances of M2 (N3 to N2) and M1N (N2 to OUT) add Miller capacitance to N3 and N2 that follows the next stage's gain. P22 and P11 therefore sit where the full simulation puts them, and the design sets them there. What remains at tt is the P22 doublet, pole 3.61 MHz against its zero at 3.53 MHz with a residue of 1.4e-3 (`make doublets`), which leaves the 30 ns step tail that the trim acts on.

The sizing tool (`make sizing`) repeats the multipath paper's nested procedure on the schematic at tt. At the drawn sizes it finds P22 5.2% and P11 6.6% above their zeros, and it moves both inside 5% with M2L 0.7% and M1L 3.9% wider. We keep the drawn sizes, because the held trim code already sets the P22 tail at typical and the P11 doublet's drift over the corners is far larger than that step.

## Changes made to close the corners

- **One input unit.** In the first cut M3 was long and MF and M1F short. Their currents at one gate voltage followed different threshold laws, so stage 2's current ran from 35 to 97 uA and both doublets drifted apart. Every device at IN is now the same unit, so the currents keep their ratio and each cancellation compares transconductances of one kind.
- **Gain won back at N2 and OUT.** The short M3 costs stage 3's gain, so M2 became 12 fingers at 3 um and M1N 8 fingers at 1 um. This keeps 61 dB at slow.
- **Trim legs.** The trim legs became short 4 uA sources whose output conductance loads N2. A long leg added only current, which moved P22 and its zero together.
- **Cf.** Cf was set to 0.19 pF for 60 MHz at slow, and M1F's transconductance at the slow corners holds the peaking at slow_lowrc.
- **Headroom.** M3L's 4 um length and the bias block's tracked output-stage line keep every amplifying device at least 100 mV inside saturation at the locked corners. The fast and hot crossing at 1.08 V is still short (see the pending list).
