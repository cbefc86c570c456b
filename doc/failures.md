# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. The runs named here were scratch decks of the same netlists unless a bench is named.

## Wide single fingers carry a fraction of their current

In an operating-point run of single devices, a PMOS of 100 um in one finger at L = 1 um carried 10 uA where ten 10 um fingers carried 250 uA.
The kit's PSP model has a strong width dependence per finger, and the threshold of a very wide single finger rises.
Every device is now split into fingers of 0.75 to 5 um (`ng`), and devices that must track share the same finger width.

## M1F's current did not track stage 3

A DC sweep of M3 and M1F at a shared gate voltage, with M3 held at 16 uA, gave M1F 212 uA at ss and -40 C and 811 uA at ff and 125 C (428 uA at tt), while M1L was mirrored from IBIAS alone at 500 uA.
IN sits at the gate-source voltage of M3, a long device whose threshold is about 0.18 V in this kit and which runs in strong inversion. M1F is short, with a threshold near 0.35 V, and runs in moderate inversion.
Their currents at one gate voltage follow opposite temperature laws, so M1N would have been cut off when hot and M1F starved when cold.
The fix is in the bias block. A copy of one M1F finger, with its gate on REF, feeds M1L's diode beside the IBIAS share meant for M1N, so M1L carries M1F's current plus a fixed share at every corner.

## The trim leg closed a slow loop through the stage 3 gate line

With the trim legs on VB3, a rational fit of the open-loop response showed an extra doublet near 100 kHz.
The legs' drains sit on N2, which swings about 700 times IN, and their gate-drain capacitance fed that swing into VB3, whose 310 kOhm filter makes it a high impedance, and on into M3L.
The trim leg now has a gate line of its own, VB2, with the same low-pass. Its swing moves only the trim devices, whose 2 to 14 uA are small against stage 2's current.

## Input noise over budget in the first sizing

A .noise run of the first sizing gave 23 nA at tt with unfiltered bias lines, against 25 nA.
M3L ran at a gm/Id of 7.5 and made as much noise as M3, and P22 sat near 10 MHz, which raises stage 3's floor.
M3L now runs at a gm/Id near 4 (Vsg about 0.84 V), M3 runs at 16 uA, MFD and M2L run at a gm/Id near 5, and P22 moved to about 6 MHz with a larger A2.
The noise bench now gives 19.8 nA at tt in `signoff run signoff/amita.toml`.

## A narrower M3 finger moved IN by 16 mV

Making M3's unit 1.7 um by 2.5 um, for the 4 um2 matching rule, raised IN from 0.472 V to 0.487 V through the narrow-width threshold shift, and M1F rose to 423 uA.
M1F was cut to 12 fingers and MF to 3, which brought their currents back near 356 uA and 87 uA.

## The order reduction held at typical only

The openloop bench of the first cut gave a phase of -85 to -91 degrees from 3 to 300 MHz at tt, but -113 degrees at slow_cold and -64 degrees at slow.
MF's current ran from 35 uA at slow_cold to 97 uA at slow, and M1F's from 152 uA to 473 uA, while stage 3 stayed near 15 uA.
IN sits where the long M3 carries M3L's current, and the short MF and M1F follow another threshold law at that gate voltage.
A DC run of one long device at 16 uA against single fingers at its gate voltage showed how far: a 0.2 um finger ran 13 to 52 uA over the corners, a 0.5 um finger 26 to 42 uA.
The fix builds M3, MF, M1F and the replica from one unit, first 2.5 um by 0.5 um and in the final netlist 2.5 um by 0.4 um, so that MF and M1F carry fixed multiples of M3's current.
Both cancellations then compare transconductances, and the openloop bench now stays between -76.5 and -99.1 degrees at every corner (CI run of commit 6e9bf8e).

## M3L left saturation at slow

M3L ran 36 mV inside saturation at slow with 4 uA a finger and a long channel, which halved stage 3's gain.
Widening M3L alone (8 fingers) left it 119 mV inside, but IN rose 16 mV, MF fell to 13 mV inside saturation and M1N to 85 uA, and the gain at slow only rose from 52.7 to 54.2 dB.
The unit input device fixed both, since IN no longer moves MF's current. M3L now runs 2.5 uA a finger, and the headroom row holds it and every other current source 100 mV inside saturation at slow.

## The doublets drifted apart after the unit change

With the unit at 30 uA, the openloop phase fell to -133 degrees at tt and -138 degrees at fast.
A fit of the response put both poles below their zeros at every corner (P22 at 7.2 MHz against a zero at 12.7 MHz at tt), which is a sizing error rather than a drift, since the spread over the corners had shrunk to about 15 degrees.
C3 was raised from 2.1 pF to about 4.6 pF and MF to six units, which put the stage 3 zero back on P22 (4.9 pF and seven units in the final netlist).

## The trim had no authority

Binary legs of 2 uA long-channel sources into N2 moved P22 and its zero together, since the extra current raises both gds2 and gm2, and the eight codes moved the step's tail by under 3% of itself.
Shortening the 2 uA legs to 0.2 um helped but fell short: a fit of the openloop response at tt gave a P22 to zero ratio of 1.08 at code 0 and 1.22 at code 7.
The legs are now short 4 uA sources whose output conductance loads N2. The same fit gave a ratio of 0.93 at code 0, 1.05 at code 4 and 1.16 at code 7 on the netlist of that attempt, and `make trim` on the final netlist moves the 30 ns tail at tt from +0.021% to -0.018% of the step.
Each code step costs about 0.2 dB of DC gain, because the legs' conductance lowers R2.

## Bandwidth at slow against peaking and noise at slow_lowrc

