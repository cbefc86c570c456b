Design review of the AMITA plan
===============================

The plan was reviewed before design work by hand calculation of concrete failing cases.
Each row gives the case, how bad it is, what changed, and the bench or run that now covers it.
Rows 1 to 7 come from the first round. Row 8 comes from a second reading of the plan against the specification.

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
     - pending row ``amita_amp_analog``
