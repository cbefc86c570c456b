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

The servo's loop crosses unity between 0.6 and 1.4 kHz over the corners and from dark to 50 uA, so a 2 us pulse droops by at most 0.17%, while 100 Hz lamp flicker is cut by 16 to 22 dB. An ambient step takes OUT away from REF for under 1.1 ms. After PD falls, the output settles within 5 mV in under 9 us with ALC low, and with ALC high OUT stays within 1 mV of its settled level from at most 1 ms after PD falls (pd_wake_alc row). The 1 ms holds after PD falls. After ALC rises, or at power-up with ALC high, VI starts at VDD and OUT takes longer to reach REF.

At power-up the power-on reset holds the calibration logic in its reset state (sink off, code from the TRIM pins, CAL_DONE low) until 0.6 to 0.8 ms after the supply and IBIAS are present at the five corners of the table below (reset bench, CI run of commit 9759020). At 1.32 V with typical or slow devices at 125 C, or with slow devices at -40 C, which those corners do not cover, it releases later, and no run of this project gives a figure there. A CAL edge counts only once RST has fallen. PD resets the logic at once and releases it as soon as PD falls. The reset is shown for supply ramps of 1 us to 1 ms at each of the five corners, with IBIAS present from the start or ramped with the supply (see Power-on reset below). A 2 ms ramp with IBIAS present from the start leaves RST low while the supply is above 0.7 of its final value at fast (scratch runs of the schematic).

## Operating conditions

| quantity | value |
| --- | --- |
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| bias current | 10 uA into IBIAS |
| photodiode | 1 pF, dark current 1 nA at 27 C |
| load | 1 pF on OUT and 1 pF on REF (next stage) |
| trim code | 4 from the TRIM pins, chosen at tt and held at every corner, or the code of the last calibration |
| calibration clock | 50 MHz on CLK from the CAL edge until CAL_DONE |
| DC photocurrent with ALC high | 0 to 50 uA |

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 125 C, worst-case passives), slow_cold (ss, 1.08 V, -40 C, worst-case passives), fast (ff, 1.32 V, -40 C, best-case passives) and slow_lowrc (ss, 1.08 V, 125 C, best-case Rf and Cf).

## Performance

Every figure below comes from the clean-clone CI run (`.ci/run`) of commit 9759020, unless a section names another run. signoff/amita.toml runs every bench on the five drawn blocks, each extracted, in the full loop, with the calibration's blocks present and idle as schematics and the logic through d_cosim, and with ALC and PD low unless a row says otherwise. signoff calls that netlist "configured". That run ended SIGNOFF OPEN, every failed row standing in signoff/pending. The top-level wiring between the blocks is extracted only in signoff/amita_macro.toml (see Area and layout). Limits are the specification's, except the rows marked as the project's own.

| row | limit | tt | slow | slow_cold | fast | slow_lowrc |
| --- | --- | --- | --- | --- | --- | --- |
| transimpedance at 1 MHz, dBOhm | 77 to 83 | 79.96 | 80.95 | 80.71 | 78.98 | 79.22 |
| bandwidth, MHz | at least 60 | 86.2 | 60.7 | 72.4 | 119.3 | 79.3 |
| peaking, dB | at most 1 | 0.37 | 0.28 | 0.06 | 0.53 | 0.89 |
| input noise, 10 kHz to 60 MHz, nA rms | at most 25 | 18.6 | 19.4 | 14.2 | 16.6 | 23.8 |
| open-loop DC gain, dB | at least 60 | 67.4 | 61.8 | 68.6 | 71.1 | 61.4 |
| settling to 1%, worse edge, ns | at most 30 | 13.6 | 20.9 | 16.7 | 14.0 | 15.9 |
| supply current, mA | at most 1.0, at tt | 0.940 | | | | |
| phase margin, deg | at least 45 | 61.5 | 68.9 | 71.4 | 53.2 | 58.7 |
| start-up, us | at most 20 | 7.2 | 9.0 | 8.4 | 5.7 | 6.4 |
| function from IBIAS, dBOhm | 77 to 83 | 79.96 | 80.95 | 80.71 | 78.98 | 79.22 |
| open-loop gain at slow_cold, dB (stretch) | at least 66 | | | 68.6 | | |
| headroom, mV (own row) | at least 100 | 177.5 | 104.6 | 209.8 | 208.5 | 110.2 |
| lowest open-loop phase, 3 to 300 MHz, deg (own row) | at least -105 | -89.7 | -87.3 | -89.6 | -99.3 | -87.3 |
| highest open-loop phase, 3 to 300 MHz, deg (own row) | at most -75 | -85.6 | -76.8 | -83.8 | -86.8 | -78.8 |