slow and slow_lowrc share the amplifier and differ only in Rf and Cf, so Cf trades the bandwidth at slow against the damping at slow_lowrc.
The noise row follows the peaking at slow_lowrc, because the amplifier's noise rises with frequency and the peaking lifts it near 60 MHz.
It took eight attempts, each measured with the ac, noise and openloop benches at the five corners (`signoff sim`, schematic; attempts 6 to 8 with the extracted wiring of the first layout added as fixed capacitors).

| attempt | change | bandwidth at slow, MHz | peaking at slow_lowrc, dB | noise at slow_lowrc, nA | gain at slow_lowrc, dB |
| --- | --- | --- | --- | --- | --- |
| 1 | Cf down to 0.19 pF | 65.3 | 1.75 | 27.5 | 59.9 |
| 2 | M2 at 3 um, C2 smaller, Cf 0.2 pF | 61.5 | 1.01 | 25.2 | 60.3 |
| 3 | MFD and M2L narrower for noise, M1N's share up | 61.8 | 0.99 | 25.1 | 60.0 |
| 4 | input unit at 0.6 um for gain | 59.7 | 1.07 | 26.4 | 60.2 |
| 5 | M1N at 1.5 um for gain | 57.6 | 0.70 | 23.4 | 59.7 |
| 6 | M1N and M2 twice as wide, C3 larger | 61.1 | 0.95 | 25.6 | 62.4 |
| 7 | MF at seven units, MFD and M2L at five fingers | 62.3 | 1.08 | 25.1 | 62.6 |
| 8 | input unit at 0.4 um, C3 back to 4.9 pF | 61.4 | 0.82 | 23.4 | 61.4 |

Attempts 1 to 5 moved the trade along one line. Attempt 6 won the gain, since gm1N and gm2 rose while the currents stayed, and attempt 8 broke the trade.
The shorter unit takes about 55 fF off IN, which lowers the noise floor that rises with the capacitance on IN and speeds the loop at the same GBW.

## Open-loop gain at slow

