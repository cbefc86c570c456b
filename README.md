# AMITA photodiode front end

AMITA is a transimpedance front end for the photodiode of an industrial light-curtain and optical-encoder receiver, on IHP SG13G2 with sg13_lv MOS at 1.2 V.
A 10 kOhm rppd resistor with a 0.19 pF cap_cmim closes a shunt-feedback loop around a three-stage multipath order-reduction amplifier.
The amplifier has no compensation capacitor. Its stages feed forward so that each zero cancels a pole, which leaves one dominant pole and the gain of three stages without stacked devices.
The output is read against REF, a replica of the input stage.
With ALC high, an ambient-light servo takes the DC photocurrent off IN so that OUT rests at REF, and PD high powers the IP down.
A rising edge on CAL starts a dipole calibration: on-chip logic steps a 10 uA sink at IN, accumulates the slow tail of the output's steps, searches the 3-bit trim code, raises CAL_DONE and holds the code until PD or the next CAL. Without a calibration the TRIM pins set the code.

```
                 +----------[ Rf || Cf ]------------+
                 |                                  |
   photodiode    |   +-------------------------+    |
   (bench) ------+-->| IN  amita_amp       OUT |----+------------> OUT (1 pF next stage)
                 |   +-------------------------+    |
                 |        ^ VB1   ^ VB3   ^ N2      |
   IBIAS ------> [ amita_bias ] --+-------+         |
   ALC, PD ----->   |  ^ T[2:0]   RST               |
                    |  |           |                |
   TRIM[2:0] -> [ amita_calmux ] <-+- CODE, SEL --- | -----+
                    |                 CAL_DONE <----|----+ |
                 [ amita_replica ] --------------------------------> REF (1 pF next stage)
                                                    |    | |
                 [ amita_servo ] <-- OUT, REF, HOLD |    | |
                 [ amita_calsrc ] <-- SINK  (sink at IN) | |
                 [ amita_slope ] <-- OUT, REF, phases    | |
                        |  CMP                           | |
   CLK, CAL -------> [ amita_cal logic, d_cosim ] -------+-+
```

## Results

The figures below come from the clean-clone `.ci/run` of commit 9759020, at trim code 4 from the pins unless a row runs a calibration. All five front-end blocks are drawn, and every row of signoff/amita.toml runs on their extracted netlists in the full loop, with the calibration's sink, slope detector and multiplexer present and idle as schematics with estimated wire loads, the logic through d_cosim, and ALC and PD low unless the row says otherwise. That run exited 0 after 39 min 19 s: the models configuration ended SIGNOFF OPEN, with every failed row on signoff/pending, and the six configurations of the drawn blocks and the macro ended SIGNOFF PASS. Limits are the specification's, except the rows marked as the project's own.