Over 20 mismatch samples at tt (fixed seeds) the lowest open-loop gain is 66.5 dB (sample 9, limit 60 dB) and the worst settling 17.4 ns (sample 14, limit 30 ns). The model's closed-loop bandwidth agrees with the transistors' within 1.09% (slow_lowrc) to 1.40% (slow), limit 10%, and the model settles to 0.1% in 20.1 to 32.1 ns (stretch row, at most 100 ns).

### Ambient-light servo and power-down

These rows are the project's own. The servo's rows run with ALC high, and the 50 uA rows on 50 uA of DC photocurrent with a 10 uA pulse or step on it. The noise with 50 uA leaves out the photocurrent's own shot noise (about 31 nA over the band), since the bench drives it from an ideal source.

| row | limit | tt | slow | slow_cold | fast | slow_lowrc |
| --- | --- | --- | --- | --- | --- | --- |
| transimpedance on 50 uA, dBOhm | 77 to 83 | 79.95 | 80.94 | 80.70 | 78.97 | 79.19 |
| 1% settling on 50 uA, worse edge, ns | at most 30 | 13.7 | 20.9 | 16.9 | 14.0 | 16.0 |
| input noise at dark, nA rms | at most 25 | 20.4 | 21.0 | 16.2 | 18.7 | 25.4 |
| input noise with 50 uA cancelled, nA rms | at most 30 | 23.8 | 24.2 | 18.5 | 22.6 | 29.5 |
| droop at the end of a 2 us, 10 uA pulse, % | at most 2 | 0.12 | 0.15 | 0.08 | 0.10 | 0.18 |
| recovery to 1 mV after 0 to 50 uA, ms | at most 3 | 0.61 | 0.65 | 1.05 | 0.34 | 0.46 |
| extra supply current with ALC high, uA | at most 5, at tt | 2.2 | | | | |
| supply current in power-down, uA | at most 1, at tt | 0.20 | 0.46 | 0.02 | 0.41 | 0.46 |
| settling after PD falls, ALC low, us | at most 20 | 6.8 | 8.6 | 8.0 | 5.4 | 6.0 |
| OUT within 1 mV after PD falls, ALC high, ms | at most 1 | 0.46 | 0.35 | 0.54 | 0.36 | 0.34 |
| servo unity-gain frequency at dark, kHz (printed) | 0.5 to 1.6 | 0.95 | 1.03 | 0.61 | 1.22 | 1.18 |
| servo unity-gain frequency with 50 uA, kHz (printed) | 0.5 to 1.6 | 0.99 | 1.02 | 0.60 | 1.26 | 1.36 |
| rejection of 100 Hz flicker at dark, dB (printed) | at least 14 | 19.8 | 20.7 | 15.9 | 22.0 | 22.0 |

Over 20 mismatch samples at tt, OUT minus REF at dark with ALC high runs from -0.85 mV (sample 19) to 0.99 mV (sample 5), against 2 mV. The power-down current at the corners other than tt is printed against the same 1 uA. It rose from 23 nA to 0.20 uA at tt because the servo's park generator runs in power-down. The unity-gain frequencies and the flicker rejection are printed against the plan's budgets and gate nothing.