The first resized netlists gave 59.4 to 60.7 dB at slow_lowrc against 60 dB.
Stage by stage at slow, stage 3 gave 19 (M3's own output conductance dominates), stage 2 gave 18 and the output stage 2.7, because Rf and M1F's output conductance load OUT.
Doubling the width of M1N and M2 at the same currents (attempt 6 above) raised gm1N and gm2 and gave 62.4 dB. A wider M2 tried earlier with one more M1F unit had lost 1 dB, since the extra unit lowered R1.

## M1N and M2 headroom at the fast and hot crossing

At ff, 1.08 V and 125 C, IN rests at 0.31 V (0.40 V at slow), and OUT rests at IN's level in the dark.
M1N then sits only 51 mV inside saturation in the dark, and M2 57 mV at the top of the pulse, when N2 falls as M1N gives up current.
Wider M1N and M2 (ten and sixteen fingers) moved the least margin from M1N to M2 at the same 46 mV, and a narrower input unit (2 um) raised IN by too little to help.
Every locked corner keeps at least 100 mV. The crossing stays listed in signoff/pending with its figure.

A fourth attempt took M1N to 12 fingers and M2 to 28, 1.5 and 2.3 times their width, on the schematic core (headroom bench at fast_hot_low and the locked corners). M1N's dark margin rose to 97 mV, but M2 still had 50 mV at the top of the pulse, and slow fell to 98 mV, below its row. The operating points at fast_hot_low show why.

| quantity | drawn | fourth attempt |
| --- | --- | --- |
| M1N, Vgs / Vdsat / Vds (dark), V | 0.382 / 0.262 / 0.312 | 0.310 / 0.222 / 0.319 |
| M2, Vgs / Vdsat / Vds (top of the pulse), V | 0.415 / 0.296 / 0.352 | 0.306 / 0.231 / 0.282 |

OUT rests at IN's level, 0.31 V, and N2 sits at M1N's Vgs, Vth plus its overdrive (Vth is 0.126 V there). So M1N's margin in the dark and M2's at the top add up to about 0.31 V plus M1N's Vth, less both Vdsat, less N2's 30 mV drop at the top of the pulse. Toward moderate inversion PSP's Vdsat stops following the overdrive (M1N in the fourth attempt has 0.184 V of overdrive and 0.222 V of Vdsat), so a wider device lowers its Vdsat by less than it lowers its own Vgs. The sum came to 100 mV in the drawn design and 150 mV in the fourth attempt, against the 200 mV that two 100 mV margins need. More width only moves the shortfall between M1N and M2 and adds capacitance to N2 and N3. The way out is a higher IN at ff and 125 C, which the one input unit fixes, and a longer unit was the first cut's failure over the corners. The case therefore stays unmet, with 50.2 mV as its best figure.

## The benches kept the core's schematic

With the top cell amita listed in signoff/amita.toml beside the drawn core, every deck that instantiates amita ran the core's schematic, since a listed parent hides its child's layout. The ac bench gave 61.8 MHz at slow against 60.2 MHz with the extraction.
The configuration now lists the four blocks only, and each deck that instantiates amita includes bench/blocks.spice, the schematics of the top and its blocks, of which signoff keeps the ones that a configuration does not list.

## The headroom bench could not probe the extracted core

The extracted core has one device a finger under new names, so `@n.xdut.xamp.xm1n...` probes fail there.
The headroom bench became a command that runs the same deck on the schematic of the core. It is the same circuit at DC, since the extraction adds capacitance only.

## The fit took a pole above the band for the dominant one

At fast, the 5-pole fit placed two nearly equal poles near 2.65 GHz, far above the 300 MHz band, whose step shares were +50 and -50. The fitter took the larger as the dominant pole.
The dominant pole is now picked among the poles inside the fitted band, and `make doublets` leaves out doublets whose pole lies above it. A unit test holds the case.

## The first model faults were not caught

The second circuit fault must move a figure of the model and fail a locked row through the model bench. Four slips were tried in a copy of the project, with the model bench at the five corners.

| slip | worst bandwidth error, % | result |
| --- | --- | --- |
| Cf's lower plate on VSS | 1.3 | the model followed, and its 0.1% settling rose to 118.6 ns at fast |
| the same, aimed at model_settling | | a stretch row gates nothing, so the faults check judged nothing |
| the replica's load on VB1 at the top | 6.1 (slow_cold) | not caught |
| VB1 and VB3 swapped at the amplifier | 9.0 (slow_cold) | not caught |
| Rf drawn at a tenth of its length | 18.8 (slow_lowrc) | caught by model_bandwidth |

The model follows every slip that keeps the loop's structure, because it is fitted to the same blocks. The last slip breaks one of its approximations, the open-loop gain taken with Rf's far end at AC ground, so the model parts from the transistors. It stands as tests/faults/feedback_resistor_short.patch.

## The model's fit on the schematic core

Run with `--schematic` at tt, the model bench's fit of the consolidated form lands in another minimum (a3 of 0.1, p11 of 6.5 MHz, 2.3% error), because the schematic's open-loop response also shows a doublet near 85 kHz that the extracted core's does not. The bandwidth still agrees within 1.7%. The configuration simulates the extracted core, where every fit is below 0.9% error, so the start of the fit was left as it is.

## The drawn sizes against the sizing tool

`make sizing` at tt on the schematic puts P22 5.2% and P11 6.6% above their zeros at the drawn sizes, just outside its 5% criterion. It closes both with M2L 0.7% and M1L 3.9% wider. The drawn sizes were kept, for the reasons given in the design description.

## Margin over the locked rows

The project's own margin rows ask for about 10% in hand on every locked row at every corner, and for the bandwidth and peaking rows with the photodiode and the next stage each at 0.8 and 1.2 pF. Five of them miss on the drawn front end, and four attempts did not close them. Each attempt was a scratch copy of the netlists run with `signoff sim` at the five corners (the ac bench with and without the load sweep, noise, loop, openloop, and supply at tt). Attempts on the core's sizes ran its schematic, which gives about 2 MHz more bandwidth at slow than its extraction.

| attempt | change | bandwidth at slow, MHz | worst peaking, dB | noise at slow_lowrc, nA | gain at slow_lowrc, dB | worst phase margin, deg | supply at tt, mA | worst peaking with 1.2 pF on IN and OUT, dB |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| landed | Cf of 11.1 um side, extracted core | 61.5 | 0.87 | 23.5 | 61.4 | 53.6 | 0.940 | 1.55 |
| 1a | Cf of 10.5 um side | 65.2 | 1.10 | 23.9 | 61.4 | 50.6 | 0.940 | 2.13 |
| 1b | Cf of 10.0 um side | 68.3 | 1.45 | 24.2 | 61.4 | 48.0 | 0.940 | 2.72 |
| 2 | 1b with M1F at 32 units and M1L at 48 fingers (14% more output-stage current), schematic core | 68.9 | 0.98 | 23.8 | 61.9 | 53.7 | 1.063 | 1.86 |
| 3a | 1b with the input unit at 0.35 um, schematic core | 70.0 | 1.18 | 23.1 | 60.6 | 50.2 | 0.941 | 2.40 |
| 3b | 1a with the input unit at 0.35 um, schematic core | 66.6 | 0.89 | 22.8 | 60.6 | 52.8 | 0.941 | 1.83 |
| 3c | 2 and 3a together, schematic core | 67.5 | 0.75 | 22.4 | 60.8 | 56.8 | 1.064 | 1.51 |
| 4 | 3b with MFD and M2L at 0.6 um and C2 at 23.7 um side, schematic core | 68.7 | 1.05 | 23.6 | 60.7 | 49.6 | 0.937 | 2.11 |

The bandwidth at slow is capped by the Rf Cf pole with worst-case passives, so only a smaller Cf raises it, and the same Cf then under-damps the corners with best-case passives (slow_lowrc and fast). Output-stage current damps them again (attempt 2), but 14% of it costs 120 uA at tt, where the supply row already sits at 0.94 mA. The shorter input unit (attempt 3) takes gate capacitance off IN, which buys noise and phase margin, but it lowers the open-loop gain by 0.8 dB, since the unit's own output conductance sets both stage 3's gain and OUT's resistance, and it pushes the openloop phase at slow to -73.1 degrees, outside the order_reduction window. Longer devices at N2 (attempt 4) gave only 0.15 dB, because N2's resistance is set by M2 and the trim legs more than by M2L. Only attempt 3c met the bandwidth, peaking and noise margins together, and it misses the supply margin by 12% and the gain margin by 2.2 dB.

The loads rows fail on the same trade. With 1.2 pF on both IN and OUT the crossover falls (90 to 80 MHz at tt) to where the output doublet's lag is largest at fast (-99 degrees at 60 to 100 MHz) and where the GBW is lowest at slow_lowrc (about 380 MHz), and with 0.8 pF on OUT and 1.2 pF on IN the bandwidth at slow falls to 58.6 MHz. The open-loop gain margin needs 1.6 dB more at slow_lowrc, where the gain rests on the short input unit's own output conductance in stage 3 and at OUT. The design therefore keeps its sizes, and Cf is set from the extraction of the drawn front end (see the design description). The five rows stand in signoff/pending with the figures of the drawn front end.

## The headroom bench read the schematics in place of signoff's netlist

Once all four blocks were drawn, the headroom bench, which read the schematics of the core and kept signoff's netlist for the bias block alone, had no schematic left to take from signoff. Including the schematics in place of the netlist was refused by signoff ("the command of bench headroom never read $SIGNOFF_NETLIST, so its figures are not this circuit's"), which is right, since the figures would then not be those of the circuit under test.
The bench now reads signoff's netlist of all four blocks, and amita.extracted expands each device that the deck names into its fingers in the extracted netlist, matched by model, gate, drain and source nets and length, with the finger count checked against the schematic. PSP reports Vds and Vdsat after its own drain and source swap, so a finger extracted the other way round gives the same margin (checked on one swapped and one plain finger of M2 at tt: 0.428 V and 0.226 V for both).

## The replica's capacitor broke the MIM area rule

One cap_cmim of 81 um by 81 um exceeds the kit's largest MIM (rule MIM.g, 5625 um2). The replica's 10 pF is now two plates of 81 um by 40.5 um, written as two instances in the schematic, since LVS merges parallel capacitors by adding area and perimeter and two plates never match one square.

## The model fault patched a schematic that no bench reads

The fault that draws Rf too short patched the schematic of the feedback network. Once the network is drawn, every bench simulates its extraction, so the patch would have changed nothing. At a tenth of its length Rf is also shorter than Cf, which the layout script refuses. The fault now draws Rf ten times as wide (about 1 kOhm) in layout/amita_fb.py and redraws the layout, and the model bench still parts from the transistors by 21.8% at slow_lowrc and 11.9% at slow (scratch copy, `signoff sim` of the model bench).

## The model's fit at tt on the fully extracted front end

With all four blocks extracted, the model bench's fit at tt lands in another minimum (a3 of 0.37, p22 of 0.31 MHz), while the other corners stay physical (`signoff run signoff/amita.toml` on commit 3e6f54e). The P22 doublet nearly cancels at tt (1.52 MHz against 1.49 MHz in the sizing tool's general fit), so the open-loop response alone cannot place it. Starting the fit from the physical values of the core-only extraction gave the same minimum, and bounding every stage gain at 1 or more (scipy's trf method) only pinned a3 at 1, so both were left out. The bandwidth still agrees within 1.32% at tt, but the noise fit there misses OUT's density by up to 48% at single frequencies, and the model's noise at tt is 19.6 nA against the transistors' 18.4 nA. The model_bandwidth row is met, and the case is left open in the design description.

## The integrator's gain was set by the NMOS pair's output resistance

The servo's first integrator, a 10 by 20 um NMOS pair into a PMOS mirror at 2.6 nA a side, had a DC gain of about 80, so the residual offset moved 3 mV between dark and 50 uA while the integrator's output moved 0.24 V (scratch decks of the schematic at tt).
The kit's long lv NMOS has an Early voltage of about 3 V at L = 20 um in weak inversion, from its halo implants, and stacking two devices only doubled it.
The pair is now self-cascoded, 2 by 100 um under 8 by 1 um, with an Early voltage of 45 to 70 V, and the residual offset moves 0.2 mV at tt between dark and 50 uA.

## Gate current of the integrator's mirror offset the servo

A PMOS mirror of 1 by 100 um at 1.5 nA sits at 0.38 V of Vsg, and each device draws about 20 pA of gate current (35 pA at fast) from the mirror's diode node, which left -0.65 mV of offset at tt.
The mirror is now 3 by 33 um, where the same current needs less Vsg and the gate current falls to about 3 pA.

## Junction leakage of wide PMOS drains at 125 C

At slow a 10 um wide PMOS drain leaks about 0.57 nA into its well, and the leakage follows the drain voltage like a 3 V Early voltage, against an integrator that runs on 1 to 5 nA.
The integrator's devices are 2 and 3 um wide, and the mirror's diode and output, drawn alike, leak alike.

## The regulation loop's noise reached IN

The regulated source holds S at VI plus a fixed shift, so the regulation amplifier's input noise reaches IN as v_n / RS within the loop's bandwidth, which must stay a few times above the servo's own crossover near 1 kHz.
The first regulation amplifier, with small devices and 400 um2 of accumulation capacitance on G, gave 27 nA of input noise at dark at tt, against 18.4 nA with the servo off (scratch decks of the schematic).
Large regulation devices, a filtered cascode line and 900 um2 on G (about 2.7 pF in accumulation) brought it to 19.5 nA. More capacitance on G gave little more (24.1 and 24.0 nA at slow_lowrc for 1,600 and 2,500 um2) and cost the servo's phase margin (61 to 51 and 43 degrees).

## The regulation amplifier ran out of room near VDD

At dark S sits about 10 mV under VDD, and a regulation pair of equal devices put VI within 130 mV of VDD, where the integrator's PMOS mirror leaves saturation and the residual offset grows.
MQ is now a narrow, long device against a wide MQR, so VI sits about 0.15 V under S. A larger shift put VI under the integrator's own headroom at 50 uA and slow (5.5 mV of residual offset there), so the shift is a compromise.

## Mirrors of unequal length drifted over the corners

The Widlar cell's reference, one 1 by 16 um NMOS against the bias block's 2 by 2 um diode, carried 30% more at slow_cold than at tt, and the boost pairs' devices of 0.5 and 2 um fingers set an integrator tail that moved fivefold over the corners.
The reference is now five 1 by 2 um units in series, and every mirror and offset pair uses equal lengths and equal finger widths.

## The operating point at slow_cold with 50 uA was wrong

With ALC high and 50 uA at slow_cold, ngspice's dynamic gmin stepping failed, and its fallback returned an operating point that breaks Kirchhoff's current law at the regulation amplifier's cascode line, with OUT 0.5 V above REF. A transient from dark at the same corner recovered normally.
Every configuration now runs with itl1=1000, and the operating point converges at every corner.

## The standing sink leaked at 125 C

A 2 by 2 um NMOS with its gate at VSS leaks 5 nA at slow, enough to break the plan's budget of 1 nA on IN with ALC low.
The sink has a switch in series at its source, off with ALC low, and leaks 0.16 nA. The source MS, which must carry 55 uA, still leaks about 2.9 nA at slow with its gate at VDD (scratch deck of the extracted servo), which is noted in the datasheet.

## The servo's capacitance on OUT broke the peaking margin

The prefilter's 1.2 MOhm drawn as one rhigh piece of 400 um put about 18 fF on OUT, since the kit's model lumps half of a resistor's capacitance at each end, and peaking at slow_lowrc rose 0.03 dB. Drawn as eight pieces of 50 um, the resistor adds 0.013 dB.
With the servo drawn and present but off, peaking_margin still rose from 0.87 to 0.905 dB on the extracted blocks (`signoff run signoff/amita.toml` of the working tree). Cf grew by 1% (side 11.13 um), which gives 0.883 dB at slow_lowrc and 60.9 MHz at slow.

## Noise with the servo on at slow_lowrc

With ALC high at dark the input noise at slow_lowrc is 25.22 nA against the specification's 25 nA, on the extracted blocks (`signoff run signoff/amita.toml` of the working tree). The row stands in signoff/pending.
A scratch deck of the schematic split the servo's share by frequency. Above 1 MHz it adds a flat 0.9 pA/rtHz, the shot-like noise of the 1.75 uA that MS carries at dark (the 1.55 uA sink and the photodiode's 0.3 uA of dark current at 125 C) and of the sink itself, about 7 nA over the band. From 10 to 100 kHz the regulation loop and the integrator add about 2.4 nA more. On the 23.7 nA of the front end with the servo off, a servo with a noiseless regulation loop would still give about 24.7 nA.