| row | limit | tt | worst | worst at | status |
| --- | --- | --- | --- | --- | --- |
| transimpedance at 1 MHz | 77 to 83 dBOhm | 79.96 | 78.98 | fast | met |
| bandwidth | at least 60 MHz | 86.2 | 60.7 | slow | met |
| peaking | at most 1 dB | 0.37 | 0.89 | slow_lowrc | met |
| input noise, 10 kHz to 60 MHz | at most 25 nA | 18.6 | 23.8 | slow_lowrc | met |
| open-loop DC gain | at least 60 dB | 67.4 | 61.4 | slow_lowrc | met |
| settling to 1%, worse edge | at most 30 ns | 13.6 | 20.9 | slow | met |
| settling over 20 mismatch samples | at most 30 ns | | 17.4 | tt sample 14 | met |
| model's bandwidth against the transistors' | at most 10% | 1.36 | 1.40 | slow | met |
| 0.1% settling on the model (stretch) | at most 100 ns | 21.8 | 32.1 | slow | met |
| supply current, calibration idle and CLK stopped | at most 1.0 mA at tt | 0.940 | | tt | met |
| phase margin | at least 45 deg | 61.5 | 53.2 | fast | met |
| start-up, logic present, CLK stopped | at most 20 us | 7.2 | 9.0 | slow | met |
| function, whole circuit from IBIAS | 77 to 83 dBOhm | 79.96 | 78.98 | fast | met |
| open-loop gain over 20 mismatch samples | at least 60 dB | | 66.5 | tt sample 9 | met |
| open-loop gain at slow_cold (stretch) | at least 66 dB | | 68.6 | slow_cold | met |
| headroom, dark and at the top of a 10 uA pulse (own row) | at least 100 mV | 177.5 | 104.6 | slow | met |
| order reduction, open-loop phase 3 to 300 MHz (own rows) | -105 to -75 deg | -89.7 to -85.6 | -99.3 and -76.8 | fast and slow | met |
| bandwidth margin (own row) | at least 66 MHz | 86.2 | 60.7 | slow | not met, pending |
| peaking margin (own row) | at most 0.9 dB | 0.37 | 0.89 | slow_lowrc | met |
| noise margin (own row) | at most 22.5 nA | 18.6 | 23.8 | slow_lowrc | not met, pending |
| open-loop gain margin (own row) | at least 63 dB | 67.4 | 61.4 | slow_lowrc | not met, pending |
| bandwidth, photodiode and load 0.8 to 1.2 pF (own row) | at least 60 MHz | 82.5 | 57.9 | slow, 1.2 pF IN, 0.8 pF OUT | not met, pending |
| peaking, photodiode and load 0.8 to 1.2 pF (own row) | at most 1 dB | 0.97 | 1.57 | slow_lowrc, 1.2 pF both | not met, pending |
| transimpedance at ff, 1.32 V, 125 C, best-case passives (own row) | 77 to 83 dBOhm | | 79.22 | fast at 125 C | met |
| bandwidth at the same corner (own row) | at least 60 MHz | | 87.0 | fast at 125 C | met |
| peaking at the same corner (own row) | at most 1 dB | | 1.109 | fast at 125 C | not met, pending |
| input noise at the same corner (own row) | at most 25 nA | | 25.09 | fast at 125 C | not met, pending |

The settling, start-up, phase and supply margin rows are met as before (27 ns, 18 us, 50 deg, 0.95 mA). The servo's, power-down's and calibration's rows are the project's own, from the same run:

| row, ALC high unless said | limit | tt | worst | worst at | status |
| --- | --- | --- | --- | --- | --- |
| transimpedance of a 10 uA pulse on 50 uA | 77 to 83 dBOhm | 79.95 | 78.97 | fast | met |
| 1% settling of a 10 uA step on 50 uA | at most 30 ns | 13.7 | 20.9 | slow | met |
| OUT minus REF at dark over 20 mismatch samples | within 2 mV | | 0.99 | tt sample 5 | met |
| input noise at dark | at most 25 nA | 20.4 | 25.4 | slow_lowrc | not met, pending |
| input noise with 50 uA cancelled | at most 30 nA | 23.8 | 29.5 | slow_lowrc | met |
| droop at the end of a 2 us, 10 uA pulse | at most 2% | 0.12 | 0.18 | slow_lowrc | met |
| recovery to 1 mV after an ambient step of 0 to 50 uA | at most 3 ms | 0.61 | 1.05 | slow_cold | met |
| extra supply current at dark | at most 5 uA at tt | 2.2 | | tt | met |
| supply current with PD high | at most 1 uA at tt | 0.20 | 0.46 (printed) | slow | met |
| settling after PD falls, ALC low | at most 20 us | 6.8 | 8.6 | slow | met |
| OUT within 1 mV after PD falls, ALC high | at most 1 ms | 0.46 | 0.54 | slow_cold | met |
| calibrated code's 30 ns tail over its better neighbour's, ALC low | at most 0.02% of the step | 0.005 | 0.015 | slow_lowrc | met |
| the same with ALC high, servo held, on 20 uA | at most 0.02% of the step | 0.001 | 0.018 | slow_lowrc | met |
| periods a bit for z of 3 (printed) | at most the logic's N | 8,000 | 9,589 | slow_lowrc | inside N of 9,600 |
| logic testbench failures, reset unknowns | 0 | 0, 0 | | | met |
| routed logic: worst slack at slow and fast, 5% derate | at least 0 ns | | 0.656, 0.183 | | met |
| routed logic: routing, DRC and timing violations | 0 | 0 | | | met |
| RST high while the supply is above 0.7 of its value, ramps of 1 us to 1 ms, ALC low | at least 1 us | 541 | 373 | fast, 1 ms ramp | met |
| RST low after the ramp's end, same ramps | at most 1000 us | 725 | 796 | slow, 1 us ramp | met |

