# AMITA datasheet

AMITA is a photodiode transimpedance front end for industrial light curtains and optical encoders, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A 10 kOhm feedback resistor closes the loop around a three-stage multipath amplifier that has no compensation capacitor, so the receiver sees 10 mV per uA of photocurrent, read against a replica reference, with at least 60 MHz of bandwidth at every corner. The IP contains the amplifier core, the feedback network, a bias block with a 3-bit trim, and the replica, each drawn, and the macro that assembles them.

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

Every figure below comes from `signoff run` of the configurations in signoff/ on commit 3e6f54e (the circuits, layouts and benches of this release), run by `make test` in the working tree. signoff/amita.toml runs every bench on the four drawn blocks, each extracted, in the full loop. signoff calls that netlist "configured". The top-level wiring between the blocks is extracted only in signoff/amita_macro.toml (see Area and layout). The headroom row probes the extracted blocks finger by finger, and the model rows compare the Verilog-A model with the same extracted loop. Limits are the specification's, except the rows marked as the project's own.

| row | limit | tt | slow | slow_cold | fast | slow_lowrc |
| --- | --- | --- | --- | --- | --- | --- |
| transimpedance at 1 MHz, dBOhm | 77 to 83 | 79.96 | 80.95 | 80.71 | 78.98 | 79.22 |
| bandwidth, MHz | at least 60 | 87.3 | 61.5 | 73.3 | 120.8 | 80.5 |
| peaking, dB | at most 1 | 0.37 | 0.28 | 0.06 | 0.52 | 0.87 |
| input noise, 10 kHz to 60 MHz, nA rms | at most 25 | 18.4 | 19.2 | 14.1 | 16.4 | 23.5 |
| open-loop DC gain, dB | at least 60 | 67.4 | 61.8 | 68.6 | 71.1 | 61.4 |
| settling to 1%, worse edge, ns | at most 30 | 13.5 | 20.6 | 16.6 | 13.8 | 15.7 |
| supply current, mA | at most 1.0, at tt | 0.940 | | | | |
| phase margin, deg | at least 45 | 61.7 | 69.1 | 71.7 | 53.5 | 58.9 |
| start-up, us | at most 20 | 7.2 | 9.0 | 8.4 | 5.7 | 6.4 |
| function from IBIAS, dBOhm | 77 to 83 | 79.96 | 80.95 | 80.71 | 78.98 | 79.22 |
| model bandwidth against the transistors, % | at most 10 | 1.32 | 1.40 | 1.19 | 1.21 | 1.08 |
| settling to 0.1% on the model, ns (stretch) | at most 100 | 21.4 | 31.5 | 20.0 | 19.8 | 25.4 |
| open-loop gain at slow_cold, dB (stretch) | at least 66 | | | 68.6 | | |
| headroom, mV (own row) | at least 100 | 177.5 | 104.6 | 209.8 | 208.5 | 110.2 |
| lowest open-loop phase, 3 to 300 MHz, deg (own row) | at least -105 | -89.6 | -87.2 | -89.4 | -99.1 | -87.2 |
| highest open-loop phase, 3 to 300 MHz, deg (own row) | at most -75 | -85.4 | -76.5 | -83.5 | -86.7 | -78.6 |

Over 20 mismatch samples at tt (fixed seeds) the worst settling is 17.4 ns (sample 14, limit 30 ns) and the lowest open-loop gain 66.0 dB (sample 19, limit 60 dB).

### Margin

The project's own margin rows hold every locked row about 10% inside its limit at every corner, on the same netlist and run. Five of them are not met and stand in signoff/pending with these figures. Their four attempts and the reason they stay open are in the design failures.