The scratch deck integrates 20 points a decade and reads about 0.8 nA under the noise bench (22.8 against 23.6 nA with the servo off on the schematic), so each attempt gives the figure it was measured with.

| attempt | change | scratch deck, nA | noise bench, schematic, nA | noise bench, extracted, nA | cost |
| --- | --- | --- | --- | --- | --- |
| 1 | larger regulation devices, filtered cascode line, 900 um2 on G, sink at 1.45 uA in strong inversion | 24.29 | 25.13 | | |
| 2 | attempt 1 with 1,600 and then 2,500 um2 on G | 24.08 and 24.03 | | | servo phase margin 51 and 43 degrees |
| 3 | attempt 1 with RS from 5.2 to 6.5 kOhm and Cf 1% larger | | 25.05 | 25.22 | sink back at 1.55 uA to keep 1.4 uA at every corner |

RS at 6.5 kOhm brought the noise with 50 uA cancelled from 30.58 to 29.3 nA, within its own row, and the sink's bound of 1.4 uA (three sigma of the dark offset) sets the standing current whose shot noise remains.
The shot noise of a source at a few microamperes falls below 2qI only with a degeneration drop well above n UT, which 1.75 uA across 6.5 kOhm (11 mV) does not give. A larger RS would take the room MS needs at 55 uA and slow_cold, where G already sits at 0.11 V (scratch deck of the schematic).

