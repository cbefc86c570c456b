# AMITA datasheet

AMITA is a photodiode transimpedance front end for industrial light curtains and optical encoders, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A 10 kOhm feedback resistor closes the loop around a three-stage multipath amplifier that has no compensation capacitor, so the receiver sees 10 mV per uA of photocurrent, read against a replica reference, with at least 60 MHz of bandwidth at every corner. With ALC high an ambient-light servo takes the DC photocurrent off IN, so that OUT rests at REF under lamp light and daylight while the curtain's pulses pass, and PD high powers the IP down. A rising edge on CAL calibrates the 3-bit trim against the output's own slow tail, at the part's temperature and supply. The IP contains the amplifier core, the feedback network, a bias block with a 3-bit trim, the mode logic and the power-on reset, the replica and the servo, each drawn, the macro that assembles them, and the calibration's sink, slope detector, code multiplexer and logic, which are not drawn yet.

## Pins

| pin | kind | level | use |
| --- | --- | --- | --- |
| IN | analog input | about 0.41 V at tt | photodiode cathode, photocurrent is drawn out of it |
| OUT | analog output | REF plus 10 mV per uA | output, read against REF |
| REF | analog output | the quiescent level of IN | replica reference for the next stage |
| IBIAS | current input | 10 uA into the pin | bias current |
| TRIM0, TRIM1, TRIM2 | static logic | VSS or VDD | dipole trim code, TRIM2 the most significant bit, code 4 held, replaced by the calibrated code after a calibration |
| ALC | static logic | VSS or VDD | high turns the ambient-light servo on |
| PD | static logic | VSS or VDD | high powers the IP down |
| CLK | digital input | 50 MHz | calibration clock, needed from the CAL edge until CAL_DONE, may stop otherwise |
| CAL | digital input | rising edge | starts a calibration |
| CAL_DONE | digital output | VSS or VDD | high once the calibrated code drives the trim leg |
| VDD, VSS | supply | 1.08 to 1.32 V | one supply |

## Modes

| ALC | PD | mode | OUT at dark | extra supply current at tt |
| --- | --- | --- | --- | --- |
| low | low | DC-coupled: OUT moves 10 mV per uA of all photocurrent, DC included | REF plus the offset (sigma 4.6 mV) | none |
| high | low | servo on: DC and slow photocurrent (0 to 50 uA) taken off IN, pulses pass | REF within 2 mV | 2.2 uA |
| either | high | powered down: IBIAS shunted to VSS, gate lines at their rails, OUT and REF at VSS | VSS | 0.023 uA in all |

The servo's loop crosses unity between 0.6 and 1.4 kHz over the corners and from dark to 50 uA, so a 2 us pulse droops by at most 0.17%, while 100 Hz lamp flicker is cut by 16 to 22 dB. An ambient step takes OUT away from REF for under 1.1 ms. After PD falls, the output settles within 5 mV in under 9 us with ALC low. PD falling with ALC high was not simulated.

## Operating conditions

| quantity | value |
| --- | --- |
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| bias current | 10 uA into IBIAS |
| photodiode | 1 pF, dark current 1 nA at 27 C |
| load | 1 pF on OUT and 1 pF on REF (next stage) |
| trim code | 4, chosen at tt and held at every corner |
| DC photocurrent with ALC high | 0 to 50 uA |

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 125 C, worst-case passives), slow_cold (ss, 1.08 V, -40 C, worst-case passives), fast (ff, 1.32 V, -40 C, best-case passives) and slow_lowrc (ss, 1.08 V, 125 C, best-case Rf and Cf).

## Performance

Every figure below comes from the clean-clone CI run (`.ci/run`) of commit f076285, unless a section names another run. The make targets outside CI ran on commit 672eb3b, whose circuits, layouts and benches are those of f076285. signoff/amita.toml runs every bench on the five drawn blocks, each extracted, in the full loop, with ALC and PD low unless a row says otherwise. signoff calls that netlist "configured". The top-level wiring between the blocks is extracted only in signoff/amita_macro.toml (see Area and layout). The headroom row probes the extracted blocks finger by finger, and the model rows compare the Verilog-A model with the same extracted loop. Limits are the specification's, except the rows marked as the project's own.