A calibration takes 27.7 ms at the logic's N of 9,600 periods a bit and a 50 MHz CLK, with three warm-up periods ahead of the first bit. On transistors it runs with N of 2 (a transient has no device noise). With ALC low it now finds the code with the smallest tail at slow (0, against 4 before the warm-up) and lands within its rows everywhere, but where every code's tail lies within a few hundredths of a percent, as at tt, it picks 6 where 3 is best. It read code 6's tail of -0.014% as positive, which fits the comparator's static offset of 20 to 60 uV against about 11 uV of OI1 - OI2 for that tail. With ALC high it calibrates the front end with the servo held. The offset (with the slope block's row) and the held servo stand in signoff/pending, beside the calibration blocks' layout, the noise-limited record on the model and the macro's integration views. The margin rows miss as recorded in doc/failures.md. The noise with the servo on misses 25 nA at slow_lowrc by 0.36 nA, and it fails at ff, 125 C with best-case passives at both ends of the supply. Peaking and noise with ALC low miss at ff, 1.32 V and 125 C with best-case passives, a corner the locked file does not run, after three recorded attempts. doc/design.md and doc/datasheet.md give the corners, the calibration's codes and tails, and the trim sweep.

![AMITA macro layout](doc/amita_layout.png)

The corners are those of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, 125 C, worst-case passives), slow_cold (ss, 1.08 V, -40 C), fast (ff, 1.32 V, -40 C, best-case passives) and slow_lowrc (ss, 1.08 V, 125 C, best-case Rf and Cf).

## Running it

The project needs the `signoff` command of this machine, ngspice 45 with the kit's OSDI models and its d_cosim bridge to Icarus Verilog (ivlng), Icarus Verilog (iverilog, vvp), Yosys and OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`, OpenVAF, KLayout with its Python module, Python 3 with numpy, scipy and pytest (matplotlib too for `make curves`), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off, and only SIGNOFF PASS on the last line of its output is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

```
make sim         # the whole circuit at typical, from the bench current (pulse bench, tt)
make test        # unit tests, then the layouts and the model, then signoff run, whole, on every configuration in signoff/
make layout      # draws every block from layout/, then the macro, into build/layout/
make layout-blocks # draws the blocks alone, as the faults do
make layout-png  # writes doc/amita_amp_layout.png and doc/amita_layout.png
make model       # compiles model/amita.va into build/model/amita.osdi
make rtl         # compiles rtl/amita_cal.sv for the top's d_cosim instance
make doublets    # pole-zero fit of the openloop bench at the five corners
make trim        # step bench at trim codes 0 to 7, at the five corners and over 10 mismatch samples at tt
make crossings   # each block's shortest benches at the crossings of bench/crossings.toml
make sizing      # stage currents set in nested order from the openloop bench, tt, schematic
make curves      # the datasheet's curves into doc/, and the supply rejection at every corner
make offset      # output offset at dark over 30 mismatch samples at tt
make input-range # step bench over 0 to 30 uA of DC photocurrent at every corner
```