## The servo's prefilter carried the open loop's swing into the model's REF

With the servo present, the model bench's block deck measured REF's noise with the amplifier open and its OUT swinging about 2,000 times IN, and the servo's prefilter (2.4 MOhm and 2.4 pF between OUT and REF) carried that swing into REF. The fitted REF noise rose, and the model's input noise read 47.7 nA at fast against the transistors' 16.5 nA (CI run of commit 672eb3b, where no row gates it).
In the block deck the servo's REF pin now sits on a node joined to REF at DC through 1 MH and held at AC ground, and the model's noise is 17.4 nA against 16.5 nA at fast again (`signoff sim` of the model bench).

## A CAL edge during a calibration broke the phases

The first logic restarted a calibration on any synchronised CAL edge. An edge that landed while the integrators were connected raised az and dropped integ on the same clock edge, and flip could change while integ was still high. The logic testbench's slope model flagged both ("integ fell with no y1 sample", "flip changed between y1 and y2").
A CAL edge during a calibration is now held and acts at the end of the current half-period, where az is high and integ low in every half. An edge while idle still starts at once, so a restart waits at most 480 ns.

## Holding the servo by cutting the integrator's tail

Pulling the tail's gate to VSS stopped the integrator's pair at once, but the mirror's output device kept sourcing about 1.35 nA from the charge left on its gate, and VI rose 1.35 mV in 20 us at tt (scratch deck of the schematic).
The hold now shorts the prefilter's two outputs OF and RF, so the pair and the mirror stay balanced and no net current reaches VI. VI then moves by -19 to +11 uV over 20 us at dark.

## Parking the servo's integrator in power-down

VI must rest within about 30 mV of its dark level while the IP is powered down, so that the servo settles within 1 ms of a wake with ALC high. A PMOS source follower in its own well, at 3 to 30 nA, gave the park level, but its drain-to-well leakage took over at 125 C and moved the level 0.45 to 0.7 V too far at slow. An NMOS pair into a PMOS mirror replaced it. Its first version left a node floating and drew about 1 uA with ALC low, and a shared power-down switch and a pull-up of the reference chain fixed both. Drawn as 24 fingers of 3 um instead of 6 of 12 um, the pair's weak-inversion step moved by -33 mV and the extracted wake at slow_cold took 1.25 ms. A narrower mirror input device brought the worst corner back to 0.62 ms.