| row | limit | tt | slow | slow_cold | fast | slow_lowrc |
| --- | --- | --- | --- | --- | --- | --- |
| transimpedance at 1 MHz, dBOhm | 77 to 83 | 79.96 | 80.95 | 80.71 | 78.98 | 79.22 |
| bandwidth, MHz | at least 60 | 86.5 | 60.9 | 72.7 | 119.8 | 79.6 |
| peaking, dB | at most 1 | 0.37 | 0.28 | 0.06 | 0.52 | 0.88 |
| input noise, 10 kHz to 60 MHz, nA rms | at most 25 | 18.5 | 19.3 | 14.1 | 16.5 | 23.7 |
| open-loop DC gain, dB | at least 60 | 67.4 | 61.8 | 68.6 | 71.1 | 61.4 |
| settling to 1%, worse edge, ns | at most 30 | 13.7 | 20.9 | 16.8 | 13.8 | 16.0 |
| supply current, mA | at most 1.0, at tt | 0.940 | | | | |
| phase margin, deg | at least 45 | 61.7 | 69.1 | 71.7 | 53.5 | 58.9 |
| start-up, us | at most 20 | 7.2 | 9.0 | 8.4 | 5.7 | 6.4 |
| function from IBIAS, dBOhm | 77 to 83 | 79.95 | 80.94 | 80.70 | 78.97 | 79.19 |
| model bandwidth against the transistors, % | at most 10 | 1.31 | 1.38 | 1.21 | 1.21 | 1.08 |
| settling to 0.1% on the model, ns (stretch) | at most 100 | 21.7 | 32.6 | 20.1 | 20.0 | 25.8 |
| open-loop gain at slow_cold, dB (stretch) | at least 66 | | | 68.6 | | |
| headroom, mV (own row) | at least 100 | 177.5 | 104.6 | 209.8 | 208.5 | 110.2 |
| lowest open-loop phase, 3 to 300 MHz, deg (own row) | at least -105 | -89.6 | -87.2 | -89.5 | -99.2 | -87.2 |
| highest open-loop phase, 3 to 300 MHz, deg (own row) | at most -75 | -85.4 | -76.6 | -83.6 | -86.7 | -78.7 |

Over 20 mismatch samples at tt (fixed seeds) the worst settling is 17.6 ns (sample 14, limit 30 ns) and the lowest open-loop gain 65.8 dB (sample 16, limit 60 dB).

### Ambient-light servo and power-down

These rows are the project's own. The servo's rows run with ALC high, and the 50 uA rows on 50 uA of DC photocurrent with a 10 uA pulse or step on it. The noise with 50 uA leaves out the photocurrent's own shot noise (about 31 nA over the band), since the bench drives it from an ideal source.

| row | limit | tt | slow | slow_cold | fast | slow_lowrc |
| --- | --- | --- | --- | --- | --- | --- |
| transimpedance on 50 uA, dBOhm | 77 to 83 | 79.95 | 80.94 | 80.70 | 78.97 | 79.19 |
| 1% settling on 50 uA, worse edge, ns | at most 30 | 13.7 | 20.9 | 16.8 | 13.8 | 16.0 |
| input noise at dark, nA rms | at most 25 | 20.3 | 20.9 | 16.2 | 18.6 | 25.2 |
| input noise with 50 uA cancelled, nA rms | at most 30 | 23.7 | 24.1 | 18.5 | 22.5 | 29.3 |
| droop at the end of a 2 us, 10 uA pulse, % | at most 2 | 0.12 | 0.15 | 0.08 | 0.09 | 0.17 |
| recovery to 1 mV after 0 to 50 uA, ms | at most 3 | 0.61 | 0.65 | 1.04 | 0.26 | 0.46 |
| extra supply current with ALC high, uA | at most 5, at tt | 2.2 | | | | |
| supply current in power-down, uA | at most 1, at tt | 0.023 | 0.33 | 0.001 | 0.005 | 0.33 |
| settling after PD falls, ALC low, us | at most 20 | 6.8 | 8.6 | 8.0 | 5.4 | 6.0 |
| servo unity-gain frequency at dark, kHz (printed) | 0.5 to 1.6 | 0.95 | 1.03 | 0.61 | 1.22 | 1.18 |
| servo unity-gain frequency with 50 uA, kHz (printed) | 0.5 to 1.6 | 0.99 | 1.02 | 0.60 | 1.26 | 1.37 |
| rejection of 100 Hz flicker at dark, dB (printed) | at least 14 | 19.8 | 20.7 | 15.9 | 22.0 | 22.0 |

