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
     - ota_swing at ss_cold, which fails its run below 0.55 V in any sample,
       and test_clipped_first_integrator in tests/test_model.py (64.7 dB at a
       1.25 FS clip).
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
     - The fault tests/faults/cs1_unit.patch on the sndr row of
       signoff/vesdm2.toml, caught at every corner in run G5.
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

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, waveforms and a CI run on a
clean clone, with single benches rerun at three crossings of the ranges. The
findings below are numbered within this review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The held phi2 decks of noise and ota_ac left the SR latch at its
       balanced point at every corner (bit = bitb = 0.97 V at tt), so both
       DAC switches of each far plate were half on. At ss_cold the latch's
       1/f noise reached the first integrator through them and read as
       2962 nV/rtHz.
     - serious
     - The held decks seed every net of the modulator, the logic included,
       from the clocked run, and fail where bit, bitb, dp, dpb, dn or dnb lies
       more than 50 mV from a rail or where a far plate has other than one
       DAC switch closed in phi2.
     - ota_ac and noise at every corner print logic_rail_mv (0.01 mV).
   * - 2
     - The loop at ss, 1.6 V, 125 C with res and cap low read 2.42% FS at
       xin = -0.5 from four wrong or late decisions, one with +22.5 mV on the
       comparator. The solver settings had been checked at one corner only.
     - serious
     - chgtol 1e-15 makes the step follow the latch while it regenerates
       (see the design notes, Decisions against the comparator input), and
       the loop measurement fails a run in which a decision disagrees with a
       comparator input above 2 mV.
     - loop_dc at every corner and at the crossings; the settings against a
       tight run at the five corners and the four crossings (doc/crossings.rst,
       Loop settings against a tight run), which differ by 0.047% FS at two
       crossings (signoff/pending, loop_settings_tight).
   * - 3
     - CI cost 170 CPU-minutes, and a loop run at ff_cold twice one at tt.
     - serious
     - The cause at ff_cold was the kit's nfet_01v8 at l 0.15 with wide
       fingers, and the logic nfets are now fingered at 0.5 um. The
       extracted OTA is simulated with its fingers merged. The loop, the held
       decks' clocked run and the swing run skip quiet devices (bypass),
       which took a loop run to about 0.57 of its cost. The CI budget is
       still missed (signoff/pending, cpu_budget).
     - CPU per bench and of the whole CI in the README; the attempts in the
       design notes (Decisions against the comparator input, Cost of the
       loop run).
   * - 4
     - The recycling mirrors and the input pairs set the OTA's 1/f noise,
       about 17 uV rms in band at 250 nV/rtHz.
     - serious
     - Wider mirror fingers at l 0.75 and larger input pairs bring the noise
       at 1 kHz to 84 to 122 nV/rtHz over the corners. The 60 nV/rtHz stretch
       row stays out of reach.
     - noise at every corner; attempts in the design notes.
   * - 5
     - The differential margin was 49.4 deg at ff_cold with 3 fF of wire on
       the folding and mirror nodes, and a drawn pair adds 20 to 25 fF.
     - serious
     - 25 fF estimates on those nodes before drawing, and 0.2 pF across the
       second integrator's outputs. The drawn cell carries 40 to 45 fF there.
     - ota_ac on the extraction at every corner.
   * - 6
     - The planned noise model took the OTA's white noise at its density,
       while its sampled in-band part is about 20 times larger.
     - serious
     - The noise bench prints the white floor, the 1/f coefficient and
       bandwidth_hz, the OTA's own thermal noise across the sampling
       capacitors integrated over frequency and divided by the white floor
       squared. The model adds the white floor times that bandwidth to the
       input of every clock.
     - test_white_noise_in_band and test_white_sequence_variance in
       tests/test_model.py, the integrated_power tests in
       tests/test_spectrum.py, and bandwidth_hz at every corner in run G5.
   * - 7
     - stimulus.run killed a deck after 1800 s, a time-out in seconds that
       fails a correct run on a slower machine.
     - minor
     - The time-outs are gone; signoff's own limit governs every run.
     - 