## The servo's and the bias block's new columns collided in the macro

The servo's port spine gained four columns and the bias block's three. The servo's PD column then landed on the bias block's VNS column at the bus, and LVS of the macro reported PD shorted to VNS, with an M3.b spacing error beside it. The servo moved 3.2 um left, which adds 3.2 um to its IN wire.

## The calibration's integrators lost the falling half

In the first slope block the integrators' switches opened in about 0.1 ns, and the charge left on Ci depended on the tracking resistance of OUT against REF, so the transfers of the falling half went missing. At slow_cold the symmetric RC edges were then too slow for AZ to close within its three clocks, which left +290 uV a half. The switch drivers now close fast and open in about 10 ns (scratch decks of the slope block with a programmed OUT).

## The calibration's comparator read 1 every time

A StrongARM latch placed on the integrators' outputs kicked about 10 mV back onto those high-impedance nodes and flipped every decision. A static preamplifier then loaded OI1 and OI2 unequally, a -60 uV offset in their difference. The comparator is now a cascoded PMOS pair into replica-balanced stages, and a latch that follows while STROBE is high. A static offset of about 20 to 60 uV remains in nominal runs, so it still reads high for a tail of -0.02% of the step at two periods a bit.

## The slope block's bias and latch at power-up

The park switch kicked the integrators' common-mode line VCM and left 50 uV/ns of drift at y1, so VPK now has a leg of its own. The operating point found the output latch metastable and drawing 40 uA, so the latch is reset while ACTIVE is low. The half-finger tap of the IBIAS reference gave 17% less current at slow_cold through the narrow-width effect, so the tap is a whole finger.

## The servo's prefilter left a tail on every step

The step bench at every trim code and the five corners on commit 70c5ab7 (the sweep of `make trim`, outside CI) gave positive 30 ns tails at every code and corner, +0.068% rise and +0.032% fall at tt at code 4, against +0.0006% and +0.0016% before the servo. The best code sat at the end of the range at four corners.
Scratch runs of the step bench at tt took the servo's parts away one at a time. Without the standing sink or the source MS the tails stayed, and with the prefilter's OUT-side chain moved from OUT to REF they fell to +0.0017% and +0.0031%. The chain's distributed RC (eight 150 kOhm rhigh pieces into 2.4 pF) draws a current from OUT that decays over microseconds, and the loop's output impedance, which rises with frequency, turns it into a slow error on OUT. The same load made the 10 uA step on 15 uA of DC photocurrent settle in 85 ns at slow_cold, the cause of the DC input range that fell from 20 to 10 uA with the servo.
A pair of transmission gates now puts the chain's input on OUT only while the servo runs, and on REF otherwise. With ALC low the 30 ns tails at tt are -0.025% and -0.023% at code 4 (the calibration's idle parts now load the loop as well), the step on 15 uA settles in 21.8 ns at slow_cold, and bandwidth at slow and peaking at slow_lowrc move from 60.78 to 60.97 MHz and from 0.877 to 0.886 dB (`signoff sim` of the extracted blocks). With ALC high the tail remains, +0.057% and +0.019% at tt on 50 uA.

## The calibration's idle parts and the servo's new wiring broke the peaking margin