| row | bound | worst | at | status |
| --- | --- | --- | --- | --- |
| bandwidth_margin | at least 66 MHz | 61.5 | slow | not met |
| peaking_margin | at most 0.9 dB | 0.87 | slow_lowrc | met |
| noise_margin | at most 22.5 nA | 23.5 | slow_lowrc | not met |
| settling_margin | at most 27 ns | 20.6 | slow | met |
| startup_margin | at most 18 us | 9.0 | slow | met |
| open_loop_gain_margin | at least 63 dB | 61.4 | slow_lowrc | not met |
| stability_margin | at least 50 deg | 53.5 | fast | met |
| supply_current_margin | at most 0.95 mA at tt | 0.940 | tt | met |
| bandwidth_loads | at least 60 MHz | 58.6 | slow, 1.2 pF on IN, 0.8 pF on OUT | not met |
| peaking_loads | at most 1 dB | 1.55 | slow_lowrc, 1.2 pF on IN and OUT | not met |

### Photodiode and load capacitance

The _loads rows sweep the photodiode's capacitance (cpd) and the next stage's load on OUT (cload) each to 0.8 and 1.2 pF at every corner. Bandwidth in MHz and peaking in dB:

| corner | 0.8 / 0.8 pF | 0.8 pF IN / 1.2 pF OUT | 1.2 pF IN / 0.8 pF OUT | 1.2 / 1.2 pF |
| --- | --- | --- | --- | --- |
| tt | 86.0, 0.06 | 90.6, 0.30 | 83.5, 0.39 | 86.0, 0.97 |
| slow | 60.9, 0.07 | 64.1, 0.21 | 58.6, 0.32 | 60.8, 0.63 |
| slow_cold | 70.4, 0.00 | 75.9, 0.02 | 70.2, 0.11 | 74.4, 0.28 |
| fast | 119.9, 0.01 | 125.1, 0.51 | 116.1, 0.48 | 117.7, 1.50 |
| slow_lowrc | 83.0, 0.37 | 83.6, 0.87 | 77.2, 0.83 | 76.7, 1.55 |

So every row holds with both capacitances between 0.8 and 1.2 pF except two cases. With 1.2 pF on IN and 0.8 pF on OUT the bandwidth at slow falls to 58.6 MHz, and with 1.2 pF on both the peaking reaches 1.50 dB at fast and 1.55 dB at slow_lowrc. With both at 1 pF every row holds. A photodiode of at most 1 pF and a load of 0.8 to 1.2 pF keep every row.

### DC input range

The front end is DC-coupled, so DC photocurrent (ambient light) moves OUT above REF by 10 mV per uA and eats the output stage's room. The DC input range is the largest DC photocurrent under which a 10 uA step on top still settles to 1% within 30 ns on both edges. `make input-range` runs the step bench with DC photocurrent from 0 to 30 uA in 5 uA steps at every corner, mismatch off (build/input_range/range.md).

| corner | DC input range, uA | first DC current missed, uA | 1% settling from 0 to 30 uA, ns |
| --- | --- | --- | --- |
| tt | at least 30 | none swept | 13.5, 13.7, 14.0, 14.4, 14.9, 15.6, 16.8 |
| slow | 15 | 20 | 20.6, 21.1, 21.7, 22.3, 50.0, 195.2, 265.5 |
| slow_cold | 20 | 25 | 16.6, 17.6, 19.2, 21.7, 20.8, 310.5, 20.8 |
| fast | at least 30 | none swept | 13.8, 13.8, 13.7, 13.6, 13.6, 13.4, 10.3 |
| slow_lowrc | 20 | 25 | 15.7, 15.9, 16.2, 16.6, 16.8, 47.4, 147.4 |

The range over every corner is therefore 15 uA, set at slow. Past it M1L runs out of room at 1.08 V, so the output stage's gain falls and the step's edges ride on N2's slow pole. A short settling time above the first miss (slow_cold at 30 uA) comes from an output that is already clipped, and does not extend the range.

### Figures that no row gates