The noise with ALC high at dark misses 25 nA at slow_lowrc by 0.36 nA and stands in signoff/pending. It also fails at ff, 125 C with best-case passives at both ends of the supply, by more than at slow_lowrc. There the front end alone gives 23.7 nA, and the shot noise of the standing current through MS and the sink adds about 7 nA. The design failures give the three attempts.

### Power-on reset

The reset rows are the project's own. The reset bench ramps the supply of the whole top in 1 us, 20 us and 1 ms, with IBIAS present from the start or ramped with the supply, ALC and PD low and CLK stopped. Worst of the six cases at each corner:

| row | limit | tt | slow | slow_cold | fast | slow_lowrc |
| --- | --- | --- | --- | --- | --- | --- |
| RST high while the supply is above 0.7 of its final value, us | at least 1 | 541 | 613 | 703 | 373 | 468 |
| RST low after the ramp's end, us | at most 1000 | 725 | 796 | 703 | 602 | 652 |

The shortest time high comes from the 1 ms ramp and the latest release from the 1 us ramp. The reset draws about 80 nA from the supply once it is up, and none in power-down.

### Dipole calibration

A rising edge on CAL starts a calibration, with CLK at 50 MHz from the edge until CAL_DONE. A calibration takes 3 + 3 (1 + N) periods of 0.96 us, 27.7 ms at the logic's N of 9,600 periods a bit. It runs in the dark or under ambient light with either ALC mode, and with ALC high the servo is held while it runs. From the synchronised CAL edge on, the logic's code drives the trim leg in place of the TRIM pins, the trial codes first and then the result, with CAL_DONE high, until PD or the next CAL. A CAL edge during a calibration restarts it at the end of the current half-period. The logic (rtl/amita_cal.sv) synthesises to 255 cells of the kit's standard-cell library, 4,068 um2 of cell area, and the kit's OpenROAD flow routes it with no violation, with setup slack of 7.82 and 8.94 ns and hold slack of 0.656 and 0.183 ns at the slow and fast corners, 5% derate, at the 20 ns CLK period (flow bench, same CI run).

