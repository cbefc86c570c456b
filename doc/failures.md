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

## Open: open-loop gain at the slow corners

The openloop bench gives 52.7 dB at slow and 52.4 dB at slow_lowrc against 60 dB.
An operating-point print at slow shows M3L with 0.9 V of source-gate drive at 1.08 V and 125 C, 36 mV inside saturation, so its output conductance rises from 0.40 uS at tt to 2.81 uS and stage 3's gain halves.
This is not fixed yet. The row stands in signoff/pending until the corners are closed.

## Open: peaking and phase margin when cold

The ac bench gives 1.41 dB of peaking at fast and 1.03 dB at slow_cold, and the loop bench gives 42.4 degrees of margin at fast.
The plan expected the least damped loop at slow_lowrc, which gives only 0.10 dB here. The loop is least damped at -40 C, where the amplifier is fastest against the passives.
Cf and the doublets are not tuned for the cold corners yet. Both rows stand in signoff/pending.

## Open: bandwidth at slow

The ac bench gives 51.4 MHz at slow against 60 MHz, with worst-case Rf and Cf and the slowest amplifier. The row stands in signoff/pending.