Checked and not held: the swing bench's reltol of 1e-3 was suspected of
hiding the small input step between +-0.5 V outputs, but two samples at
ss_cold gave the same gain and swing_v to four digits at reltol 1e-5. The
comparator at the failing crossing decides +-1 mV in 0.93 ns with 0.06 mV of
hysteresis, so finding 2 is not a comparator fault.

Review of the drawn OTA and the model
-------------------------------------

The drawn OTA, the model and the benches were reviewed from the netlists,
the layout script, the model's own parameters and a CI run on a clean clone,
with ota_ac's code rerun on a network that it did not check and single loop
runs at inputs and crossings that CI does not run. The findings below are
numbered within this review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Twice a clock the first OTA holds Ci1 with every switch open, and Cs2
       no longer loads its output. ota_ac checked the phases alone, and
       with the second integrator's inputs moved to vcm its code gave
       42.48 deg at ff_hot and 44.08 deg at ff_cold on the extraction, so
       the 45 deg row held only on the networks that the bench checked.
     - serious
     - ota_ac holds every network of a clock: phi1, phi1d alone, the gap and
       phi2 for the first OTA, and phi1, the gap and phi2 for the second.
       0.2 pF across the first OTA's outputs restores at least 53 deg in
       every network at every corner on the extraction.
     - ota_ac at every corner in both configurations, which prints each
       network's margins and crossover (design notes, Margin in the
       non-overlap gaps).
   * - 2
     - The datasheet and the design notes said that the band's noise is 1/f
       noise from the mirrors. From the model's own parameters the sampled
       white noise was 41 to 50% of the in-band noise, 1/f noise 28 to 34%
       and kT/C 20 to 22%.
     - serious
     - The model bench prints the three in-band shares and the density of
       its input noise sequence at 1 kHz, and the documents state them.
     - share_white_pct, share_flicker_pct, share_ktc_pct and sequence_1k_nv
       of the model bench at every corner; test_shares_add_up,
       test_shares_of_unequal_parts_in_both_orders and the density tests in
       tests/test_model.py.
   * - 3
     - flicker_k was fitted from 100 Hz, while bins 2 to 6 of the band hold a
       third of its 1/f power and the spectrum falls faster than 1/f there.
       Fed the bench's own spectrum, the model was 0.23 to 0.26 dB
       optimistic.
     - minor
     - The noise bench sweeps from 10 Hz, and flicker_k / f takes the power
       of the spectrum's excess over the white floor from 30 Hz to 2 kHz.
     - test_power_of_a_steeper_or_flatter_spectrum,
       test_figure_does_not_move_with_the_grid and test_sweep_that_starts_late
       in tests/test_spectrum.py; the noise bench at every corner.
   * - 4
     - layout/ota.py drew each input device as eight fingers of 6 um while
       the schematic gave four, so the schematic and the extraction used
       different model bins. The README called the p cascodes
       interdigitated, while they are drawn as one island a side.
     - minor
     - The schematic gives the input devices as nf = 8, and the README and
       the datasheet describe the cascodes as drawn. lvs does not compare
       finger counts, so it would not have caught the first.
     - lvs of the drawn OTA; the device lines of cells/ota.spice and the size
       table of layout/ota.py, read side by side.
   * - 5
     - The integrator levels carried no estimated wire loads on the summing
       nodes, the plates or the outputs.
     - minor
     - Each integrator has a load on each of those nets, estimated from its
       MIM array with the bottom plates that the MIM model leaves out.
     - every loop and block bench that includes the integrators.
   * - 6
     - The settling bench stepped inward only, while y1 reaches 1.37 FS for
       a -6 dBFS sine. The comparator's 0.062 mV hysteresis lay within the
       bench's ramp step of 0.1 mV a clock, so it recorded where the
       decisions fell on the ramp rather than the hysteresis.
     - minor
     - The settling bench adds steps that end at 1.37 FS and prints the worst
       of the four. The comparator's ramp crosses a narrow window around the
       trip points in steps of 5 uV and prints that resolution, and the
       hysteresis reads 3 uV, below one step.
     - settling at ss_cold and ss_hot, and comparator at every corner, in
       CI.
   * - 7
     - With mismatch on, the loop at ss_cold, xin = 0, failed its own
       decision check at +3.49 mV, because the check took a threshold of
       zero while the comparator's offset has an 11.17 mV standard
       deviation. No loop run over mismatch could pass, so the loop's offset
       under mismatch went unreported.
     - serious
     - Every decision of a run must agree with one threshold, the run's own,
       to within 2 mV, and loop_dc prints it as decision_threshold_mv.
       ``make mismatch`` runs the loop at ss_cold, xin = 0, over 8 samples.
     - the decision_threshold tests in tests/test_measure.py; every loop run
       in CI; ``make mismatch`` (datasheet, Matching).
   * - 8
     - ``make loop``, the README's main job, failed on a fresh clone, because
       the loop target did not build the extraction that it simulates.
     - serious
     - The loop target builds the layout first, and the README says what
       each command builds.
     - ``make loop`` and ``make test`` on a fresh clone with an empty HOME
       (Runs).
   * - 9
     - The ideal loop's known SQNR was the plan's 98.9 dB, computed with
       another window, while the model's equations give 99.12 dB with its
       periodic Hann window, and one record moves by 6 dB with the sine's
       phase.
     - minor
     - The test builds the same loop a second way, as an error-feedback
       filter with NTF (1 - z^-1)^2 around its own quantizer, under the
       model's window, amplitude, bin and phase, which the test states once.
     - test_error_feedback_loop_takes_the_same_bits and test_ideal_sqnr in
       tests/test_model.py (identical bitstreams, 99.12 dB).
   * - 10
     - CI took 306.6 CPU-minutes, 235 of them in twenty loop runs of about
       675 s (loop_dc) and 794 s (agreement), which would not finish within
       CI's time on two cores.
     - serious
     - The loop deck runs at chgtol 1e-13 with its decision window, 270 to
       319 CPU-s a run in CI, and the clock bench at reltol 1e-4 with a 1 ns
       ceiling. The held decks' clocked run takes 32 clocks, the swing walk
       and the settling runs chgtol 1e-13 and the walk 59 clocks, and the
       comparator's ramp 30 us. Looser loop settings (reltol 3e-4 or 2e-4
       with a wider window) decided against the comparator's input and were
       not kept. CI took 171.6 CPU-minutes in run G8, still over the 160 set
       for it.
     - The README's CPU table from run G8; the attempts in the design notes
       (Loop run at reltol 3e-4 and 2e-4, Cheaper block benches);
       cpu_budget in signoff/pending.