On transistors the calibration runs noise-free with N of 2 periods a bit, and its rows hold the chosen code's worse 30 ns tail within 0.02% of the step of its better neighbour's at every corner: at most 0.015% with ALC low and 0.018% with ALC high, both at slow_lowrc (calibration bench; the design description gives each corner's codes and tails). With ALC low it picks code 0 at slow, the code with the smallest tail there. Where every code lies within a few hundredths of a percent, as at tt, it can land a few codes from the best, which fits the comparator's static offset of 20 to 60 uV. With ALC high it calibrates the front end with the servo held, without the prefilter's tail of about +0.06% that the running servo adds. Both stand in signoff/pending.

The noise a period, from `.noise` of OUT minus REF over 1 kHz to 2 GHz and the kT/C of four samples on 0.1 pF, asks for the periods a bit below (calnoise bench, same CI run). The slope block's integrators reach an A/G of 1,160 to 3,050 (scratch decks of the block), enough for about 580 periods a bit, so the noise-limited calibration at the logic's N does not yet reach its z of 3. It runs on the model in later work.

### Margin

The project's own margin rows hold every locked row about 10% inside its limit at every corner, on the same netlist and run. Five of them are not met and stand in signoff/pending with these figures. Their four attempts and the reason they stay open are in the design failures.

| row | bound | worst | at | status |
| --- | --- | --- | --- | --- |
| bandwidth_margin | at least 66 MHz | 60.7 | slow | not met |
| peaking_margin | at most 0.9 dB | 0.89 | slow_lowrc | met |
| noise_margin | at most 22.5 nA | 23.8 | slow_lowrc | not met |
| settling_margin | at most 27 ns | 20.9 | slow | met |
| startup_margin | at most 18 us | 9.0 | slow | met |
| open_loop_gain_margin | at least 63 dB | 61.4 | slow_lowrc | not met |
| stability_margin | at least 50 deg | 53.2 | fast | met |
| supply_current_margin | at most 0.95 mA at tt | 0.940 | tt | met |
| bandwidth_loads | at least 60 MHz | 57.9 | slow, 1.2 pF on IN, 0.8 pF on OUT | not met |
| peaking_loads | at most 1 dB | 1.57 | slow_lowrc, 1.2 pF on IN and OUT | not met |

### Photodiode and load capacitance

The _loads rows sweep the photodiode's capacitance (cpd) and the next stage's load on OUT (cload) each to 0.8 and 1.2 pF at every corner. Bandwidth in MHz and peaking in dB:

| corner | 0.8 / 0.8 pF | 0.8 pF IN / 1.2 pF OUT | 1.2 pF IN / 0.8 pF OUT | 1.2 / 1.2 pF |
| --- | --- | --- | --- | --- |
| tt | 85.0, 0.06 | 89.4, 0.31 | 82.5, 0.40 | 84.9, 0.97 |
| slow | 60.1, 0.08 | 63.2, 0.22 | 57.9, 0.33 | 60.0, 0.64 |
| slow_cold | 69.5, 0.00 | 74.9, 0.02 | 69.3, 0.11 | 73.5, 0.28 |
| fast | 118.4, 0.01 | 123.4, 0.52 | 114.7, 0.48 | 116.3, 1.51 |
| slow_lowrc | 81.8, 0.39 | 82.3, 0.89 | 76.1, 0.84 | 75.7, 1.57 |

So every row holds with both capacitances between 0.8 and 1.2 pF except two cases. With 1.2 pF on IN and 0.8 pF on OUT the bandwidth at slow falls to 57.9 MHz, and with 1.2 pF on both the peaking reaches 1.51 dB at fast and 1.57 dB at slow_lowrc. With both at 1 pF every row holds.

### DC input range

With ALC low the front end is DC-coupled, so DC photocurrent (ambient light) moves OUT above REF by 10 mV per uA and eats the output stage's room. The DC input range is the largest DC photocurrent under which a 10 uA step on top still settles to 1% within 30 ns on both edges. `make input-range` runs the step bench with DC photocurrent from 0 to 30 uA in 5 uA steps at every corner, mismatch off (commit 672eb3b, build/input_range/range.md).

| corner | DC input range, uA | first DC current missed, uA | 1% settling from 0 to 30 uA, ns |
| --- | --- | --- | --- |
| tt | at least 30 | none swept | 13.7, 13.9, 14.2, 14.6, 15.1, 15.8, 17.0 |
| slow | 15 | 20 | 20.9, 21.4, 22.0, 22.6, 47.4, 194.0, 265.1 |
| slow_cold | 10 | 15 | 16.8, 17.8, 23.6, 85.5, 15.3, 18.3, 23.6 |
| fast | at least 30 | none swept | 13.8, 13.8, 13.7, 13.7, 13.6, 13.4, 10.5 |
| slow_lowrc | 20 | 25 | 15.9, 16.2, 16.5, 17.0, 17.3, 38.2, 142.7 |

That sweep gave 10 uA at slow_cold, where the same sweep on commit 3e6f54e, before the servo, gave 20 uA. The cause was the servo's prefilter, which hung on OUT in every mode and drew a slowly decaying current from it (see the design failures). With the prefilter on REF while the servo is off, the step bench at slow_cold settles in 21.8 ns on 15 uA and 32.4 ns on 20 uA (`signoff sim` of commit ac4510b, outside CI), so the range there is 15 uA. `make input-range` was not run again, so the table above is the sweep of commit 672eb3b, and the other corners' ranges there still include the prefilter's load. At slow and slow_lowrc, past the range M1L runs out of room at 1.08 V, so the output stage's gain falls and the step's edges ride on N2's slow pole. The short settling times above the first miss at slow_cold come from an output that is already clipped, and do not extend the range. With ALC high the servo holds OUT at REF under 0 to 50 uA, and a 10 uA step on 50 uA settles within 20.9 ns at every corner (table above).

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

Besides the five margin rows above, five cases are not met and stand in signoff/pending with their best figures:

| case | limit | best figure | status |
| --- | --- | --- | --- |
| input noise with ALC high at dark, slow_lowrc | at most 25 nA | 25.36 nA (CI run of commit 9759020), and it fails at ff, 125 C with best-case passives at both ends of the supply | unmet after three recorded attempts |
| peaking at ff, 1.32 V and 125 C with best-case passives, outside the locked corners | at most 1 dB | 1.109 dB (CI run of commit 9759020) | unmet after three recorded attempts |
| input noise at the same corner | at most 25 nA | 25.09 nA (CI run of commit 9759020) | unmet after the same three attempts |
| headroom at the fast and hot crossing (ff, 1.08 V, 125 C), outside the locked corners | at least 100 mV | 49.9 mV (`make crossings`) | unmet after four recorded attempts, out of reach with one input unit |
| servo unity-gain frequency with 50 uA at the fast and hot crossing, printed | 0.5 to 1.6 kHz | 2.65 kHz (`make crossings`) | printed, gates nothing |

With the servo on, its standing current's shot noise in MS and the sink adds about 7 nA to the 23.7 nA of the front end at slow_lowrc. At the fast and hot crossing IN rests at 0.31 V, M1N sits 50 mV inside saturation in the dark and M2 56 mV at the top of a 10 uA pulse. M1N's margin and M2's share the room between OUT's level and M1N's threshold, so widening one moves the shortfall to the other. At ff, 1.32 V and 125 C with best-case passives the loop is the least damped of all; its transimpedance (79.22 dBOhm) and bandwidth (87.0 MHz) hold there, while its peaking and noise miss. Every lever that damps it there costs the bandwidth at slow, the peaking margin at slow_lowrc, the open-loop phase window or the supply margin at tt (design failures). No row of the locked file is pending.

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

Each block is drawn by its own script in layout/, and each is clean in DRC and matches its schematic in LVS in its own configuration, where its locked row runs with it extracted in the full loop (the other blocks as schematics). The macro assembles the five front-end blocks and is extracted whole, with its top-level wiring. It holds the front end without the calibration, whose blocks are not drawn yet, so its LVS reads spice/amita_frontend.spice, the top without the calibration. Figures from the same CI run, each configuration ending SIGNOFF PASS:

| cell | area, um2 | extracted wiring, fF | locked row, worst corner |
| --- | --- | --- | --- |
| amita_amp (core) | 8676 | 213 | bandwidth 61.0 MHz at slow |
| amita_fb (Rf and Cf) | 684 | 15 | bandwidth 62.5 MHz at slow |
| amita_bias | 25558 | 968 | start-up 9.0 us at slow |
| amita_replica | 8490 | 41 | noise 19.3 nA at slow |
| amita_servo | 23969 | 2057 | bandwidth 62.6 MHz at slow, servo off |
| amita (macro, front end) | 103823 | 3415 | bandwidth 60.5 MHz at slow |

The macro's area is its bounding box, of which about a third is empty beside the servo, which stands next to the feedback network to keep IN and OUT short. The MIM capacitors of the bias block's gate lines, the replica and the servo take about 23,000 um2 of it. With ALC low the servo adds about 10 fF to IN and 8 fF to OUT in its own extraction (its prefilter gates and their wiring included). Its source MS leaks 2.9 nA into IN at slow with the servo off (0.05 nA at tt), against the plan's budget of 1 nA at 125 C. That is 29 uV on OUT, beside the photodiode's own 0.3 uA of dark current at 125 C (scratch deck of the extracted servo).

![AMITA macro layout](amita_layout.png)

The core alone:

![Amplifier core layout](amita_amp_layout.png)

## Model

model/amita.va is a Verilog-A model for OpenVAF with the three stages, the fast feed, the feedback network, the input noise and REF, for the DC-coupled front end with ALC low. The servo is not modelled. The model bench fits it to the extracted blocks at each corner, and its closed-loop bandwidth agrees with the transistors' within 1.4% at every corner (table above). The model's input noise agrees within 9% at every corner in the same run. The fitted parameters and the model's equations are in the design description.
