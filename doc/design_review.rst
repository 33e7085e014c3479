Design review
=============

The plan was reviewed by reading before any design work. Each reviewer worked concrete cases
through it (headroom, range, stability and start-up at the worst corner, the logic's sequences,
the CPU time of the longest run) and reported only faults that could be shown with a failing case.
A second reading of the plan against the specification added row S1. Nothing was simulated in
either review, so the numbers below are hand estimates that the benches then measure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typical, 5 GHz, -22 dBm. Gain was computed from the incident wave instead of the source
       EMF, so S21 came out near 20 dB and the drain swung about 1 V peak, more than the room
       at 1.08 V. Compression near -26 dBm.
     - serious
     - S21 = 2 Rs Gm^2 Rd with the output matched. Rd is about 140 to 150 ohm (Ld 1.8 nH
       at Q 12, Rdq, and the tap), so S21 sits near 14 dB.
     - rf bench at every corner (s21_band); model power sweep (input_p1db, not built yet)
   * - R2
     - fast_cold with eight mismatch samples. At balance I RS = Vov/2 falls to about 80 mV
       where mobility is high, and a small mirror device, the per-instance length error and
       a truncating search pushed the worst sample to 17 to 20 % against 15 %.
     - serious
     - Budget taken at fast_cold at 2.5 sigma. Latch designed to 1.5 mV sigma, replica unit
       M1/2, mirror MB M1/6, replica devices as separate four-finger instances, RS read from
       an instance with mm_ok=0, RS (l = 5.63 um) chosen so that the typical balance falls
       at code 18.5, mid-step. The comparator's SR latch is buffered and its inputs sit on
       matched 3 pF, which removed a 7 mV hysteresis and a kickback offset. M1 and MB are
       drawn as four-finger instances so that the per-instance length error averages.
     - cal bench (gm_r_spread, 8 samples at 4 corners; gm_r_reference); plain cal runs at
       the four corners for the systematic drift
   * - R3
     - slow_hot at 1.08 V. The loop raises M1's overdrive to about 0.32 V there, and a cascode
       bias of VGS + 0.25 V left M1 in triode, losing gm that the diode-connected replica
       cannot see. PMOS copies sized at slow_cold left saturation at slow_hot.
     - serious
     - Cascode gate at the supply through an rppd and cmim filter, M2 twice M1, MB cascoded
       on the same vcas, PMOS copies sized at slow_hot with the largest current.
     - cal and rf benches at slow_hot; crossings run outside CI (not yet run)
   * - R4
     - Slow, 85 C, 1.08 V with bcs resistors and IREF 10 % low needs about 2.04 times the
       nominal current, above code 63.
     - serious
     - Iu and RS set so that the typical balance is near code 20. Crossings run outside CI
       before the corners close.
     - loop_locks at every corner; crossings run (not yet run)
   * - R5
     - Any .op, .ac or .noise after the search. d_cosim restarts the logic after reset, so the
       code returned to 100000, the replica stayed on and the latch clock sat at its DC value.
       A failed operating point fell back to a transient one without notice.
     - serious
     - In the hold every bridge into the analog (code, cal_en, done) has both levels set to its
       post-calibration value by parameters, and the logic instance is left out of the netlist,
       since Icarus can't start again in the same process. The transient fallback is off in the
       hold. The .op reads the code back from the DAC inputs and prints an ERROR line on a
       mismatch.
     - every cal, rf and tone run prints code and code_held
   * - R6
     - Reset release. An asynchronous release needs a two-stage synchroniser, which made
       the planned seven cycles nine.
     - minor
     - done rises at the edge that registers the last decision, eight cycles in all.
     - cal bench (calibration_startup); logic bench (not built yet)
   * - R7
     - RB at 10 kohm across a gate that sees 50 + j176 ohm costs 0.067 of F - 1.
     - minor
     - RB is 25 kohm.
     - rf bench (nf_band)
   * - R8
     - M1/30 cannot be cut from 48 fingers.
     - minor
     - MB is M1/6, eight fingers.
     - cal bench (gm_r_spread)
   * - R9
     - CPU time undercounted: the comparator's 30-sample offset row and the faults that rerun
       their rows at every corner were missing.
     - minor
     - One cal run timed at typical before the CI set was settled (31 s of CPU); the
       comparator fault aims at the short loop_locks row.
     - CI time of each landing
   * - R10
     - gm_r_reference is narrower than one DAC step, so a change that moves the typical code
       fails the row until the typical constant is taken again.
     - minor
     - None; intended. The constant is the typical figure of the circuit as it stands.
     - cal bench (gm_r_reference)
   * - R11
     - The 2 pF Cdc adds about 16 ohm of reactance at 5 GHz that Lg must tune out.
     - minor
     - Lg is sized with Cdc in circuit, in the rf bench.
     - rf bench (s11_band)
   * - S1
     - M1 and MB were to share one finger row but sat in two separately drawn leaves
       (lna_core and bias_mirror). Drawn in one cell the row holds a device that the cell's
       schematic lacks, and LVS fails; drawn apart, nothing fixes the gradient between MB and
       M1 while the simulated mismatch, which ignores placement, still passes.
     - serious
     - lna_core and bias_mirror are one leaf, lna_core, holding M1, M2, MB, its cascode copy,
       RB and CB, so the shared row is drawn in one cell.
     - cal bench (gm_r_spread); the drawn lna_core with its gm and mirror-ratio rows (not
       drawn yet)