Over 20 mismatch samples at tt, OUT minus REF at dark with ALC high runs from -1.46 mV (sample 11) to 0.51 mV (sample 19), against 2 mV, with a mean of -0.31 mV and a sigma of 0.47 mV. The power-down current at the corners other than tt is printed against the same 1 uA. The unity-gain frequencies and the flicker rejection are printed against the plan's budgets and gate nothing.

The noise with ALC high at dark misses 25 nA at slow_lowrc by 0.22 nA and stands in signoff/pending. There the front end alone gives 23.7 nA, and the shot noise of the standing current through MS and the sink adds about 7 nA. The design failures give the three attempts.

### Margin

The project's own margin rows hold every locked row about 10% inside its limit at every corner, on the same netlist and run. Five of them are not met and stand in signoff/pending with these figures. Their four attempts and the reason they stay open are in the design failures.

| row | bound | worst | at | status |
| --- | --- | --- | --- | --- |
| bandwidth_margin | at least 66 MHz | 60.9 | slow | not met |
| peaking_margin | at most 0.9 dB | 0.88 | slow_lowrc | met |
| noise_margin | at most 22.5 nA | 23.7 | slow_lowrc | not met |
| settling_margin | at most 27 ns | 20.9 | slow | met |
| startup_margin | at most 18 us | 9.0 | slow | met |
| open_loop_gain_margin | at least 63 dB | 61.4 | slow_lowrc | not met |
| stability_margin | at least 50 deg | 53.5 | fast | met |
| supply_current_margin | at most 0.95 mA at tt | 0.940 | tt | met |
| bandwidth_loads | at least 60 MHz | 58.0 | slow, 1.2 pF on IN, 0.8 pF on OUT | not met |
| peaking_loads | at most 1 dB | 1.56 | slow_lowrc, 1.2 pF on IN and OUT | not met |

### Photodiode and load capacitance

The _loads rows sweep the photodiode's capacitance (cpd) and the next stage's load on OUT (cload) each to 0.8 and 1.2 pF at every corner. Bandwidth in MHz and peaking in dB:

| corner | 0.8 / 0.8 pF | 0.8 pF IN / 1.2 pF OUT | 1.2 pF IN / 0.8 pF OUT | 1.2 / 1.2 pF |
| --- | --- | --- | --- | --- |
| tt | 85.2, 0.06 | 89.7, 0.30 | 82.8, 0.39 | 85.2, 0.96 |
| slow | 60.2, 0.07 | 63.4, 0.21 | 58.0, 0.32 | 60.2, 0.64 |
| slow_cold | 69.7, 0.00 | 75.2, 0.02 | 69.6, 0.11 | 73.8, 0.28 |
| fast | 118.7, 0.00 | 123.9, 0.50 | 115.1, 0.47 | 116.8, 1.49 |
| slow_lowrc | 82.1, 0.38 | 82.7, 0.88 | 76.3, 0.84 | 76.0, 1.56 |

