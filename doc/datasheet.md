# AMITA datasheet

AMITA is a photodiode transimpedance front end for industrial light curtains and optical encoders, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A 10 kOhm feedback resistor closes the loop around a three-stage multipath amplifier that has no compensation capacitor, so the receiver sees 10 mV per uA of photocurrent, read against a replica reference, with at least 60 MHz of bandwidth at every corner. The IP contains the amplifier core (drawn), the feedback network, a bias block with a 3-bit trim, and the replica.

## Pins

| pin | kind | level | use |
| --- | --- | --- | --- |
| IN | analog input | about 0.41 V at tt | photodiode cathode, photocurrent is drawn out of it |
| OUT | analog output | REF plus 10 mV per uA | output, read against REF |
| REF | analog output | the quiescent level of IN | replica reference for the next stage |
| IBIAS | current input | 10 uA into the pin | bias current |
| TRIM0, TRIM1, TRIM2 | static logic | VSS or VDD | dipole trim code, TRIM2 the most significant bit, code 4 held |
| VDD, VSS | supply | 1.08 to 1.32 V | one supply |

## Operating conditions

| quantity | value |
| --- | --- |
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| bias current | 10 uA into IBIAS |
| photodiode | 1 pF, dark current 1 nA at 27 C |
| load | 1 pF on OUT and 1 pF on REF (next stage) |
| trim code | 4, chosen at tt and held at every corner |

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 125 C, worst-case passives), slow_cold (ss, 1.08 V, -40 C, worst-case passives), fast (ff, 1.32 V, -40 C, best-case passives) and slow_lowrc (ss, 1.08 V, 125 C, best-case Rf and Cf).

## Performance

Every figure below comes from `signoff run signoff/amita.toml` in the clean-clone CI run of commit 0d55bc8, which ended SIGNOFF PASS. The netlist is the extracted core (amita_amp, drawn and extracted) in the full loop, with the feedback network, the bias block and the replica as schematics. signoff's own table calls this "met on the schematic" because three blocks are not drawn. The headroom row runs on the schematic of the core, and the model rows compare the Verilog-A model with the same extracted loop. Limits are the specification's.

| row | limit | tt | slow | slow_cold | fast | slow_lowrc |
| --- | --- | --- | --- | --- | --- | --- |
| transimpedance at 1 MHz, dBOhm | 77 to 83 | 79.96 | 80.95 | 80.71 | 78.98 | 79.22 |
| bandwidth, MHz | at least 60 | 87.4 | 61.5 | 73.3 | 121.0 | 80.6 |
| peaking, dB | at most 1 | 0.36 | 0.27 | 0.06 | 0.51 | 0.87 |
| input noise, 10 kHz to 60 MHz, nA rms | at most 25 | 18.4 | 19.2 | 14.0 | 16.4 | 23.5 |
| open-loop DC gain, dB | at least 60 | 67.4 | 61.8 | 68.6 | 71.1 | 61.4 |
| settling to 1%, worse edge, ns | at most 30 | 13.4 | 20.6 | 16.5 | 13.7 | 15.6 |
| supply current, mA | at most 1.0, at tt | 0.940 | | | | |
| phase margin, deg | at least 45 | 61.8 | 69.2 | 71.8 | 53.6 | 59.0 |
| start-up, us | at most 20 | 7.1 | 9.0 | 8.4 | 5.7 | 6.4 |
| function from IBIAS, dBOhm | 77 to 83 | 79.96 | 80.95 | 80.71 | 78.98 | 79.22 |
| model bandwidth against the transistors, % | at most 10 | 1.41 | 1.41 | 1.20 | 1.23 | 1.11 |
| settling to 0.1% on the model, ns (stretch) | at most 100 | 21.6 | 31.8 | 20.0 | 19.8 | 25.4 |
| open-loop gain at slow_cold, dB (stretch) | at least 66 | | | 68.6 | | |
| headroom, mV (own row, schematic core) | at least 100 | 177.5 | 104.6 | 209.8 | 208.5 | 110.2 |
| lowest open-loop phase, 3 to 300 MHz, deg (own row) | at least -105 | -89.6 | -87.2 | -89.4 | -99.1 | -87.2 |
| highest open-loop phase, 3 to 300 MHz, deg (own row) | at most -75 | -85.3 | -76.5 | -83.5 | -86.6 | -78.6 |

Over 20 mismatch samples at tt (fixed seeds) the worst settling is 17.2 ns (sample 14, limit 30 ns) and the lowest open-loop gain 65.9 dB (sample 19, limit 60 dB).

### Figures that no row gates

Supply rejection of OUT against REF is the ripple on VDD over the ripple it leaves on OUT minus REF (psrr bench, `make curves`, run folder build/curves/corners).

| corner | 1 MHz, dB | 10 MHz, dB |
| --- | --- | --- |
| tt | 38.0 | 22.5 |
| slow | 32.1 | 19.1 |
| slow_cold | 38.2 | 21.7 |
| fast | 43.0 | 25.7 |
| slow_lowrc | 33.5 | 20.1 |

The output offset at dark (OUT minus REF with no photocurrent, dark bench, `make offset`, 30 mismatch samples at tt, run folder build/offset/run) has a mean of -2.59 mV and a sigma of 4.71 mV, and runs from -13.73 mV (sample 21) to 6.10 mV (sample 19). Without mismatch the step bench's dark level is -2.2 mV at tt. The next stage must tolerate this offset or take it out.

### Not met

One case is not met, and stands in signoff/pending with its best figure:

| case | limit | best figure | status |
| --- | --- | --- | --- |
| headroom at the fast and hot crossing (ff, 1.08 V, 125 C), outside the locked corners | at least 100 mV | 50.2 mV (`make crossings`) | unmet after four recorded attempts, out of reach with one input unit |

At that crossing IN rests at 0.31 V, M1N sits 50 mV inside saturation in the dark and M2 56 mV at the top of a 10 uA pulse. M1N's margin and M2's share the room between OUT's level and M1N's threshold, so widening one moves the shortfall to the other. Every other row holds there. No locked row is pending.

## Curves

Made by `make curves` on the extracted core in the full loop, mismatch off, from the runs in build/curves/corners (every corner) and build/curves/tt.

![Transimpedance against frequency at the five corners](curve_transimpedance.png)

Transimpedance of OUT against REF at the five corners.

![Output for a 10 uA step at tt](curve_step.png)

OUT against REF for a 10 uA step of photocurrent with 1 ns edges at tt, rising and falling.

![Input-referred noise density at tt](curve_noise.png)

Input-referred current noise density at tt. Below about 1 MHz the density falls as flicker noise does, and above 10 MHz it rises with the capacitance on IN.

![Open-loop gain and phase at the five corners](curve_openloop.png)

Open-loop gain and phase of the amplifier with its loads kept, at the five corners. Between 3 and 300 MHz the phase stays between -99 and -76 degrees, the order reduction of the multipath design.

## Area and layout

The amplifier core covers 8676 um2 (signoff/amita_amp.toml, amita_amp.area_um2). Its layout is clean in DRC and matches its schematic in LVS.

![Amplifier core layout](amita_amp_layout.png)

## Model

model/amita.va is a Verilog-A model for OpenVAF with the three stages, the fast feed, the feedback network, the input noise and REF. The model bench fits it to the extracted blocks at each corner, and its closed-loop bandwidth agrees with the transistors' within 1.5% at every corner (table above). The fitted parameters and the model's equations are in the design description.