`.ci/run` installs what the run uses (make and patch from Debian, numpy, scipy and pytest from PyPI where they are missing), fails if signoff, ngspice, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD or the flow scripts are missing, prints signoff/pending and calls `make test`. A whole `.ci/run` on a clean clone of commit 9759020 with an empty HOME exited 0 after 39 min 19 s on 8 cores; the models configuration's benches took 34 min 48 s of it, the longest the calibration bench (a transient of 12.6 us and three step runs at each of ten corners and modes, 14 to 20 minutes each while the other benches run). signoff starts runs in the order of the rows, so the calibration's rows come first among the project's own.
While designing, one bench at one corner is run with `signoff sim signoff/amita.toml BENCH --corner tt`.

## Ports

| port | kind | level | use |
| --- | --- | --- | --- |
| IN | analog input | about 0.41 V at tt | photodiode cathode, photocurrent is drawn out of it |
| OUT | analog output | REF plus 10 mV per uA | output voltage, read against REF |
| REF | analog output | the quiescent level of IN | replica reference for the next stage |
| IBIAS | current input | 10 uA into the pin | bench bias current |
| TRIM0, TRIM1, TRIM2 | static logic | VSS or VDD | trim code, TRIM2 the most significant bit |
| ALC | static logic | VSS or VDD | high turns the ambient-light servo on |
| PD | static logic | VSS or VDD | high powers the IP down |
| CLK | digital input | 50 MHz | calibration clock, needed from the CAL edge until CAL_DONE, may stop otherwise |
| CAL | digital input | rising edge | starts a calibration, or restarts one at the end of the current half-period |
| CAL_DONE | digital output | VSS or VDD | high once the calibrated code drives the trim leg, low after PD or a new CAL |
| VDD, VSS | supply | 1.08 to 1.32 V | one supply |

| ALC | PD | mode |
| --- | --- | --- |
| low | low | DC-coupled front end, OUT at REF plus 10 mV per uA of all photocurrent |
| high | low | servo on: 0 to 50 uA of DC and slow photocurrent taken off IN, OUT at REF within 2 mV at dark, a 2 us pulse drooping at most 0.17% |
| either | high | powered down: IBIAS shunted to VSS, gate lines at their rails, OUT and REF at VSS, the calibration logic reset |

A calibration runs in either ALC mode. With ALC high the servo is held while it runs. The calibrated code replaces the TRIM pins' code from the synchronised CAL edge until PD or the next CAL.

## Files

| folder | contents |
| --- | --- |
| spice/ | one block a file: amita_amp, amita_fb, amita_bias, amita_replica, amita_servo, the calibration's amita_calsrc, amita_slope and amita_calmux, the top amita, and amita_frontend, the top as drawn in the macro |
| rtl/ | the calibration logic amita_cal in SystemVerilog |
| flow/ | the OpenROAD flow script of the logic, its configuration, constraints and hooks |
| layout/ | one klayout.db script a block, the assembled macro (amita.py), and their shared drawing helpers |
| bench/ | plain ngspice decks, one a bench, the photodiode bench model, the headroom command, the crossing corners and the trim sweep's configuration |
| amita/ | the sizing tool (pole-zero fitter, doublet table, nested current search), the model bench, the calibration bench, the finger map of extracted blocks, the design's include lines for command decks, and the offset, input range, trim, calibration-noise and curve scripts |
| model/ | the Verilog-A model of the front end |
| signoff/ | the models configuration, one analog configuration for each drawn block and for the macro, the copies of the locked limits, and the pending list |
| tests/ | unit tests of the Python scripts, their cases, the logic's testbench and reset test (tests/logic), and the planted faults |
| doc/ | the design description, the datasheet and its curves, the port note, the design review table, the design failures and the layout pictures |