Supply rejection of OUT against REF is the ripple on VDD over the ripple it leaves on OUT minus REF (psrr bench, `make curves` on this release's netlist, run folder build/curves/corners).

| corner | 1 MHz, dB | 10 MHz, dB |
| --- | --- | --- |
| tt | 37.9 | 22.4 |
| slow | 32.0 | 19.0 |
| slow_cold | 38.0 | 21.6 |
| fast | 42.8 | 25.5 |
| slow_lowrc | 33.4 | 20.0 |

The output offset at dark (OUT minus REF with no photocurrent, dark bench, `make offset` on commit 3e6f54e, 30 mismatch samples at tt, run folder build/offset/run) has a mean of -3.24 mV and a sigma of 4.69 mV, and runs from -12.37 mV (sample 14) to 5.37 mV (sample 9). With the blocks extracted, every finger draws its own mismatch, so the samples differ from those of the core-only netlist (sigma 4.71 mV there). Without mismatch the step bench's dark level is -2.2 mV at tt. The next stage must tolerate this offset or take it out.

### Not met

Besides the five margin rows above, one case is not met and stands in signoff/pending with its best figure:

| case | limit | best figure | status |
| --- | --- | --- | --- |
| headroom at the fast and hot crossing (ff, 1.08 V, 125 C), outside the locked corners | at least 100 mV | 50.2 mV (`make crossings`) | unmet after four recorded attempts, out of reach with one input unit |

At that crossing IN rests at 0.31 V, M1N sits 50 mV inside saturation in the dark and M2 56 mV at the top of a 10 uA pulse. M1N's margin and M2's share the room between OUT's level and M1N's threshold, so widening one moves the shortfall to the other. No locked row is pending.

## Curves

Made by `make curves` on this release's netlist (the four blocks extracted) in the full loop, mismatch off, from the runs in build/curves/corners (every corner) and build/curves/tt.

![Transimpedance against frequency at the five corners](curve_transimpedance.png)

Transimpedance of OUT against REF at the five corners.

![Output for a 10 uA step at tt](curve_step.png)

OUT against REF for a 10 uA step of photocurrent with 1 ns edges at tt, rising and falling.

![Input-referred noise density at tt](curve_noise.png)

Input-referred current noise density at tt. Below about 1 MHz the density falls as flicker noise does, and above 10 MHz it rises with the capacitance on IN.

![Open-loop gain and phase at the five corners](curve_openloop.png)

Open-loop gain and phase of the amplifier with its loads kept, at the five corners. Between 3 and 300 MHz the phase stays between -99 and -76 degrees, the order reduction of the multipath design.

## Area and layout

Each block is drawn by its own script in layout/, and each is clean in DRC and matches its schematic in LVS in its own configuration, where its locked row runs with it extracted in the full loop (the other blocks as schematics). The macro assembles the four blocks and is extracted whole, with its top-level wiring.

| cell | area, um2 | extracted wiring, fF | LVS | locked row, worst corner |
| --- | --- | --- | --- | --- |
| amita_amp (core) | 8676 | 213 | 11 devices, 7 ports | bandwidth 61.7 MHz at slow |
| amita_fb (Rf and Cf) | 680 | 15 | 2 devices, 3 ports | bandwidth 63.3 MHz at slow |
| amita_bias | 23555 | 528 | 30 devices, 10 ports | start-up 9.0 us at slow |
| amita_replica | 8490 | 41 | 4 devices, 4 ports | noise 19.2 nA at slow |
| amita (macro) | 49442 | 879 | 47 devices, 9 ports | bandwidth 61.4 MHz at slow |

The macro's area is its bounding box. The three capacitors of the bias block's gate lines and the replica's 10 pF take about 15,000 um2 of it.

![AMITA macro layout](amita_layout.png)

The core alone:

![Amplifier core layout](amita_amp_layout.png)

## Model

model/amita.va is a Verilog-A model for OpenVAF with the three stages, the fast feed, the feedback network, the input noise and REF. The model bench fits it to the extracted blocks at each corner, and its closed-loop bandwidth agrees with the transistors' within 1.4% at every corner (table above). The fitted parameters and the model's equations are in the design description.