The chopped first integrator was reviewed from the plan, the specification and
its first netlists (chop divider, first integrator, chopper testbench) by
reading and hand calculation, before its rows were set. The findings that
held:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In a held deck p2 is static, so one latch of the divider is a closed
       bistable with no driven input, which an operating point can leave
       balanced as it once left the SR latch. All four chop phases would
       then sit near mid-rail, both chopper states would be half closed, and
       the margins would be read on a network that never occurs.
     - serious
     - The held decks seed every divider net with its clocked level and fail
       where a chop phase lies more than 50 mV from a rail or the choppers
       are in neither or both states. Each held state is read within one
       clock, so in one chop state throughout. The two states are mirror
       images of each other, and one is held.
     - logic_rail_mv of every ota_ac and noise run.
   * - 2
     - With the input at zero and the DAC alternating, y1 toggled between its
       start and 0.2 V below it, and the integrator's leak turned that mean
       of -0.1 V into a drift. The chopper bench read 0.019% FS at ss_cold
       without mismatch, all of it leak.
     - moderate
     - Half a step of input in the first clock centres y1 on its start, and
       the bench prints the mean of y1 (y_mean_mv) beside the offset.
     - Chopper bench, 0.0040% FS at ss_cold and 0.00044% FS at tt with
       y1's mean at 0.25 and 7.8 mV (run H12).
   * - 3
     - The ground and sum switches sit outside the choppers, so their
       injection mismatch stays at dc, beside the choppers' own.
     - moderate
     - None in the circuit. Both are in every mismatch sample of the chopper
       row and of the loop runs, which judge the residual as a whole.
     - chopper_offset_mismatch; make mismatch.
   * - 4
     - The chopper bench runs at chgtol 1e-13, and its figure is a drift of
       a fraction of a millivolt over sixteen clocks.
     - moderate
     - One mismatch sample was run again at reltol 1e-5 and chgtol 1e-15.
     - Design notes, Chopper bench against a tight run.
   * - 5
     - While the output chopper is open the first OTA's common-mode loop
       stays closed through its own sense capacitors with only its own
       output as load, a network that ota_ac did not hold.
     - moderate
     - ota_ac holds that network (first_chop) after the last phi2 of the
       clocked run and reads its common-mode margin. Its differential loop
       is open there and has no margin to read.
     - pm_cm_first_chop_deg, 81.7 to 84.6 degrees over the five corners
       (runs H13 and H14).
   * - 6
     - The chopped loop adds logic edges and 114 devices to every loop run.
     - moderate
     - The divider's buffers were cut to one stage. The cost was measured,
       and it stands in cpu_budget.
     - Design notes, Cost of the chopped loop; cpu_budget in
       signoff/pending.
   * - 7
     - At ff_cold the output chopper closes 0.35 ns after phi1 rises.
     - minor
     - None. The input chopper has closed about 4 ns before, the OTA then
       settles in phi1, and the second integrator's sample of y1 ends about
       480 ns later.
     - Clock bench, chop_settle_ns against the phase timing.
   * - 8
     - Swapping the OTA's input nodes adds about 2 Cin/Ci / A to the first
       integrator's leak, and each opening of the input chopper freezes a
       charge-partition noise of kT over the series capacitance of the
       summing node and the OTA's gates. The model has neither.
     - minor
     - None. The leak stays far below 1/OSR. The partition noise adds 12 to
       40% to the kT/C power by hand calculation, about 0.2 to 0.6 dB of
       the model's SNDR, against at least 1.9 dB of margin to 80 dB.
     - Not simulated; ngspice's devices are silent in a transient.
   * - 9
     - The chopped y1 carries the offset at fs/2 in step with the DAC, so a
       DAC step read from the chopped run is off by up to 5% in a
       mismatch sample.
     - minor
     - The step is read from the plain run.
     - Chopper bench.

Review of the chopped first integrator after landing
----------------------------------------------------

The landed chopper was reviewed from a CI run on a clean clone and the run
folders of its benches. The finding below concerns the cost of CI and is
mended; the chopper's own findings are mended with its repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - CI took 295.3 CPU-minutes (298.5 in run G10), about 150 minutes on
       two cores against CI's 120. The fifteen loop_dc runs took about 113
       CPU-minutes and the agreement bench 62, of which about 38 repeated
       loop_dc's own run at xin = 0.5 and the rest the model bench's block
       simulations. The Cs1 fault reran the model bench at every corner
       and the ota configuration reran the whole loop's held decks.
     - serious
     - model_agreement is taken from loop_dc's run at xin = 0.5, which
       simulates the model's parameters at its corner and prints the
       model's mean beside the transistors'. The Cs1 fault is aimed at
       sndr_typical at tt alone. The ota configuration reads the gain from
       the OTA's own clocked integrator, and the held decks' clocked run
       saves only the nets it reads.
     - Run G12, 179.5 CPU-minutes and 95.0 minutes pinned to two cores with
       every row's figure as in G10 (README, Results and CPU table);
       cpu_budget in signoff/pending for the 160 aimed at.
