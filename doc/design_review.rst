Design review
=============

The plan was reviewed before circuit work by reading and hand calculation, and
again later from a second reading of the plan and the specification. Each
finding that held is listed with the fix that the design carries and the test
or run that covers it. Findings 6 to 8 come from the second reading and were
checked against the first cut's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ac and noise benches held the charge-only nodes (OTA inputs, CMFB
       control) through 1 TOhm, which is no stiffer than the gmin that BSIM4
       puts across every junction. Gain and phase margins were read at an
       operating point that the clocked circuit never has.
     - serious
     - Each integrating and CMFB sense capacitor is held by a 1 GH inductor in
       series with a dc source at the voltage that a clocked transient at the
       same corner leaves across it, read to 1 uV.
     - ota_ac and noise print op_error_mv, the largest distance of the OTA
       inputs and output common modes from the clocked values, and fail their
       run beyond 5 mV.
   * - 2
     - The loop swings the first integrator to +-0.55 V differential, but the
       only swing figure covered +-0.5 V. An OTA that compresses just past
       +-0.5 V passed every gate and clipped y1 at 1.25 FS (64.7 dB).
     - serious
     - The swing budget is +-0.65 V at 54 dB incremental gain. ota_swing
       prints swing_v, the smaller of the two polarities.
     - ota_swing at ss_cold, which fails its run below 0.55 V in any sample.
       The model's clip test comes with the model.
   * - 3
     - One loop run was budgeted at 4 CPU-minutes, while a comparable
       transistor count costs 2.8 CPU-s a clock here, so about 21 loop runs
       could exceed CI's time on two cores.
     - serious
     - Budget 5 CPU-minutes a run and 150 CPU-minutes for CI; the step
       settings are chosen once against a tight-tolerance run.
     - The CPU time of a loop_dc run at tt and of the whole CI, in the README.
   * - 4
     - The planted fault "Cs1 ten times too small" left the sndr row met, so
       it caught nothing.
     - serious
     - The model takes k1 and k2 from the integrator netlist's capacitor
       ratios, and the fault is a unit slip (2f for 2p).
     - Comes with the model; listed as pending.
   * - 5
     - With 3 ns non-overlap and td = 10 ns, phi2d stayed closed 7 ns into
       phi1, shorting the input source to a reference at every edge.
     - minor
     - Non-overlap is counted from the delayed phases in both directions.
     - The clock_generator bench prints td and both non-overlaps at each
       corner.
   * - 6
     - The CMFB loop was closed inside the ota cell, so the stability bench
       could not break it on an extracted netlist, where only ports keep
       their names.
     - serious
     - The ota has two more ports, cmc (capacitor side of the control net) and
       cmg (the controlled gates). The integrator joins them, and ota_ac
       inserts its probe between them.
     - ota_ac, pm_cm_deg.
   * - 7
     - The settling bench stepped by 1 FS, while the loop applies 1.5 FS
       (u = -0.5 FS against v = +1) from y1 near its extremes. Slewing then
       takes most of the phase and the error is about eight times larger.
     - serious
     - settling steps the first integrator by 1.5 FS in both directions from
       y1 = +-1.25 FS and prints the larger error.
     - settling at ss_cold and ss_hot.
   * - 8
     - A mismatch sample could pass the 54 dB gain row at +-0.5 V while its
       swing put SNDR near 65 dB, because nothing judged swing_v in the
       samples.
     - serious
     - ota_swing fails its run when swing_v is below 0.55 V, in every one of
       the 40 samples.
     - ota_swing, ota_gain_mismatch row.
