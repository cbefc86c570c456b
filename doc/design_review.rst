Design review of the AMITA plan
===============================

The plan was reviewed before design work by hand calculation of concrete failing cases.
Each row gives the case, how bad it is, what changed, and the bench or run that now covers it.
Rows 1 to 7 come from the first round. Row 8 comes from a second reading of the plan against the specification.
Rows 9 to 13 come from a review of the rules for the corners, and rows 14 to 18 from measurements of the first cut away from typical.
Rows 19 to 23 come from the review of the plan's later steps, the ambient-light servo with power-down and the dipole calibration mode, and rows 24 to 28 from the review of the resized calibration mode.
Rows 29 to 36 are failing cases met while the servo and power-down were designed, each measured on a scratch deck of the schematic before its fix.
Rows 37 to 40 come from running the landed servo and power-down outside CI and from a first trial of d_cosim. Rows 41 to 48 of that review cover the four-stage core and the differential version, which are not built, and are not listed here.
Rows 49 to 54 are failing cases met while the calibration was built, each measured before its fix.
Rows 55 and 56 are failing cases found later on the landed design, each measured before its fix or its listing.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Stage 3 at 3 uA (about 21 nV/rtHz) with P22 at 20 MHz leaves an input-current floor of e_n times 2 pi P22 times C_T, about 22 nA over the band and 27 nA in all at typical.
     - misses noise
     - P22 lowered to about 5 MHz, stage 3 given 16 uA, its load run at a low gm/Id, and each inner stage's floor counted in the noise budget.
     - noise row at every corner
   * - 2
     - A 1:3 fast-feed mirror refers M2, M2L and the trim leg to IN through only 0.27 to 0.33 mS, so the feed gives 8.4 to 12.6 nV/rtHz and 17 to 22 nA.
     - misses noise
     - MF near 1 mS and M2L a 1:1 copy of MFD, with every device at N2 counted.
     - noise row at every corner
   * - 3
     - M3 with 0.08 um2 of gate has a sigma(Vth) of 14 to 20 mV, which moves M1F's current by 19 to 25% per sigma and leaves M1N about 25 uA near 1.6 sigma, so the gain falls to about 58 dB.
     - misses gain over mismatch
     - M3 is two units of 4.25 um2 and the replica device one unit. M1N rests near a third of M1L.
     - open_loop_gain_mismatch and settling_mismatch, 20 samples
   * - 4
     - With A1 near 4 the 10 uA step asks M1N to give up 128 uA of its 108 to 186 uA. M1N cuts off, N2 and N3 hit the rails and recovery takes about 200 ns.
     - misses settling and function
     - A1 near 10 with a long M1N and M1L, so the step moves M1N by about 35 uA of its 160 uA.
     - settling and function rows at slow_cold
   * - 5
     - A3 near 100 cannot come from a short length shared with M1F (gm/gds about 20), which caps the gain near 56 dB.
     - misses gain
     - M3 (2.5 um) and M3L (4 um) have their own long lengths, and the gain rests on three moderate stage gains.
     - open_loop_gain rows, including the cold stretch
   * - 6
     - M1L mirrors its bias diode about 25 times, so the diode's noise (about 2.3 pA/rtHz on the gate line) reaches OUT 25 times larger and adds 7 to 8 nA.
     - risk to noise
     - Each filtered PMOS gate line has an rppd and cap_cmim low-pass near 100 kHz.
     - noise row, startup row for the filters' delay
   * - 7
     - The loop's damping grows with the amplifier's speed. With Cf tuned at the fast corner, slow transistors at 125 C with best-case Rf and Cf give 1.8 dB of peaking.
     - misses peaking
     - Cf is tuned on the least damped case, which is kept as the locked corner slow_lowrc.
     - peaking row at every corner
   * - 8
     - Every row is judged in the one configuration of kind models, which asks for no DRC, LVS or extraction. A layout script that drops a finger of M2 or shorts N3 to a neighbour would ship, since the benches still read the schematic core.
     - misses layout checks
     - The drawn amplifier core gets a configuration of kind analog of its own, with DRC, LVS and extraction, and the closed-loop rows run on its extracted netlist in the full loop. The core is not drawn yet, so this stands in the pending list.
     - configuration ``signoff/amita_amp.toml`` (DRC, LVS, extracted bandwidth at tt, slow and fast) and the layout fault
   * - 9
     - Cf set so that Rf Cf alone sits above 1.15 times 60 MHz at slow (0.187 pF) leaves slow_lowrc at 2.9 dB of peaking with a one-pole amplifier at 300 MHz.
     - misses peaking
     - Cf is sized at slow for bandwidth and at slow_lowrc and fast for peaking, together with M1F's transconductance. It ends near 0.2 pF, and the two rows meet at the slow corners (see the design failures).
     - bandwidth and peaking rows at every corner
   * - 10
     - The order_reduction window of -105 to -75 degrees is looser than the stability row where Cf is small.
     - misses stability
     - The window is kept as evidence of the technique, and the locked stability and peaking rows bind near the crossover.
     - stability, peaking and order_reduction rows
   * - 11
     - Moving the output doublet further below the crossover does not repair a 2.3-fold drift, and a defined conductance at OUT fights Rf's loading.
     - misses stability
     - The drift is fixed at its source. M3, MF and M1F are one unit, so every current at IN scales with M3's. The P11 pole over its zero now spans 0.72 to 1.46 over the corners, against 0.54 to 1.97 in the first cut.
     - order_reduction rows, ``make doublets``
   * - 12
     - A defined conductance at N2 costs about 12 dB of DC gain where slow already measures 52.7 dB.
     - misses gain or noise
     - No conductance was added at N2. The unit input device makes P22 and its zero track without it. The gain budget at slow is written stage by stage in the design failures.
     - open_loop_gain and noise rows
   * - 13
     - 2 uA long-channel trim units move P22 against its zero by about 1% a code.
     - misses the trim's purpose
     - The legs are short 4 uA sources whose output conductance loads N2. The step's 30 ns rise tail at tt moves from +0.018% at code 0 to -0.020% at code 7, through zero between codes 2 and 3, and the worse tail at slow from 0.060% to 0.199% (`make trim` on the tree of commit 9ff5274, with the calibration present and idle).
     - ``make trim``
   * - 14
     - The order reduction held at typical only. The openloop phase reached -113 degrees at slow_cold and -64 degrees at slow, because MF's and M1F's currents followed IN's gate voltage (MF 35 to 97 uA).
     - misses peaking and stability
     - One input unit for M3, MF, M1F and the replica, with C3 and MF resized to put the zeros back on their poles.
     - order_reduction rows at every corner, ``make doublets``
   * - 15
     - Codes 0 to 7 moved the step's slow tail by less than 3% of itself.
     - misses the trim's purpose
     - As row 13.
     - ``make trim`` at tt and slow
   * - 16
     - The hot corners were damped by the doublets' phase lead, which goes once the doublets track.
     - misses peaking
     - Cf and M1F's current were set together at the slow corners.
     - peaking row at slow_lowrc, bandwidth row at slow
   * - 17
     - M3L sat 36 mV inside saturation at slow, and M1N fell from 102 uA to 57 uA at the top of the 10 uA pulse.
     - misses gain and function
     - M3L runs 2.5 uA a finger, and M1L's line follows M1F's current through two input units at REF.
     - ``headroom`` row (least margin and M1N's current at the top of the pulse)
   * - 18
     - The step bench judged the rising edge only, while the fall back to dark is as much a 10 uA step.
     - misses settling
     - The step bench judges the worse of the two edges.
     - settling and settling_mismatch rows
   * - 19
     - Calibration by one-bit votes of the rising edges less the falling edges. With 1 mV of comparator offset and 0.255 mV rms of noise on each difference, a tail of 7.8 uV moves the expected vote by about 1e-5 a pair, so every vote reads the same and the search ends at code 0 or 7.
     - misses the calibration's purpose
     - The difference y2 - y1 is accumulated linearly by a butterfly switch and an offset-compensated switched-capacitor integrator in the order y1, y2, y2, y1, and the comparator reads the sum once a bit.
     - cal_tail_excess and cal_tail_excess_alc rows at every corner on transistors (noise-free, two periods a bit); the noise-limited record on the model is not built yet and stands in signoff/pending
   * - 20
     - At tt the codes that the search visits leave tails of 1 to 12 uV, so 32 pairs a bit give z of at most 0.3 and about 40% of calibrations end 24 to 42 times worse than code 4.
     - misses the calibration row and its time
     - The number of periods is sized for z of at least 3 at the code next to the best at the noisiest corner, OUT is low-passed near 10 MHz ahead of the sampler, the sampler's kT/C is counted and the calibration time is stated.
     - the printed cal_periods row (calnoise bench) and the calibration time in the datasheet; the model record is not built yet
   * - 21
     - A PMOS source can only pull OUT down while the dark offset has either sign, and a plainly degenerated source with a fixed weak-inversion tail spreads the servo's unity-gain frequency about twelvefold, so a 2 us pulse droops 4.4% or 100 Hz flicker is cut by only 4.5 dB.
     - misses the offset, droop or flicker budget
     - A standing sink of at least 1.4 uA at IN, a regulated source whose transconductance is 1/Rs at every current, a PTAT integrator tail, and a window of 0.5 to 1.6 kHz.
     - alc_offset, alc_droop and alc_noise rows, and the printed servo_unity_dark, servo_unity_ambient and flicker_rejection rows
   * - 22
     - An ambient step of 0 to 50 uA at a unity-gain frequency of 0.3 kHz takes 3.3 ms of exponential settling after 4.4 ms of integrator slew, and a sample with 1.5 mV of residual offset never comes within 1 mV of REF.
     - misses the recovery row
     - Slew boost while OUT minus REF exceeds about 50 mV, recovery budgeted as ln(V0 / 1 mV) time constants plus the slew, the lowest unity-gain frequency raised to 0.5 kHz, and the row judged against the settled level.
     - alc_recovery row
   * - 23
     - The calibration logic has no reset, so at power-up with CLK stopped its flops come up at random. The calibration sink can be on, a random code can drive the trim leg, and CAL_DONE is X in Icarus.
     - misses every row at start-up, and the reset test
     - A power-on reset from the bias block, ORed with PD, clears the logic to the sink off, the code from the TRIM pins and CAL_DONE low.
     - startup row with the logic present and CLK stopped, logic_reset row (Icarus), and the calibration bench, whose transient starts with RST high
   * - 24
     - With ALC high during a calibration the servo centres the calibration square wave, so OUT swings 50 mV about REF and the servo's droop between y1 and y2 reverses with each edge like a tail.
     - misses the resolution row with ALC high
     - The servo's integrator is held during a calibration, and the ambient under which a calibration is valid is stated.
     - cal_tail_excess_alc row (ALC high, 20 uA) at every corner
   * - 25
     - y1 and y2 entering the integrator as separate packets of about 97 mV and 2 mV leave a finite-gain error of about 95 uV a period with a 60 dB OTA, a false tail larger than any tail at tt.
     - misses the resolution row
     - y2 - y1 is formed on the sampling capacitor, and the integrator's gain over its capacitor ratio is at least 2N.
     - cal_tail_excess rows on transistors; the integrators reach A/G of 1,160 to 3,050, short of 2N for the logic's N (see the design description), and the model record is not built yet
   * - 26
     - A code multiplexer that follows the logic only once CAL_DONE is high leaves the pins' code 4 on the trim leg at every trial, so the search ends at code 7.
     - the calibration does not search
     - The logic's code register drives the trim leg from the synchronised CAL edge on.
     - logic_bench row (sel high from the synchronised CAL edge) and the calibration bench's trial codes at every corner
   * - 27
     - The servo's 20 fF on IN, a 10 fF calibration sink and a 20 fF track-and-hold add 0.074 dB to the 0.87 dB of peaking at slow_lowrc, past the project's 0.9 dB margin row.
     - breaks a met row
     - The calibration's parts sit behind switches open while idle, at most about 5 fF each on IN and OUT.
     - peaking_margin row with the calibration present and idle, on the schematic of the calibration parts with estimated wire loads; the macro's extraction waits for their layout
   * - 28
     - The noise a period leaves out the hold capacitor's kT/C, so N of 4,000 periods gives z of 2.0 rather than 3.
     - misses the calibration time or its confidence
     - Every sampled kT/C is counted, and N and the calibration time are derived again.
     - cal_periods row (kT/C of 0.1 pF counted at each corner's temperature) and the calibration time in the datasheet; the model record is not built yet
   * - 29
     - The integrator's NMOS pair at 2.6 nA a side, 10 by 20 um, has an Early voltage near 3 V, so the integrator's gain is about 80 and the residual offset moves 3 mV between dark and 50 uA.
     - misses the offset budget with ambient
     - The pair is self-cascoded (2 by 100 um under 8 by 1 um), about 50 V of Early voltage.
     - alc_offset row at dark; the offset at 50 uA from scratch decks, in the design description
   * - 30
     - The integrator's PMOS mirror at 1 by 100 um sits at 0.38 V of Vsg and draws 20 to 35 pA of gate current from its own diode node, 0.65 mV of offset at tt.
     - misses the offset budget
     - The mirror is 3 by 33 um at a lower Vsg, with about 3 pA of gate current.
     - alc_offset row
   * - 31
     - At 125 C a 10 um wide PMOS drain leaks about 0.57 nA into the integrator's nA-level nodes, and its leakage follows the drain voltage like a 3 V Early voltage.
     - misses the servo's gain at slow
     - The integrator's devices are 2 and 3 um wide, and the mirror's diode and output leak alike.
     - alc rows at slow and slow_lowrc
   * - 32
     - A 2 us pulse at a unity-gain frequency of 1.6 kHz droops 2%, and a slew boost that acts above 50 mV would raise that, since a 10 uA pulse puts 100 mV on OUT.
     - misses the droop row
     - An RC prefilter of about 6 us ahead of the integrator, so a 2 us pulse reaches the integrator at a tenth of its height. The boost then acts on the filtered difference.
     - alc_droop row
   * - 33
     - The regulation loop holds S at VI plus a shift, so its own input noise reaches IN as v_n / RS within its bandwidth. With small devices and 400 um2 of capacitance on G the input noise at dark is 27 nA at tt.
     - misses the noise row with ALC high
     - Large regulation devices, a filtered cascode line, 900 um2 of accumulation capacitance on G (about 2.7 pF), and RS raised to 6.5 kOhm. More capacitance costs the servo's phase margin.
     - alc_noise and alc_noise_ambient rows, pending at slow_lowrc
   * - 34
     - The prefilter's 1.2 MOhm as one rhigh piece puts about 18 fF on OUT in the kit's model, and with the servo's other devices the peaking at slow_lowrc rises from 0.87 to 0.905 dB.
     - breaks the met peaking_margin row
     - The resistor is drawn in eight pieces, and Cf is 1% larger (11.13 um side).
     - peaking_margin row, bandwidth row at slow
   * - 35
     - With ALC high and 50 uA at slow_cold, ngspice's gmin stepping fails and its fallback leaves an operating point that breaks Kirchhoff's current law at the cascode line, with OUT 0.5 V above REF.
     - voids the 50 uA rows
     - The configurations run with itl1=1000, and the operating point converges at every corner.
     - alc_ambient_transimpedance, alc_ambient_settling and alc_noise_ambient rows
   * - 36
     - The standing sink's NMOS with its gate at VSS leaks 5 nA into VSS at slow with ALC low.
     - misses the plan's leakage budget
     - A switch in series at the sink's source, off with ALC low: 0.16 nA. The source MS still leaks about 2.9 nA at slow (see the datasheet).
     - servo off-state leakage, printed in the datasheet from a scratch deck
   * - 37
     - PD falls with ALC high at dark: OUT sits 12 to 17 mV above REF for about 2 ms and comes within 1 mV after 3.01 ms at tt and 3.07 ms at slow_cold, because the off state holds the integrator at VDD and after wake it crawls through the dead zone below VDD.
     - misses the wake budget with ALC high
     - In power-down VI is parked near its dark level by a weak-inversion step under VDD that tracks the regulation pair's shift.
     - pd_wake_alc row at every corner
   * - 38
     - PD high at slow_cold: the operating point fails gmin and source stepping in the wake and modes benches and ngspice falls back to a transient, because some servo and bias nodes have no defined level in power-down.
     - voids the power-down figures at slow_cold
     - Every servo and bias node gets a rail or a defined level with PD high (N3 and FD in the core stay undefined, and the operating point converges without them).
     - wake, wake_alc and modes benches at every corner with no fallback note
   * - 39
     - With ALC low the DC input range at slow_cold fell from 20 to 10 uA when the servo was added.
     - halves a datasheet figure
     - The cause was the servo's prefilter hanging on OUT (row 49). With the chain on REF while the servo is off, 15 uA settles in 21.8 ns at slow_cold.
     - make input-range, recorded in the datasheet
   * - 40
     - d_cosim runs in the first analysis of an ngspice run only and reads its outputs as 0 in an operating point, so a logic output that idles high would differ between transient and ac benches.
     - every row of a bench with several analyses
     - Every output of the logic idles low. The noise and modes decks now hold one analysis each, and the calibration's transient skips the operating point and starts from one computed in a run of its own.
     - logic_reset row, and every bench with the logic present
   * - 49
     - The servo's prefilter hangs on OUT in every mode. Its distributed RC draws a current that decays over microseconds, and the loop's rising output impedance turns it into a 30 ns tail of +0.068% at tt, the same at every code, which pushed the best code to the end of the range at four corners.
     - defeats the trim and the calibration with ALC low
     - The chain's input sits on REF while the servo is off (and while it is held), through a pair of transmission gates.
     - make trim, and the step bench's tails in the design description
   * - 50
     - The servo's hold shorts OF to RF while the chain is on OUT, which joins OUT to REF through 2.4 MOhm. The calibration's 100 mV square wave then moves REF with the sign of each edge, like a tail, and at tt with ALC high the search read a negative tail at code 4 where the step bench shows +0.06%.
     - misses the calibration with ALC high
     - HOLD also moves the chain's input to REF.
     - cal_tail_excess_alc row at every corner
   * - 51
     - The integrators' folded-cascode op-amps reach 47 to 56 dB with their outputs near VCM (0.31 to 0.40 V), so A/G is 1,160 to 3,050 with G of 0.2, which serves N up to about 580 periods a bit against the logic's 9,600.
     - costs z in the noise-limited calibration
     - Not fixed: a two-stage op-amp or a current-mirror op-amp is the next step, with the calibration drawn.
     - signoff/pending (amita_slope)
   * - 52
     - The comparator keeps a static offset of about 20 to 60 uV in nominal runs, so at two periods a bit it reads a tail of -0.02% of the step as positive.
     - costs resolution on transistors
     - Not fixed: an auto-zeroed preamplifier is the next step. At tt the calibration picks code 6 where the trim sweep's best is 3 (CI run of 6b69ec9).
     - cal_tail_excess rows at every corner
   * - 53
     - A CAL edge during a calibration restarted it at once, so az could rise and integ fall on the same clock edge, and flip could change while integ was high.
     - corrupts a transfer
     - A CAL edge during a calibration acts at the end of the current half-period.
     - logic_bench row
   * - 54
     - The first bit's single settling period starts with the slope block just out of power-down. Its integrators' reference VCM comes up through a diode onto about 1 pF and is 2 mV short of its level at the first counted period, so at every corner with ALC low the first bit read a positive tail at code 4, at slow against -0.136% in the step bench.
     - defeats the search's first bit
     - Three warm-up periods (WARM) ahead of the first bit, with the sink toggling and the integrators in auto-zero; 2.9 us on a 27.7 ms calibration. At slow the search then goes 4, 2, 1 to code 0, the best code there.
     - logic_bench row (the first bit's settling halves) and the calibration bench's trial codes at every corner
   * - 55
     - On a supply ramp slower than about 3 us MNR drains RD faster than CR holds it, so RST never rises.
     - logic starts unreset
     - RC charges from VSS only once the supply carries a stack.
     - reset_asserted and reset_released rows
   * - 56
     - At ff, 1.32 V, 125 C with best-case passives the loop peaks 1.11 dB, with 25.09 nA of noise.
     - misses peaking and noise
     - Not fixed: three attempts cost bandwidth at slow or order reduction.
     - peaking_fast_hot and noise_fast_hot rows
