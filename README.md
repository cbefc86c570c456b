# AMITA photodiode front end

AMITA is a transimpedance front end for the photodiode of an industrial light-curtain and optical-encoder receiver, on IHP SG13G2 with sg13_lv MOS at 1.2 V.
A 10 kOhm rppd resistor with a 0.23 pF cap_cmim closes a shunt-feedback loop around a three-stage multipath order-reduction amplifier.
The amplifier has no compensation capacitor. Its stages feed forward so that each zero cancels a pole, which leaves one dominant pole and the gain of three stages without stacked devices.
The output is read against REF, a replica of the input stage.

```
                 +----------[ Rf || Cf ]------------+
                 |                                  |
   photodiode    |   +-------------------------+    |
   (bench) ------+-->| IN  amita_amp       OUT |----+----> OUT (1 pF next stage)
                     +-------------------------+
                          ^ VB1   ^ VB3   ^ N2 (trim leg)
   IBIAS ------> [ amita_bias ] --+-------+
   TRIM[2:0] --->      ^ REF
                       |
                 [ amita_replica ] <-- VB3 -----------------> REF (1 pF next stage)
```

## Results

The figures below come from `signoff run signoff/amita.toml` on the schematic with estimated wire loads, at trim code 4 (TRIM2 high). No layout is drawn yet. Limits are the specification's. A row marked pending stands in signoff/pending with its reason.

| row | limit | tt | worst | worst at | status |
| --- | --- | --- | --- | --- | --- |
| transimpedance at 1 MHz | 77 to 83 dBOhm | 79.96 | 78.98 | fast | met |
| bandwidth | at least 60 MHz | 82.9 | 51.4 | slow | pending |
| peaking | at most 1 dB | 0.17 | 1.41 | fast | pending |
| input noise, 10 kHz to 60 MHz | at most 25 nA | 19.8 | 22.2 | slow_cold | met |
| open-loop DC gain | at least 60 dB | 66.7 | 52.4 | slow_lowrc | pending |
| settling to 1% | at most 30 ns | 14.0 | 24.4 | slow_cold | met |
| supply current | at most 1.0 mA at tt | 0.785 | | tt | met |
| phase margin | at least 45 deg | 61.7 | 42.4 | fast | pending |
| start-up | at most 20 us | 7.8 | 9.8 | slow | met |
| function, whole circuit from IBIAS | 77 to 83 dBOhm | 79.96 | 78.98 | fast | met |
| settling over 20 mismatch samples | at most 30 ns | | 16.1 | tt sample 16 | met |
| open-loop gain over 20 mismatch samples | at least 60 dB | | 64.6 | tt sample 16 | met |
| open-loop gain at slow_cold (stretch) | at least 66 dB | | 71.2 | slow_cold | met |
| model bandwidth against transistors | within 10% | | | | pending, no model yet |
| settling to 0.1% on the model (stretch) | at most 100 ns | | | | not measured, no model yet |

The corners are those of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, 125 C, worst-case passives), slow_cold (ss, 1.08 V, -40 C), fast (ff, 1.32 V, -40 C, best-case passives) and slow_lowrc (ss, 1.08 V, 125 C, best-case Rf and Cf).

## Running it

The project needs the `signoff` command of this machine, ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off, and only SIGNOFF PASS on the last line of its output is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

```
make sim     # the whole circuit at typical, from the bench current (pulse bench, tt)
make test    # signoff run, whole, on every configuration in signoff/
```

`.ci/run` installs the Debian packages that the run uses (make, patch), prints signoff/pending and calls `make test`. There are no unit tests yet, since the project has no Python code so far. A whole `.ci/run` on a clean clone took 48 s on 8 cores.
While designing, one bench at one corner is run with `signoff sim signoff/amita.toml BENCH --corner tt`.

## Ports

| port | kind | level | use |
| --- | --- | --- | --- |
| IN | analog input | about 0.49 V at tt | photodiode cathode, photocurrent is drawn out of it |
| OUT | analog output | REF plus 10 mV per uA | output voltage, read against REF |
| REF | analog output | the quiescent level of IN | replica reference for the next stage |
| IBIAS | current input | 10 uA into the pin | bench bias current |
| TRIM0, TRIM1, TRIM2 | static logic | VSS or VDD | trim code, TRIM2 the most significant bit |
| VDD, VSS | supply | 1.08 to 1.32 V | one supply |

## Files

| folder | contents |
| --- | --- |
| spice/ | one block a file: amita_amp, amita_fb, amita_bias, amita_replica, and the top amita |
| bench/ | plain ngspice decks, one a bench, and the photodiode bench model |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | the design description, the design review table and the design failures |

The benches share bench/fixture.spice. It feeds the circuit from {vdd}, drives IBIAS from 10 uA with 10 MOhm in parallel and the TRIM pins through 1 kOhm at code 4, and loads OUT and REF with 1 pF each. Every deck drives IN from the photodiode bench model with 1 ns edges.
The startup deck ramps the supply, the bench current and the TRIM2 drive itself.
The openloop and loop benches wire the four blocks themselves so that they can open the loop. The openloop bench closes it at DC through a 1 MH inductor, and the loop bench inserts its injection sources between amita_fb and the amplifier's input.
There is no logic block in AMITA. The TRIM pins are static and drive three inverters in the bias block.