So every row holds with both capacitances between 0.8 and 1.2 pF except two cases. With 1.2 pF on IN and 0.8 pF on OUT the bandwidth at slow falls to 58.0 MHz, and with 1.2 pF on both the peaking reaches 1.49 dB at fast and 1.56 dB at slow_lowrc. With both at 1 pF every row holds.

### DC input range

With ALC low the front end is DC-coupled, so DC photocurrent (ambient light) moves OUT above REF by 10 mV per uA and eats the output stage's room. The DC input range is the largest DC photocurrent under which a 10 uA step on top still settles to 1% within 30 ns on both edges. `make input-range` runs the step bench with DC photocurrent from 0 to 30 uA in 5 uA steps at every corner, mismatch off (commit 672eb3b, build/input_range/range.md).

| corner | DC input range, uA | first DC current missed, uA | 1% settling from 0 to 30 uA, ns |
| --- | --- | --- | --- |
| tt | at least 30 | none swept | 13.7, 13.9, 14.2, 14.6, 15.1, 15.8, 17.0 |
| slow | 15 | 20 | 20.9, 21.4, 22.0, 22.6, 47.4, 194.0, 265.1 |
| slow_cold | 10 | 15 | 16.8, 17.8, 23.6, 85.5, 15.3, 18.3, 23.6 |
| fast | at least 30 | none swept | 13.8, 13.8, 13.7, 13.7, 13.6, 13.4, 10.5 |
| slow_lowrc | 20 | 25 | 15.9, 16.2, 16.5, 17.0, 17.3, 38.2, 142.7 |

The range over every corner with ALC low is therefore 10 uA, set at slow_cold, where the same sweep on commit 3e6f54e, before the servo and the 1% larger Cf, gave 20 uA. The cause of that change was not isolated. At slow and slow_lowrc, past the range M1L runs out of room at 1.08 V, so the output stage's gain falls and the step's edges ride on N2's slow pole. The short settling times above the first miss at slow_cold come from an output that is already clipped, and do not extend the range. With ALC high the servo holds OUT at REF under 0 to 50 uA, and a 10 uA step on 50 uA settles within 20.9 ns at every corner (table above).

### Figures that no row gates

Supply rejection of OUT against REF is the ripple on VDD over the ripple it leaves on OUT minus REF, with ALC low (psrr bench, `make curves` on commit 672eb3b, run folder build/curves/corners).

| corner | 1 MHz, dB | 10 MHz, dB |
| --- | --- | --- |
| tt | 37.3 | 21.6 |
| slow | 31.6 | 18.4 |
| slow_cold | 37.4 | 20.8 |
| fast | 41.9 | 24.5 |
| slow_lowrc | 33.0 | 19.5 |

The output offset at dark with ALC low (OUT minus REF with no photocurrent, dark bench, `make offset` on commit 672eb3b, 30 mismatch samples at tt, run folder build/offset/run) has a mean of -2.56 mV and a sigma of 4.62 mV, and runs from -10.28 mV (sample 14) to 4.34 mV (sample 16). With the blocks extracted, every finger draws its own mismatch. Without mismatch the step bench's dark level is -2.2 mV at tt. With ALC high the servo takes this offset out to within 2 mV (see above). With ALC low the next stage must tolerate it or take it out.

### Not met

Besides the five margin rows above, three cases are not met and stand in signoff/pending with their best figures:

| case | limit | best figure | status |
| --- | --- | --- | --- |
| input noise with ALC high at dark, slow_lowrc | at most 25 nA | 25.22 nA (CI run of commit f076285) | unmet after three recorded attempts |
| headroom at the fast and hot crossing (ff, 1.08 V, 125 C), outside the locked corners | at least 100 mV | 49.9 mV (`make crossings`) | unmet after four recorded attempts, out of reach with one input unit |
| servo unity-gain frequency with 50 uA at the fast and hot crossing, printed | 0.5 to 1.6 kHz | 2.65 kHz (`make crossings`) | printed, gates nothing |