The benches share bench/fixture.spice. It feeds the circuit from {vdd}, drives IBIAS from 10 uA with 10 MOhm in parallel, the TRIM pins through 1 kOhm at the held code (the deck parameter `trim`, 4), ALC and PD through 1 kOhm (the parameters `alc` and `pd`, both 0) and CLK and CAL through 1 kOhm (CLK stopped and CAL low), and loads OUT with `cload` (1 pF), REF with 1 pF and CAL_DONE with 20 fF. Every deck drives IN from the photodiode bench model with 1 ns edges, whose capacitance is `cpd` (1 pF). The _loads rows sweep both, and the step, pulse and noise benches take a DC photocurrent `idc` under their signal, for `make input-range` and the servo's rows on 50 uA.
Each deck that instantiates the top cell includes bench/blocks.spice, the schematics of amita and its blocks, and signoff replaces the blocks that a configuration lists, so that the same deck runs the drawn blocks in every configuration. Command benches take the same design from amita.deck.
The top runs the calibration logic in Icarus through d_cosim. d_cosim works in the first analysis of an ngspice run only, and gives logic 0 in an operating point, so every output of the logic idles low and every deck with the top holds one analysis. The configurations set ngspice's xtrtol to 7, because an XSPICE device would otherwise cut trtol to 1 for the whole circuit.
The startup deck ramps the supply, the bench current and the TRIM2 drive itself, with CLK stopped. The reset deck does the same over ramps of 1 us, 20 us and 1 ms, with the bench current present from the start or ramped with the supply, and prints the time that RST spends above VDD/2 while the supply is above 0.7 of its final value and the time from the ramp's end until RST falls for good.
The servo's benches set ALC high in the deck: servo (its loop gain from the transimpedance below 100 kHz, the unity-gain frequency and the flicker rejection), droop, recovery (ambient steps of 0 to 50 uA and back over 10 ms) and offset (an operating point, which is the integrator's settled state). The modes bench measures the supply current at dark in one transient, with ALC high from the operating point, ALC low from 20 us and PD high from 40 us, each late in its 20 us. The wake bench lets PD fall at 2 us with ALC low, and wake_alc the same with ALC high over 3 ms.
The openloop and loop benches wire the five blocks and the calibration's idle sink and slope block themselves, so that they can open the loop. The openloop bench closes it at DC through a 1 MH inductor, and the loop bench inserts its injection sources between amita_fb and the amplifier's input.
The headroom bench is a command (bench/headroom.sh) that runs bench/headroom.spice on signoff's netlist of the five extracted blocks. The extraction has one device a finger under new names, so amita.extracted first expands every device that the deck names into its fingers. It takes two operating points, dark and at the held top of a 10 uA pulse.
The model bench is a command (python3 -m amita.model) that fits model/amita.va to the blocks at each corner, runs it in the same loop and load as the transistors, and prints the bandwidth error and the model's 0.1% settling. The psrr and dark benches have no rows and are run by `make curves` and `make offset`.
The calibration bench is a command (python3 -m amita.calibration). It compiles the logic with N of 2 periods a bit, takes the front end's operating point, runs a whole calibration in a transient that starts from that point with the power-on reset high (d_cosim runs only in a transient that skips the operating point), reads the code, and then runs the step bench through the TRIM pins at that code and its neighbours. The calnoise bench prints OUT minus REF's noise over 1 kHz to 2 GHz, and amita.calnoise turns it into the periods a bit that the noise asks for.
The logic has a self-checking testbench around a behavioural model of the slope block and a reset test, both in Icarus (tests/logic/run.py), and goes through the kit's stock OpenROAD flow by flow/run.py, which prints the worst setup and hold slack at the slow and fast Liberty corners with a 5% derate and the count of routing, antenna, placement, timing-repair and rule-deck violations. The rule deck's global density rules and its coverage rules over any 800 by 800 um window of a chip are left unmet by a block of 143 um even with its own metal fill (13 items with the flow's fill in a run of flow/run.py with N of 9,600, 15 without fill), and only a chip's fill can answer them, so they are printed apart as density_items and not counted as violations.