With the calibration present and idle (about 6 fF on OUT and 3 fF on IN from the sink and the slope block's open switches), the servo's prefilter gates and the servo's IN-OUT wiring moved apart, the peaking at slow_lowrc rose from 0.88 to 0.911 dB, past the project's 0.9 dB margin row (`signoff sim` of the ac bench on the extracted blocks). Cf's side grew from 11.13 to 11.18 um, and the same run gives 0.891 dB at slow_lowrc and 60.67 MHz at slow.

## The held servo joined OUT to REF

On transistors at tt with ALC high and 20 uA, the calibration read a negative tail at code 4 where the step bench shows +0.06% (calibration bench, `signoff sim` on the schematic blocks). The hold shorted OF to RF while the prefilter's input stayed on OUT, so OUT and REF were joined through both 1.2 MOhm chains, and every 100 mV calibration edge moved REF with its own sign by about 72 uV a half-period (scratch deck of the schematic servo with HOLD high).
The prefilter's gates now follow RUN, EN and not HOLD, so the chain's input goes to REF whenever the servo is off or held. The layout then showed 4 fF of wiring between OUT and the chain's input, which still pushed REF by 37 uV at each edge. The OUT, RUN and chain tracks were reordered, and REF now moves by 0.2 uV a half-period with a 4.5 uV glitch at each edge (extracted servo). The same coupling had loaded OUT with ALC low, so the 30 ns tails at tt fell from -0.025% to -0.003% of the step.

## Operating points failed in a few mismatch samples

In the clean-clone CI run of commit da58cab the operating point failed in samples 16 and 18 of settling_mismatch and in the model bench's block deck at fast, with singular-matrix warnings at nodes inside the servo's prefilter chain, which hangs between two gates, and ngspice's transient fallback failed too. The configuration now sets gshunt to 1e-12 (1 TOhm from every node to ground). With it all 20 samples converge (worst settling 17.7 ns at sample 14) and the model bench at fast gives 1.21%, while the step's 30 ns tails at tt move by under 0.001% of the step (`signoff sim` of the same clone).

## The model bench called a helper that no longer existed

The clean-clone CI run of commit 1efc3f6 exited 2 after 3,202 s. The model bench stopped at every corner with a NameError: its closed-loop deck still called a netlist helper that an earlier commit had moved into amita.deck. model_bandwidth and model_settling therefore gave no value, and the fault feedback_resistor_short could not be caught, since its row failed without the fault too. The deck now takes the netlist from amita.deck, and a unit test builds the deck from the sign-off environment (tests/test_deck.py). `signoff sim` of the model bench at tt gives 1.36% and 21.8 ns.

## The calibration's first bit was read before VCM had settled

On transistors with ALC low the first bit read a positive tail at code 4 at every corner, also at slow, where the step bench gives -0.08% and -0.14% there. Scratch runs of the calibration deck at slow saved the slope block's lines: the integrators' reference VCM comes up from power-down through its diode onto about 1 pF and was 0.3355 V at the first counted period, still 2 mV short of its 0.3376 V, which it reaches after about 2 us. OI1 - OI2 at the first strobe read +0.002 mV where the later bits read -0.09 to -0.10 mV. With four settling periods before every bit (SETTLE of 4) the same deck read -0.072 mV at the first strobe, and the search went 4, 2, 1 to code 0.
The logic now has a warm-up of WARM = 3 periods ahead of the first bit's settling period, in which the sink toggles and the integrators stay in auto-zero. It adds 2.9 us to a calibration of 27.7 ms. `signoff sim` of the calibration bench at slow then gives trial codes 4, 2, 1 and code 0 with ALC low, the code with the smallest tail at slow, and excess -0.027% of the step. The clean-clone CI run of commit 6b69ec9 gives the same at slow. At tt, where every code's tail lies within 0.02%, it still picks 6 where 3 is best, which fits the comparator's static offset (signoff/pending, with the slope block).

## CI took 53 minutes

The clean-clone CI runs of commits da58cab and 1efc3f6 took 3,214 and 3,202 s, against the 30 minutes that the issue allows. The amita configuration's spec check alone took 3,110 s, 20,000 s of simulation over eight workers: the calibration bench 9,000 s and the step bench 7,900 s. The step bench's transient sat at its 20 ps time-step ceiling over the whole 800 ns, 40,000 points, and spent 88% of its time loading the matrix. At tt a ceiling of 100 ps moved the 30 ns tails by under 0.0001% of the step and the settling time by 0.001 ns, and took 49 s instead of 254 s; the step bench and, through it, the calibration bench's three step runs now use it. KLU in place of the default sparse solver saved only 10%, and a 1 ns ceiling in the calibration's own transient moved OI1 - OI2 at the strobes by 3 uV, about 0.004% of the step in tail, for a third less time, so neither was taken. The clean-clone CI run of commit 6b69ec9, with the warm-up's longer calibration transient as well, then exited 0 after 1,395 s, 1,229 s of it in the models configuration's spec check.

## The trim summary did not read the mismatch samples

The first whole `make trim` (tree of commit 9ff5274) ran every corner and all ten samples, then stopped in its summary: amita.trim expected a sample's run folder to be named with the sample ahead of the code, while `signoff sim` names it tt_trim_0.0_sample_1. The pattern now reads the name as `signoff sim` writes it, a unit test holds that name, and the summary of the same runs is in the design description's Trim section.

## The power-on reset missed every supply ramp slower than a few microseconds

The first reset held RD at VDD through a 0.2 pF cap_cmim to VDD and let MNR, a 70 nA copy of the IBIAS mirror, discharge it. CR holds RD only while CR dVDD/dt exceeds MNR's current, which is a ramp of 1.2 V in under about 3 us. The startup bench ramps the supply in 1 us, so no bench saw it. The reset bench (bench/reset.spice, the whole top with the five blocks extracted) was added first. On that design `signoff sim` of it at the five corners gave no time at all with RST above VDD/2 while the supply was above 0.7 of its value, on 20 us and 1 ms ramps with the bench current present from the start or ramped with the supply, and 0.20 us at fast on the 1 us ramp. The logic then starts unreset, and on silicon its flops can leave the sink on or a random code on the trim leg.

The reset now charges a cap_cmim RC to VSS from a mirror of a reference stack (MPR, MNG and MNR), so RC starts at VSS on any ramp and charges only once the supply carries the stack. An inverter RD compares RC with about half the supply, and RST is RD or PD. Three scratch versions failed before it, each run with the bias and replica schematics, the core and the feedback network, over ramps of 1 us and 1 ms at the five corners and at ff, 125 C (1.32 and 1.08 V):

| version | what failed | cause |
| --- | --- | --- |
| keeper PMOS MK on RC, gate on RD | RST never rose on the 1 ms ramp at any corner | below 0.3 V of supply the inverter's NMOS leaked more than its PMOS, so RD lagged VDD, MK conducted and latched RC high |
| no keeper, mirror of 0.15 by 10 um against 1.5 by 1 um, MNR 0.15 by 4 um | 26 us to 0.52 ms from the supply to release over the corners, so the 1 ms ramp failed at four corners | the mirror ratios of unequal widths and lengths moved the charging current from 0.5 to 6.8 nA |
| every mirror device 0.5 um wide, threshold near VDD/2, a feedback mirror switched by RST | the five corners held, but at ff and 125 C the 1 ms ramp failed with the bench current present | the stack conducted from 0.3 V there, the feedback switch charged RC while RST was still low at low supply, and the inverter's 3 um2 of gate leaked 1 nA into RC |

The fourth version dropped the feedback, shrank the inverter's gates to 0.45 um2 in all and lengthened MNG to 16 um, so that the stack needs more supply at 125 C. It held every ramp, but in the clean-clone CI run of commit f4891da the calibration bench's step run at fast with ALC high on 20 uA, code 2, lost its operating point (gmin and source stepping and the transient fallback all failed), which the landed design had found. RC, charged by 1.4 nA, is barely defined at DC. Tying RC to VDD, or a 16 times stronger MPC, let the same deck converge. A keeper of sixteen mirror units switched by RD latched at ff and 125 C at a supply under 0.2 V, where RD stays low, and the same keeper switched by RST put a nearly floating node between the mirror and the switch, on which the reset bench's 20 us ramp at slow_cold stopped with a time step too small. The landed version holds RC at VDD with MSH, a long PMOS from VDD switched by RST, which follows the supply while it is low. It costs the 1 ms ramp at ff and 125 C about 85 us of its 200 us margin, through MSH's leakage.

In scratch runs of the schematic RST then stays high for 0.6 to 0.8 ms after a 1 us ramp, and at least 71 us of the 1 ms ramp lies above 0.7 of the supply with RST high (at ff, 1.08 V and 125 C). With the drawn block extracted, `signoff sim` of the reset bench at the five corners gives 373 to 797 us of RST high above 0.7 of the supply, and RST falls 73 to 796 us after the ramp's end. The step run that had failed converges at every code, and the startup, wake and modes benches give the same figures as before.

## Peaking and noise at ff, 1.32 V and 125 C with best-case passives

The locked corners never combine fast transistors, best-case Rf and Cf, 125 C and a supply above 1.08 V. There the loop is the least damped of all, and `signoff sim` of the ac and noise benches on the five extracted blocks gives 1.109 dB of peaking and 25.09 nA of noise, against 1 dB and 25 nA. The rows peaking_fast_hot and noise_fast_hot now run there, at the fast corner heated to 125 C. On the schematic the same corner peaks by 0.90 dB at 1.08 V against 1.02 dB at 1.32 V. At 1.32 V the PMOS mirrors' outputs sit at a larger drain voltage than their diodes, so M1N carries 30% and the fast feed 17% more current than at 1.08 V (operating point of the schematic). The nested zero then moves up 22% against 8% for OUT's pole, and the amplifier's phase at the 82 MHz crossover falls from -82 to -86 degrees. No held code repairs it (codes 0 to 7 give 1.12 to 1.14 dB). The noise follows the peaking near 60 MHz and best-case Rf's own current noise at 125 C.

Every lever trades against the bandwidth at slow (60.7 MHz on the extraction, about 2 MHz under the schematic's 62.6 MHz), the peaking margin at slow_lowrc (0.89 dB against 0.9), the order reduction's -75 degrees at slow and slow_lowrc, and the supply margin at tt (0.940 mA against 0.95). Three attempts, each a scratch copy run with `signoff sim` of the ac, noise, openloop, loop and supply benches at the five corners and at ff, 1.32 V and 125 C on the schematic blocks (base: 1.021 dB and 24.65 nA there):

| attempt | change | ff, 125 C: peaking, dB / noise, nA | what broke |
| --- | --- | --- | --- |
| 1 | Cf of 11.4 um side in place of 11.18 | 0.906 / 24.49 | bandwidth at slow 61.2 MHz, 1.45 MHz down, so about 59.2 MHz on the extraction |
| 2 | 1 with M1N's share (MN1) 20% higher, to win the bandwidth back | 0.942 / 24.85 | supply at tt 0.985 mA, and peaking at slow_lowrc 0.865 dB, 0.04 dB up, past the peaking margin on the extraction |
| 3 | a third of the input unit's current from a Widlar cell on rppd, so that it rises with temperature and with best-case passives (each corner's MN3 scaled to the cell's own figures: 14% more at ff, 125 C and at slow_lowrc, 6% at slow, 4% less at fast, 9% at slow_cold) | 0.821 / 23.66 | highest open-loop phase -74.5 degrees at slow and -74.8 at slow_lowrc, past the order_reduction row's -75, and 1 dB of open-loop gain at slow_lowrc |

Longer NMOS mirrors in the bias block (4 um) and a longer M1L (2 um) gave 1.041 and 1.048 dB, and a larger C2 0.938 dB with 2.3 MHz less bandwidth at slow. The unit current uniformly 10% higher gives 0.875 dB and 23.93 nA, but 55 uA more at tt. slow, where the bandwidth binds, differs from slow_lowrc, where the damping binds, only in its passives, and ff at 125 C has the same best-case passives as slow_lowrc. In scratch decks with MN3 11% larger at the three corners with best-case passives and 10% smaller at the two with worst-case ones, every row of the ac, noise, openloop, loop and step benches holds on the schematic, with 0.861 dB and 23.86 nA at ff, 1.32 V and 125 C, 63.3 MHz at slow and -75.5 degrees at slow_lowrc. Such a current is a fixed voltage over an rppd, and it needs a reference that does not move with temperature, which the IP does not have, since every one of its voltages is a gate voltage or a share of the supply. So the design keeps its sizes, and peaking_fast_hot and noise_fast_hot stand in signoff/pending with the landed figures.

## CI took 59 minutes after the reset bench was added

The clean-clone CI run of commit f4891da took 3,566 s. signoff starts runs in the order of the rows, and the calibration's rows stood last, so its ten runs started 19 minutes in, once every other bench was done, and ran 14 to 20 minutes each while sharing the machine. The reset bench itself added 30 runs of 40 to 50 s. With the calibration's rows first among the project's own, the clean-clone CI run of commit 9759020 took 2,359 s, of which the models configuration's spec check took 2,088 s. That is still above the 30 minutes that CI aims at, and the calibration bench's runs set it. The same step deck alone took 66 s on this machine, against the 49 s recorded above for commit 9ff5274.
