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

In these terms G1 = gm(M1F) R1, G2 = (gm(M1N) / gm(M1F)) gm(MF) R2 and G3 = (gm(M2) / gm(MF)) gm(M3) R3, and each pole is set by the node's own capacitance.
The recursion P_kk = P_33 + A_(k+1) P_(k+1,k+1) asks for P22 = P33 (1 + A3) and P11 = P33 + A2 P22.
Stage 1's pole is fixed by OUT's load, so we sized the devices for the gains and then chose the cap_cmim on N3 (2.1 pF) and on N2 (0.68 pF) to put P33 and P22 where the recursion wants them.
The openloop bench at tt gives 66.7 dB of DC gain. Between 5 MHz and 300 MHz its gain times frequency varies by 5.1% (gbw_spread_pct) and its phase stays between -87.1 and -91.4 degrees, so the response is that of one dominant pole near 200 kHz.

Currents are from an operating-point print of the closed loop at tt.

| device | W / L (fingers) | role |
| --- | --- | --- |
| M3 | 3.4 / 2.5 um (2) | stage 3, 16 uA |
| M3L | 6 / 4 um (4) | stage 3 load, gm/Id near 4 for low noise |
| MF | 7.5 / 0.2 um (3) | fast feed, M1F's finger, about 87 uA |
| MFD, M2L | 7 / 0.5 um (4) | fast-feed diode and its 1:1 mirror into N2 |
| M2 | 8.4 / 1 um (4) | stage 2, about 95 uA with the trim leg |
| M1F | 30 / 0.2 um (12) | direct path, about 356 uA |
| M1N | 8.5 / 0.5 um (2) | nested path, about 162 uA |
| M1L | 180 / 1 um (36) | output load, about 518 uA |

## Bias, trim and replica

The bias block mirrors IBIAS through an NMOS diode. One leg sets the PMOS diode of the stage 3 line VB3, which feeds M3L and the replica's load.
M1L's line VB1 is set differently. Its PMOS diode carries an IBIAS share meant for M1N and, beside it, the current of one M1F finger whose gate sits on REF.
M1L therefore carries M1F's current plus a fixed share at every corner and temperature, so M1N keeps its share even though M3 and M1F follow different threshold laws (see the design failures).
VB1, VB3 and the trim line VB2 each go through an rppd of about 310 kOhm into a cap_cmim to VDD, a low-pass near 100 kHz, so the diodes' noise does not reach the stages.

The trim leg adds 0 to 7 units of 2 uA into N2, switched on the source side by TRIM2..TRIM0 through three inverters. Code 4 is used at every corner.
The leg has its own gate line VB2, filtered like the others, because on the stage 3 line the swing of N2 reached M3L through the legs' gate-drain capacitance.

The replica is one M3 unit, diode-connected and fed by two M3L fingers, so it runs at M3's current density. The startup bench at tt settles REF 0.5 mV above OUT, which rests at IN's level.
REF carries 10 pF of cap_cmim, which holds the diode's kT/C noise low.

## Feedback network

Rf is an rppd 1 um wide and 38.5 um long, and the noise bench at tt finds 9.96 kOhm of transimpedance at 1 MHz. Cf is a 12.4 um square cap_cmim of about 0.23 pF.