With the servo on, its standing current's shot noise in MS and the sink adds about 7 nA to the 23.7 nA of the front end at slow_lowrc. At the fast and hot crossing IN rests at 0.31 V, M1N sits 50 mV inside saturation in the dark and M2 56 mV at the top of a 10 uA pulse. M1N's margin and M2's share the room between OUT's level and M1N's threshold, so widening one moves the shortfall to the other. No locked row is pending.

## Curves

Made by `make curves` on commit 672eb3b (the five blocks extracted) in the full loop, mismatch off, from the runs in build/curves/corners (every corner) and build/curves/tt.

![Transimpedance against frequency at the five corners](curve_transimpedance.png)

Transimpedance of OUT against REF at the five corners.

![Output for a 10 uA step at tt](curve_step.png)

OUT against REF for a 10 uA step of photocurrent with 1 ns edges at tt, rising and falling.

![Input-referred noise density at tt](curve_noise.png)

Input-referred current noise density at tt. Below about 1 MHz the density falls as flicker noise does, and above 10 MHz it rises with the capacitance on IN.

![Open-loop gain and phase at the five corners](curve_openloop.png)

Open-loop gain and phase of the amplifier with its loads kept, at the five corners. Between 3 and 300 MHz the phase stays between -99 and -76 degrees, the order reduction of the multipath design.

![Transimpedance with the servo on, at the five corners](curve_servo.png)

Transimpedance of OUT against REF below 200 kHz with ALC high, at dark at the five corners and with 50 uA of DC photocurrent at tt. Below the servo's crossover near 1 kHz the response falls 20 dB a decade, so DC and lamp flicker are taken off, and the servo's own loop peaks by 1.3 to 2.5 dB near 2 to 3 kHz.

## Area and layout

Each block is drawn by its own script in layout/, and each is clean in DRC and matches its schematic in LVS in its own configuration, where its locked row runs with it extracted in the full loop (the other blocks as schematics). The macro assembles the five blocks and is extracted whole, with its top-level wiring. Figures from the clean-clone CI run of commit f076285:

| cell | area, um2 | extracted wiring, fF | LVS | locked row, worst corner |
| --- | --- | --- | --- | --- |
| amita_amp (core) | 8676 | 213 | 11 devices, 7 ports | bandwidth 61.2 MHz at slow |
| amita_fb (Rf and Cf) | 682 | 15 | 2 devices, 3 ports | bandwidth 62.7 MHz at slow |
| amita_bias | 23775 | 707 | 47 devices, 14 ports | start-up 9.0 us at slow |
| amita_replica | 8490 | 41 | 4 devices, 4 ports | noise 19.3 nA at slow |
| amita_servo | 17715 | 1404 | 64 devices, 8 ports | bandwidth 62.7 MHz at slow, servo off |
| amita (macro) | 88387 | 2501 | 128 devices, 11 ports | bandwidth 60.7 MHz at slow |

The macro's area is its bounding box, of which about a third is empty beside the servo, which stands next to the feedback network to keep IN and OUT short. The MIM capacitors of the bias block's gate lines, the replica and the servo take about 23,000 um2 of it. With ALC low the servo adds 7 fF to IN and 2.3 fF to OUT in its own extraction. Its source MS leaks 2.9 nA into IN at slow with the servo off (0.05 nA at tt), against the plan's budget of 1 nA at 125 C. That is 29 uV on OUT, beside the photodiode's own 0.3 uA of dark current at 125 C (scratch deck of the extracted servo).

![AMITA macro layout](amita_layout.png)

The core alone:

![Amplifier core layout](amita_amp_layout.png)

## Model

model/amita.va is a Verilog-A model for OpenVAF with the three stages, the fast feed, the feedback network, the input noise and REF, for the DC-coupled front end with ALC low. The servo is not modelled. The model bench fits it to the extracted blocks at each corner, and its closed-loop bandwidth agrees with the transistors' within 1.4% at every corner (table above). The model's input noise agrees within 9% at every corner in the same run. The fitted parameters and the model's equations are in the design description.
