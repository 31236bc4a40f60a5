Design notes
============

Failures met while the first cut was built, each with its cause and the fix
that the design or its testbenches now carry.

OTA
---

Common-mode loop with the wrong sign in the hold phase
   With the tail as a single long pfet, the held ota_ac deck at tt read the
   CMFB return ratio as -234 at 100 Hz. In the hold phase the OTA inputs float
   on Ci, so the input common mode follows the output common mode. The tail's
   gds then changes the tail current, and in the recycling stage the output
   branch takes (K - 1)/2 of every change in the input current, which moves the
   output common mode the same way. That inner loop had a gain of about 2, and
   only the CMFB held the circuit. Anchoring the inputs with 1 uF in the same
   deck gave the expected +473. The tail now has a cascode from the p-cascode
   bias, which cuts its gds by about gm ro and leaves an ordinary CMFB loop
   (47.9 degrees at tt, first ota_ac run after the change).

Phase margin overstated by a voltage injection alone
   The OTA input capacitance, about 0.25 pF, is not small against Ci2 = 1 pF,
   so a series source at the inputs read the margin 10 to 20 degrees high.
   ota_ac takes every loop gain from a voltage and a current injection at the
   same point (Middlebrook).

False operating point of the held deck at ss_cold
   With only the capacitor fixtures, the solver found inputs near 1.17 V and
   outputs at vdd. The held decks now seed every analog net of both
   integrators and OTAs with its clocked value through .nodeset, and each run
   still prints the operating-point distance that fails beyond 5 mV.

CM loop gain below 10 kHz at the hot corners
   At ff_hot the off-state leakage of the lvt CMFB switches shunts the control
   net below a few kilohertz in the small-signal deck, so the CM return ratio
   starts near 1 at 100 Hz. The refresh in every clock period overrides that
   leakage in the clocked circuit. The CM phase margin is read from 10 kHz up.

CM loop phase margin in the hold phase
   With every output source on cmg, the pole at the p-cascode source left the
   CM loop at 49 degrees. Five of the eight output-source units on cmg and
   three on cmref still left 42.5 degrees at ss_hot in the second
   integrator's hold phase, once the tail had its cascode. The sense
   capacitors are now 167 fF, and 0.5 pF from the control net to vdd divides
   the CM return against the cmg gate load. The CM margin there rose to 68.1
   degrees at ss_hot, while the differential margin of that network fell from
   58 to 53 degrees, because the sense capacitors load the output less.

cmref replica off by 25%
   A 2.4 um replica did not match the 12 um output sources, because the kit
   bins narrow devices separately. Every output source and the replica are
   now made of one 4.8 um finger, and the schematic gives them as nf fingers
   of that width (the kit bins on w/nf, checked against repeated instances).

Folding nodes at 0.58 V at ss_hot
   A single long nfet diode as the n-cascode bias did not track temperature,
   which limited the swing to +-0.47 V. Each cascode bias is now a replica
   cascode over a long device in triode.

CM offset of the output
   The SC CMFB holds the output common mode at vcm plus the distance between
   the cmg voltage that the branch needs and cmref. Trying four units on cmg
   and four on cmref for more CM phase margin put the output common modes at
   0.952 V at ff_cold, outside the start-up bench's 50 mV window, and a
   replica at the branch's own current density made it worse (0.971 V at tt,
   1.017 V at ff_cold). The five-to-three split and the one-unit replica were
   kept, which leave 0.942 V at ff_cold and 0.915 V at tt at the end of the
   start-up runs.

npc short of the switch gate contacts
   The n halves of the CMFB switches have 0.15 um gates, and their npc was
   drawn 0.1 um past the outer gate edges. That left 0.09 um of npc beside
   their poly contacts, against 0.1 um in licon.15. Neither deck of the
   sign-off saw it (the kit's KLayout deck checks npc only inside areaid:core,
   and Magic ignores npc on input), and a KLayout run of the rule found eight
   markers in the switch row (run R1). The npc of each island now reaches 0.1 um past
   its outer gate contacts. `layout/ota.py` refuses to write a layout in
   which a poly contact lacks that margin. The extraction came out byte for
   byte the same, so no simulated figure moved.

Clocks and comparator
---------------------

Delay spread over the corners
   A long-channel nfet as the delay element spread td 4.3 times from ff_cold to
   ss_hot, against the 5 times that the td window allows. A res_high_po
   resistor charging a MIM capacitor brought the spread to about 2.3 times.

Comparator hysteresis above 1 mV
   The NAND latch loaded the StrongARM nodes differently for each stored bit.
   Two inverters now isolate the latch nodes from the NAND inputs.

Oversized clock buffers
   Gate charge estimated from Cox W L put a large switch at 90 fF, while the
   measured charge is 27 fF because the pfet dummies only invert near 0 V. The
   first buffers gave 0.16 ns edges and were cut by about four.

Simulation
----------

Undecided bits in the loop
   Both sign-off runs with reltol 1e-3 found a bit held near vdd/2 through a
   whole phi1 (tt, xin = 0, at 118.5 us and at 140.5 us). A rerun of such a
   clock with the comparator nodes saved showed about 1 mV at its input: both
   StrongARM outputs stopped at 0.945 V and the NAND latch sat between its
   states for 480 ns. The balanced state is unstable in the circuit, but with
   time steps of a nanosecond or more against a regeneration time constant of
   tens of picoseconds, gear integration damps the regenerative mode and holds
   it there. A 5 ns step ceiling and trapezoidal integration each still left
   an undecided bit; a wider pull-up in the NAND latch did not help either and
   was taken out again. reltol = 1e-4 with the 5 ns ceiling decided every bit
   of that run and gave the tight run's figures, for twice the CPU time, and
   the loop decks use it. The same settings also removed an apparent offset
   at ss_hot: with reltol 1e-3 the windowed mean there was off by 3.0 to 4.2%
   FS, and with reltol 1e-4 by at most 0.016% FS (xin = 0 and 0.5, run
   separately before the last sign-off run). A balanced start at t = 0 can
   still leave the first decision undecided, so the measurement accepts an
   undecided bit in the 32 start-up clocks before the window and fails on one
   inside it.
   The settings in "Decisions against the comparator input" below replace these.

Newton iterations at ff_cold
   A loop run at ff_cold cost twice as much as one at tt because every time
   point took about 17 Newton iterations against 5 at the other corners. The
   clock generator alone showed the same count (17.8 against 4.7 at tt over
   16 us), and an inverter chain narrowed it to the kit's nfet_01v8 at l 0.15
   with fingers of 0.65 um or wider at ff, -55 C (11.7 iterations a point at
   w 1, 3.0 at w 0.5, 3.1 at 0.42). nfet_01v8_lvt behaves the same from
   about 0.5 um up. Tolerances, gmin, bypass and the integration method did
   not change the count. The logic nfets of the clock generator and the
   comparator are now split into fingers of 0.5 um or less at the same total
   width, which brought the clock generator to 4.6 iterations a point at
   ff_cold and the loop to 7.6. The clock and comparator figures moved by
   less than 0.1 ns and 0.002 mV. The lvt switches and the OTA keep their
   sizes, since their devices are wider than any finger count would make
   practical.

Decisions against the comparator input
   With gear, reltol 1e-3 and chgtol 1e-13 a loop run at tt took 9 of 64
   decisions against the sign of the comparator's input, one of them with
   +375 mV on it. chgtol bounds the truncation error of every capacitor's
   charge from below, and 1e-13 C is 20 V on the 5 fF latch nodes of the
   StrongARM, so nothing held the step while the latch regenerated. Gear
   then took a whole decision in one step of 50 to 450 ps against a
   regeneration time constant of about 15 ps, and the latch settled either
   way. The settings tried are below, each a plain ngspice run of the loop
   deck for 64 clocks at xin = 0.5 with the first-cut OTA and the fingered
   logic, on this machine beside other runs, so the CPU figures compare only
   with each other.

   ========================================== ========= ======== ========= =========
   Settings (all gear and KLU)                Points a  CPU-s,   Wrong     Wrong
                                              clock     64 clks  at tt     at ff_cold
   ========================================== ========= ======== ========= =========
   reltol 1e-3, chgtol 1e-13, 20 ns           111       37       11        8
   reltol 1e-4, chgtol 1e-13, 5 ns (first     384       97                 2
   cut)
   reltol 1e-4, chgtol 1e-13, 20 ns           253       85                 2
   reltol 1e-3, chgtol 1e-14, 20 ns           200       61       4         6
   reltol 1e-3, chgtol 3e-15, 20 ns           290       82       0         1
   reltol 1e-3, chgtol 1e-15, 20 ns           375       96       0         0
   reltol 1e-3, chgtol 1e-13, 20 ns,          231       58       0         2
   breakpoints every 100 ps around the
   decision
   reltol 1e-4, chgtol 1e-13, 20 ns, the      354       89                 0
   same breakpoints
   ========================================== ========= ======== ========= =========

   Breakpoints placed by a fixed time missed the decision at reltol 1e-3,
   where it moved by up to 1 ns from clock to clock, and helped at reltol
   1e-4, where it stays within 0.13 ns. With the drawn OTA the runs at
   reltol 1e-3 and chgtol 1e-15 over 256 clocks still took one decision
   wrongly at ss_hot (+39 mV, a 159 ps step over the regeneration) and at
   ff_cold the SR latch flipped as the clock fell, 490 ns after a right
   decision. The loop deck therefore uses gear, reltol 1e-4, chgtol 1e-15
   and a 20 ns ceiling, with breakpoints every 100 ps from 1 ns before to
   1.5 ns after the comparator's clock rises. A first run of 2.5 us with a
   1 ns ceiling finds that moment at the corner, and the main run takes it
   through alterparam. The loop measurement fails a run in which a decision
   disagrees with a comparator input of more than 2 mV. These settings cost
   about three times the first cut's loop run (README, Simulation settings
   and CPU time).

Solver tolerance in the comparator bench
   At reltol 1e-3 node voltages are held to about 1.6 mV, and sub-millivolt
   decisions came out wrong. The comparator bench sets reltol 1e-4.

SR latch flipping in a quiet step
   The first offset runs over mismatch samples read up and down trip points
   up to 53 mV apart. In sample 11 at tt the comparator's output rose 2.6 ns
   before its clock, with both latch nodes at the rail and set_n and reset_n
   at 1.8 V: the NAND SR latch went from one state to the other within a
   single step of 0.35 ns, and trap then rang on its nodes. The same flip,
   about 3 ns before the comparator's clock, was seen in the loop deck at
   chgtol 1e-13. The charge the flip moves on the latch's few femtofarads is
   below chgtol 1e-13 (and the default 1e-14), so the truncation check let
   the step stand. The flip is the solver's: the circuit holds its state with
   both inputs high. The offset bench (comparator_offset) runs gear with
   chgtol 1e-15, as the loop deck does, and sample 11 then gives one rise and
   one fall on the ramp (offset -2.0 mV). The comparator bench at the five
   corners was not affected (hysteresis 0.062 to 0.064 mV, run C), and keeps
   its settings.

Cost of the loop run
   A loop run spends about 1000 time points a clock, in six clusters of 100
   to 230 points within a few nanoseconds of each clock edge and each phase
   edge, where the logic and the switches move; the decision window with its
   breakpoints holds about 230 of them. Device evaluation is 72% of the run
   time (ngspice's rusage at tt over 30 clocks). Attempts, each a plain
   ngspice run of the loop deck on the merged extraction, xin = 0.5, with the
   .spiceinit that signoff sim writes (hsa compatibility):

   ========================================== ======= ======== ======= ==========================
   Settings (gear and KLU unless named)       Points  CPU-s    Wrong   Result
                                              a clock
   ========================================== ======= ======== ======= ==========================
   sign-off settings (reltol 1e-4, chgtol     1024    78 for   0       reference
   1e-15, breakpoints), 20 clocks at tt               20 clks
   reltol 1e-4, chgtol 1e-13, no breakpoints  251     33       0       SR latch flipped before
                                                                       the clock (see above)
   reltol 1e-3, chgtol 1e-13, smooth 100 ps   181 to  23 to 30 0 to 2  rejected: wrong decisions
   pacer source in the decision window,       236                      up to 300 mV at four of
   20 clocks at each of the five corners                               five corners
   sign-off settings with bypass, 256 clocks  993 to  604 to   0       kept
   at the five corners                        1114    681
   trap, the rest as the line above, 256      745 to  491 to   0       not kept: trap rang on the
   clocks at tt, ss_hot and ff_cold           811     531              SR latch in the offset
                                                                       bench
   ========================================== ======= ======== ======= ==========================

   The 256-clock runs shared the machine eight at a time, as the runs of L
   did (1036 to 1188 CPU-s). bypass skips a device whose terminal voltages
   moved less than the tolerances since its last evaluation, and took the
   loop run to about 0.57 of its cost with every decision agreeing with the
   comparator's input. Its windowed means were 0.500158 (tt), 0.5 (ss_cold),
   0.499684 (ss_hot), 0.500158 (ff_cold) and 0.499684 (ff_hot), against the
   tight runs in the README (Simulation settings and CPU time). The held
   decks' clocked run (ota_ac, noise) and the ota_swing run also take bypass:
   ota_ac at tt read the same gain and margins (67.109 dB, 58.72 and 72.03
   degrees) in 46 CPU-s against 62, and ota_swing at ss_cold the same gain
   (66.524 dB) and a swing of 0.856 against 0.858 V in 37 CPU-s against 45.
   The settling and start-up benches keep their settings: with bypass the
   start-up at tt moved by half a clock (5.5 against 6.0 us). No setting
   tried brings a loop run near 150 CPU-s with every decision right, which
   leaves the CPU budget unmet (signoff/pending).

Loop run at chgtol 1e-13
   A histogram of the tt run's own time points (reltol 1e-4, chgtol 1e-15,
   bypass, 40 clocks) put 1041 points in a clock, 38% of the steps under
   10 ps, and 3.4 Newton iterations a point at 0.49 ms an iteration. The
   points sat in eight bursts: 104 at the clock's rise, 111 at p2d's fall,
   244 in the decision window, 130 at the clock's fall, 93 at p1d's fall,
   116 at p2's rise and 35 and 40 at the delay lines' inner edges 4 ns after
   p1 and p2 rise, with 189 over the rest of the period. Every burst but the
   window's is a logic edge stepped at a few picoseconds, because chgtol
   1e-15 C bounds the truncation error of femtofarad nodes far below what
   their timing needs. With chgtol 1e-13 the edges take 7 to 28 points each
   and the rest of the period 80, while the window keeps 129 points, which
   its 100 ps breakpoints and reltol 1e-4 set. Each attempt below is a
   plain ngspice run of the loop deck at xin = 0.5 on the circuit of commit
   284a176, three to six runs at once beside other work.

   ======================================== ======== ======= ======= ============================
   Settings (gear, KLU, bypass, 20 ns       Points a CPU-s   Wrong   Result
   ceiling, breakpoints unless named)       clock    per 40
                                                     clocks
   ======================================== ======== ======= ======= ============================
   reltol 1e-4, chgtol 1e-15 (sign-off      1041     102     0       reference
   settings until now), tt
   reltol 1e-4, chgtol 1e-14, tt            615      67      0       not kept: about 430 CPU-s a
                                                                     run
   reltol 1e-4, chgtol 1e-13, tt            347      44      0       kept
   reltol 1e-4, chgtol 1e-12, tt            234      29      1       rejected: -7.6 mV decided
                                                                     the wrong way
   reltol 1e-4, chgtol 3e-13, tt            244      38      5       rejected: up to 88 mV
   reltol 3e-4, chgtol 1e-13, 256 clocks    241      185 for 49      rejected: up to 99 mV
   at tt                                             256
   reltol 1e-4, chgtol 1e-13, window from   312 to   226 to  1       rejected: at ss_hot clock 6
   0.3 ns before the decision, 256 clocks   331      281 for         decided +39 mV the wrong way
   at five corners                                   256
   reltol 1e-4, chgtol 1e-13, 50 ns         300      51      0       not kept: 6% fewer points
   ceiling, narrow window, tt
   ======================================== ======== ======= ======= ============================

   The narrow window failed because p1 rises up to 0.45 ns sooner in the
   first clocks than at the moment that the deck's first run measures, and
   at ss_hot the common-mode fall of the latch nodes began before the first
   breakpoint. Every later clock of those five runs decided right, and in
   40-clock runs at tt, ss_cold, ss_hot and ff_cold the latch nodes'
   difference passed 10 mV no earlier than 3 ps before the measured moment
   in any clock after the fifth. The window therefore opens
   1 ns before the decision in the 32 start-up clocks, from two pulse sources
   of 32 periods, and 0.3 ns before it after them. On the circuit with the
   first integrator's load capacitor this took 105 points a clock in the
   window against 130, and the runs at tt, ss_hot and ff_cold decided every
   bit right and read the same windowed means as the deck with the early
   window in every clock (run P2). With
   chgtol 1e-13 the latch nodes still regenerate inside breakpoint intervals
   whose steps grow from 10 to 40 ps, and the solver's tolerances then hold
   those steps near the regeneration time constant of about 15 ps. Gear
   damps a regenerating mode once a step exceeds about four time constants,
   which is why looser tolerances in the window took decisions of up to
   100 mV the wrong way.

   The kept settings, with the early window in every clock, ran 256 clocks
   at the five corners and the four crossings (run P) in 226 to 304 CPU-s
   with every decision right, against 604 to 681 CPU-s before (run B). No SR latch flip was seen in those nine
   runs. The windowed means against the tight runs of doc/crossings.rst are
   in Loop settings against a tight run there.

Loop run at reltol 3e-4 and 2e-4
   Plain ngspice runs of the loop deck at xin = 0.5, 256 clocks, on the
   circuit of commit cf73f5b with signoff's start-up file, three to eight
   runs at once beside other work (run Q2), and ``signoff sim`` of a draft
   deck at the five corners and three inputs and at the four crossings at
   xin = 0.5 (runs V and VX). The kept deck (reltol 1e-4, breakpoints every
   100 ps from 0.3 ns before to 1.5 ns after the decision, and from 1 ns
   before in the 32 start-up clocks) read error_pct 0.0158% FS at tt, as in
   signoff's own run, with 99,439 points and 458,260 Newton iterations.

   ======================================== ========= ========== ===== ==========================
   Settings (gear, KLU, bypass, 20 ns       Points    Iterations CPU-s Result
   ceiling, chgtol 1e-13), tt unless named
   ======================================== ========= ========== ===== ==========================
   reltol 1e-4, the kept deck               99,439    458,260    328   kept
   reltol 3e-4, breakpoints every 25 ps     131,481   464,032    337   rejected: clock 63 decided
   over the same window                                                 low at +110.7 mV
   reltol 1e-4, abstol 1e-10                99,613    451,974    288   not kept: 1.4% fewer
                                                                        iterations
   reltol 1e-4, abstol 1e-10, vntol 1e-5    99,663    444,879    304   not kept: 3% fewer
                                                                        iterations
   reltol 3e-4, window from 1.5 ns before   82,974    352,110    227   rejected: at
   to 1.5 ns after (draft deck)                                         ff_cold_low_supply clock 2
                                                                        decided high at -11.5 mV,
                                                                        and the means lay up to
                                                                        four steps (0.063% FS, ff_hot)
                                                                        from the tight runs
   reltol 2e-4, the same window, ff_cold    90,075    394,266    270   rejected: clock 1 decided
                                                                        high at -82.2 mV
   reltol 3e-4, the same window with        101,683   380,507    272   rejected: the means lay
   50 ps breakpoints from 0.3 ns before,                                0.66% FS from the tight run
   ff_hot                                                               at ff_cold_low_supply and
                                                                        eight steps at ff_hot
   ======================================== ========= ========== ===== ==========================

   The run at reltol 3e-4 with the dense window went wrong before the
   window: saving the comparator's nodes around clock 63 showed one step of
   0.62 ns, from 11.71 to 12.33 ns into the clock, in which p1 rose from 0 to
   1.3 V and the latch took its decision, 0.5 ns before the first
   breakpoint. Over the run p1's rise had drifted from 12.69 ns to as early
   as 11.95 ns, because the solver crossed that edge in long steps, while at
   reltol 1e-4 it stayed within 12.69 to 12.71 ns after the start-up clocks.
   A 110 mV decision taken inside one long step is the solver's, not the
   latch's. A window that opens 1.5 ns before the decision covers p1's own
   rise, and with it p1 stayed within 12.68 to 12.69 ns at tt, 8.56 to
   8.62 ns at ff_cold and 18.88 to 19.03 ns at ss_hot after the start-up
   clocks. That draft deck took 17% fewer points and 23% fewer Newton
   iterations than the kept one, and its fifteen runs at the corners cost
   236 CPU-s a run against about 295 in CI. But it decided a start-up clock
   against an 11.5 mV input at one crossing, which the kept deck did not
   (run N), and its means lay further from the tight runs: one to four steps
   at the five corners (0.0158, 0.0158, 0.0316, 0.0474 and 0.0632% FS at tt,
   ss_cold, ss_hot, ff_cold and ff_hot) against the kept deck's zero to two
   in run G8. reltol 2e-4 and denser breakpoints did
   not mend it. The deck stays at reltol 1e-4, and the cost of a loop run
   stands in signoff/pending as cpu_budget.

Cheaper block benches
   The block benches that the model, agreement and fault runs repeat were
   made cheaper, each against the same bench before it at the five corners
   (run Q0 against Q1, ``signoff sim`` with eight or fewer runs at once).

   - The held decks' clocked run (ota_ac, noise, model, agreement) takes
     its levels in the last clock of 32 rather than 40. The OTA input
     common modes, which charge alone sets, settle slowest: at clock 30 the
     input and output common modes of both OTAs lie within 0.4 mV of their
     levels at clock 38 at all five corners (0.37 mV at most, the second
     OTA's input at ff_cold; at ss_hot 0.4999 and 0.5214 V at clock 38),
     while at ss_hot at clock 20 the inputs were still 10 and 23 mV short, and 20 clocks moved the second OTA's gain by 0.15 dB and left
     the Cs1 fault's noise fit without a white floor at ss_hot and
     ff_hot. At 32 clocks every gain moved by at most 0.06 dB, every
     margin by at most 0.01 deg, and the Cs1 fault read -16.39 dB at all
     five corners (run Q3).
   - The swing walk runs at chgtol 1e-13 (the logic edges of the clock
     generator took most of its points) and walks in 45 mV steps beyond
     +-0.65 V, where the swing is found, and in 90 mV steps between, where
     the gain over +-0.5 V is read: 59 clocks against 75. Over the 40
     samples at ss_cold the gain moved by at most 0.008 dB (65.621 to
     67.195 dB), swing_v by at most 0.6 mV (0.809 to 0.897 V) and the
     offset by 0.2 uV, and the 40 samples took 733 CPU-s against 1770, each
     set beside other runs. A
     walk in 90 mV steps throughout cost 600 CPU-s but read swing_v 41 mV
     low, because the chord over a step near the swing edge is set by its
     low-gain end, and was not kept.
   - The settling runs use chgtol 1e-13: at tt and ss_hot the worst step's
     error moved by 1.2% of itself (2.667e-4 to 2.699e-4 % and 5.24e-4 to
     5.30e-4 %), at 63% of the CPU.
   - The comparator bench's ramp takes 30 us each way with 0.5 mV coarse
     steps, against 60 us with 0.2 mV, so the 5 uV steps cover +-45 uV
     rather than +-77 uV; the model's short ramp then covers +-16 uV in
     them. At the five corners the trip points sit within +-1.6 uV, and
     hysteresis and offset read as before to 0.1 nV.

   Over the five corners the model's sndr moved by at most 0.07 dB
   (83.536 to 83.469 dB at ss_cold, 79.587 to 79.545 dB at ff_hot), with
   every other printed block figure as listed above.

CI past two cores' time
   With the chopper CI took 298.5 CPU-minutes (run G10), about 150 minutes
   on two cores against CI's 120. Much of it repeated simulations. The
   agreement bench ran the loop at xin = 0.5 again beside loop_dc's own run,
   the Cs1 fault reran the model bench at all five corners, and the ota
   configuration reran the whole loop's held decks.

   - The agreement comes from loop_dc's own run at xin = 0.5. Its post
     script simulates the model's parameters at the run's corner through
     the model bench's code and prints the model's mean beside the
     transistors' (0 % FS at tt, 186 CPU-s after the 382 of the loop, run
     B0).
   - The Cs1 fault is aimed at sndr_typical, the model's sndr at tt alone,
     which reruns one model run rather than five.
   - The ota configuration reads the OTA's gain from its own clocked
     integrator (``benches/ota_alone.py``) rather than from the whole
     loop. At the five corners it read 67.09, 66.64, 66.34, 67.22 and
     67.25 dB against ota_ac's 67.07, 66.64, 66.27, 67.23 and 67.28 dB, in
     24 to 27 CPU-s against 66 to 88, and 54.8 to 58.2 dB under the
     n-cascode fault (run O1). Its 20 clocks start from an operating point
     of the same deck, because from power-up the OTA stayed saturated for
     about 8 clocks at ss_hot.
   - The held decks' clocked run saves only the nets it reads, which took
     it from 65 to 54 CPU-s at tt with every level the same (run A1).

   Not kept: a cheaper swing walk. Fewer PWL points with a 50 ns ceiling
   took the 40 samples from 1223 to 939 CPU-s and 4 settle clocks instead
   of 12 to 871, but each moved gain_db by up to 0.2 dB and swing_v by up
   to 18 and 55 mV in some samples (run W1). The moves come from the chop
   divider flipping inside the walk's long steps, which any change of the
   steps reshuffles (signoff/pending, chop_divider_flips_swing). The loop
   run was left as it is. A 48-clock run at tt takes 4.6 Newton iterations
   a time point with 17% of its points rejected, and spends 66% of its time
   loading the matrix and 21% factoring it. itl4 = 20 and 40 gave the same
   iterations, points and rejections to the count, and maxord = 3 0.6% more
   iterations (run A2).

   The whole CI then took 179.5 CPU-minutes and 95.0 minutes pinned to two
   cores (run G12) against 298.5 CPU-minutes on eight cores before (run
   G10), with every row's figure as before. A loop run took 332 to 405 CPU-s
   beside one other run, still over the 300 budgeted for it, and the loop
   runs take 98 of the 179.5 CPU-minutes. The figure stands in
   signoff/pending as cpu_budget.

OTA noise and margin
--------------------

At 1 kHz the OTA's input-referred noise is 1/f noise, and most of it comes
from the recycling mirrors. Each mirror's noise current reaches the
opposite folding node multiplied by the 1:3 ratio, while the signal gain is
only four times one input device's gm. With the first-cut sizes the noise
bench read 244.9 nV/rtHz at 1 kHz at tt, and ngspice's device contributions
at 1 kHz (``noise`` over a single point, then ``print all`` in the noise
plot) gave these shares of the output noise power: xm3a/b 66.6%, xm4a/b
23.3%, the four input devices 9.8% and every other device less than 0.5%.

The kit's nfet_01v8_lvt uses the unified BSIM4 flicker model, and at the
mirror's 4.6 uA its drain noise falls with gate area and rises as gm/ID is
lowered at a given pole. A long device at low gm/ID is therefore the wrong
way to a quiet mirror here. A wide, short device in weak inversion gives the
least noise for a given pole. The mirror pole lies near a quarter of the
device's fT, because the mirror node carries xm3, the three times larger
gate of xm4, the drain of an input device and the wire. The table gives
single diode-connected devices at tt.

========== ============= =============================== ===================
W/L (um)   gm/ID (1/V)   drain noise at 1 kHz (pA/rtHz)  gm/(2 pi Cgg) (MHz)
========== ============= =============================== ===================
3/0.75     16.4          12.6                            1110
6/1        18.3          8.3                             468
4/2        13.1          7.9                             231
8/1.5      17.8          6.3                             223
24/0.75    23.1          4.8                             220
1/4        4.6           11.7                            153
8/2        16.5          5.7                             151
32/0.75    23.6          4.2                             172
========== ============= =============================== ===================

With 25 fF of wire on the folding and mirror nodes, the estimate for a drawn
common-centroid pair with its guard rings, the first-cut OTA kept 43.5
degrees of differential margin at ff_cold, in the second integrator's hold
phase. That network has the highest feedback factor and the lightest load,
because only Ci2 and the comparator face the OTA. Two changes restore the
margin there. Input devices at l = 2 have a lower gm/ID, and their larger
gates (0.55 pF a side) lower the feedback factor of both hold phases. A
0.2 pF load across the second integrator's outputs then brings that
network's crossover from about 50 to 28 MHz at ff_cold. The first
integrator needs no load because Cs2 already loads it in its hold phase.
The load is placed at the integrator level so that the OTA cell keeps its
device list. Narrower n cascodes (xm5a/b at 8/0.5) gained only 2.4 degrees
for 0.8 dB of gain and were not kept.

Attempts
   Each attempt was judged by running the held ota_ac and noise decks again
   with the candidate OTA in place of the first-cut one, at the first-cut
   clocked operating point. On the unchanged circuit this reproduces the
   benches exactly, and for attempt 5 it came within 0.1 degree and
   0.1 nV/rtHz of the benches run afterwards on the chosen sizes. Noise is at tt, gain and
   margins are the worst of the four networks at ff_cold, and swing_v comes
   from ``ota_swing`` at ss_cold without mismatch on a copy of the tree with
   the candidate's sizes. Every attempt has the 25 fF wire loads. Sizes are
   W/L in um of each device, with the finger count where there is more than
   one.

   ======= =========== ====================== ========== ========= ======== ========= ========= ========
   Attempt xm1a to     xm3a/b, xm4a/b         Load on    Noise     Gain     Margin    Margin    swing_v
           xm2b                               second     (nV/rtHz) (dB)     diff      cm        (V)
                                              integrator                    (deg)     (deg)
   ======= =========== ====================== ========== ========= ======== ========= ========= ========
   0       24/1        3/0.75, 9/0.75 nf 3    none       244.9     69.19    43.5      73.2      0.853
   1       24/2        3/0.75, 9/0.75 nf 3    none       289.4     67.79    52.0      66.8      0.854
   2       48/2        6/1, 18/1 nf 3         none       170.5     69.06    48.7      64.6      0.865
   3       48/2        8/1.5, 24/1.5 nf 3     0.2 pF     133.6     69.57    55.0      63.6      0.872
   4       48/2        8/2, 24/2 nf 3         0.2 pF     121.5     69.82    50.8      63.5      0.876
   5       48/2        24/0.75 nf 4,          0.2 pF     105.2     67.67    53.6      64.8      0.853
                       72/0.75 nf 12
   6       48/2        32/0.75 nf 4,          0.2 pF     95.5      67.53    50.4      64.8      0.854
                       96/0.75 nf 12
   ======= =========== ====================== ========== ========= ======== ========= ========= ========

   Attempt 0 is the first cut with the new wire loads. Attempt 1 bought
   margin but lost noise, because the mirror noise is referred through a
   lower input gm. Attempt 2 showed that the second integrator's hold phase
   needs a load once the mirror grows. In attempt 2 that load was swept over
   0.1, 0.2 and 0.3 pF across the outputs (56.9, 62.5 and 66.4 degrees).
   Attempts 3 and 4 follow the long-mirror route and attempts 5 and 6 the
   wide one, which is quieter for the same margin. At ff_hot attempts 3 to 5
   came within 2 degrees of their ff_cold margins.

Chosen sizes
   Attempt 5 is kept, with each input device drawn as eight fingers of 6 um.
   Until the review of the drawn OTA the schematic gave them as four fingers,
   so the schematic and the extraction used different model bins, and lvs
   did not compare the finger counts.

   =================== ======================================= ==============================
   Devices             Size                                    Reason
   =================== ======================================= ==============================
   xm1a/b, xm2a/b      w = 48, l = 2, nf = 8                   pair noise and hold-phase
                                                               feedback factor
   xm3a/b              w = 24, l = 0.75, nf = 4                least drain noise for a mirror
                                                               pole near 48 MHz at tt
   xm4a/b              w = 72, l = 0.75, nf = 12               the same 6 um fingers as xm3
   second integrator   two 7 x 7 um MIM capacitors across the  hold-phase margin
                       outputs, facing opposite ways (0.2 pF)
   first integrator    the same 0.2 pF across the outputs      margin in the non-overlap gaps
                       (Margin in the non-overlap gaps)
   =================== ======================================= ==============================

   Attempt 6 was 10% quieter but left 50.4 degrees at ff_cold, too close to
   the 50-degree target for a layout that is not extracted yet. The noise at
   1 kHz is now 105.2 nV/rtHz at tt, with the mirrors at 81% of the output
   noise power, the input devices at 17% and the output sources at 2%. The
   larger input gates raise the first integrator's noise gain,
   (Cs1 + Ci1 + Cin)/Cs1, from 3.07 to 3.28, which is small against the fall
   of the OTA's own noise. The bias currents are unchanged, and the loop
   draws 186.7 uW at tt with xin = 0 (183.9 uW with the first-cut sizes).

   The stretch target of 60 nV/rtHz is not reached. The mirrors would need
   about a sixth of their present noise power, which takes roughly nine
   times their gate area and puts the mirror pole near 5 MHz, far below the
   hold-phase crossovers of 20 to 30 MHz. Load capacitance that pushed every
   crossover below such a pole would leave the first integrator fewer than
   two of the seven time constants that 0.1% settling needs.

Figures of the chosen sizes
   From ``signoff sim signoff/vesdm2.toml BENCH --corner CORNER`` on the
   schematic, each network's worst value.

   ========= ========= ========= ========= =========== ========= ==============
   Corner    Gain      Margin    Margin    Noise at    White     flicker_k
             (dB)      diff      cm        1 kHz       floor     (V^2)
                       (deg)     (deg)     (nV/rtHz)   (nV/rtHz)
   ========= ========= ========= ========= =========== ========= ==============
   tt        67.57     54.9      61.1      105.2       34.7      1.11e-11
   ss_cold   67.22     55.2      65.5      84.3        24.3      7.23e-12
   ss_hot    66.76     54.2      58.6      115.0       42.3      1.29e-11
   ff_cold   67.67     53.7      64.8      90.2        25.6      8.34e-12
   ff_hot    67.60     52.3      58.9      122.3       44.2      1.47e-11
   ========= ========= ========= ========= =========== ========= ==============

   Settling error is 0.00014% at ss_cold and 0.00024% at ss_hot. At ss_cold
   ota_swing gives 67.09 dB and 0.853 V without mismatch, and 66.54 to
   67.42 dB and 0.864 to 0.881 V over four mismatch samples.

Cost of the extraction
   The drawn OTA carries 40 fF of wiring on each folding node and 44.5 fF on
   each mirror node, against the 25 fF estimates. On the extraction ota_ac
   gave 67.11 dB, 58.75 degrees differential and 72.11 degrees common-mode
   margin at tt, against 67.57 dB, 54.9 and 61.1 degrees on the schematic
   with the estimates, and 67.08 dB, 56.61 and 74.60 degrees at ff_cold
   against 67.67 dB, 53.7 and 64.8 degrees. The margins rose because the
   wiring on the outputs and cmc loads the OTA more than the estimates did.
   The noise at tt rose from 105.2 to 107.6 nV/rtHz, and the white floor from
   34.7 to 35.5 nV/rtHz. Magic writes every finger as a device of its own,
   236 devices for the schematic's 53, and loop runs with that netlist were
   stopped unfinished after 12 minutes, beside nine other runs. With the fingers
   merged (57 devices) a loop run took 686 CPU-s at tt at reltol 1e-3 and
   chgtol 1e-15, about 1.8 times the first-cut OTA at the same settings.


Margin in the non-overlap gaps
   Twice a clock the first OTA holds Ci1 with every switch open, and Cs2 no
   longer loads its output. ota_ac checked only the phases until the review
   of the drawn OTA, and it now holds every network that either OTA passes
   through in a clock: phi1, phi1d alone, the gap and phi2 for the first OTA,
   and phi1, the gap and phi2 for the second. The other moments of a clock
   (p2d alone high, the gap after it) gave the same margins within 0.01
   degree in a one-off run of all six states at ff_hot and ss_hot (run W0).
   With the integrators' wire loads added, the first OTA's gap read 45.25
   degrees at ff_hot (24.2 MHz crossover) and 45.75 degrees at ss_hot on the
   extraction (run W1). Two 7 by 7 um MIM capacitors across its outputs,
   facing opposite ways (0.2 pF), raised the worst network at each corner to
   53.48 degrees at ff_hot (19.0 MHz) through 56.76 degrees at ss_cold (run
   W2). The settling error rose from 0.00039 to 0.00048% at ss_cold and from
   0.00045 to 0.00056% at ss_hot. ota_swing at ss_cold stayed at 66.52 dB and
   0.856 V. The noise density at 1 kHz and the white floor did not move
   (107.57 and 35.46 nV/rtHz at tt), but the sampled noise bandwidth fell
   from 14.7 to 12.2 MHz at tt and from 14.2 to 11.8 MHz at ff_hot, which
   lowers the sampled white variance by 16.6%. A capacitor draws no supply
   current.

   The held decks between the phases hold the clock generator's delay node
   and every floating plate and refresh capacitor at their clocked values.
   Left to leakage, the phi1d deck at ss_hot took 700 to 1000 Newton
   iterations, fell back to gmin stepping and left the comparator's latch
   balanced at 0.921 V, which the rail check failed.

   Runs W1 and W2 are ``signoff sim signoff/vesdm2.toml BENCH --corner C``
   for ota_ac at the five corners, settling at ss_cold and ss_hot, ota_swing
   at ss_cold without samples and noise at tt and ff_hot, on commit 41c4b7e
   (wire loads and the new bench) and 162c5f8 (the load capacitor). Run W0
   was a one-off copy of ota_ac on commit 41c4b7e that held all six states.

Model
-----

Noise bandwidth from a gate-referred source
   The first form of the noise bench's bandwidth_hz integrated the transfer
   from the OTA's input-referred source (vinj_inp) to the summing nodes. At
   tt it fell from 1 to 0.18 at 100 MHz and then rose again to 0.48 at
   1 GHz, because a source in series with the gate drives the summing node
   through the input pair's gate capacitance, which the devices' channel
   noise does not. The bench now runs a second noise analysis and adds up
   each OTA transistor's own output noise less its 1/f part, so every
   device's noise reaches the output through its own path.

Noise at the summing node with a slow tail
   Taken at the summing nodes, that noise fell only as f^-0.6 above 200 MHz
   at ff_cold, which left 6.4% of its power beyond the 1 GHz end of the
   sweep, and the run failed. The charge that a clock keeps is set by the
   voltage across the sampling capacitors, behind the phi2 switch, whose
   on-resistance with Cs1 filters the summing node's noise. Across the
   capacitors the noise falls as f^-1.2 there, and the tail beyond 1 GHz is
   well under the 5% that the integration accepts. At tt bandwidth_hz went
   from 16.5 MHz at the summing nodes to 15.3 MHz across the capacitors, and
   the model's SNDR from 80.78 to 81.06 dB (model bench, single runs at tt).

Kit inverter missing from a command bench
   The model bench's comparator run stopped on an unknown subcircuit,
   sky130_fd_sc_hd__inv_1, the bit load of the comparator fixture. signoff
   adds the kit's standard cells to deck benches alone, so the model bench
   copies that subcircuit from the kit's library into its run folder.

Swing walk that stops short
   At ff_cold the first OTA keeps more than 54 dB to the end of the swing
   walk (1.23 V), and with Cs1 at 2 fF (the planted unit slip) the walk
   moves the output by about 1 mV in all. The ota_swing bench fails both,
   but the model must still take a clip level, and a crash would hide the
   slip from the sndr row. The model bench takes the gain over the span
   that the walk covers and the end of the walk as a lower bound of the
   swing, and prints span_v and swing_bounded beside them. The lower bound
   clips the model earlier than the OTA would, which can only lower its
   SNDR.

The Cs1 slip at the hot corners
   In run G4 the planted Cs1 slip was not caught: the model bench printed
   -16.4 dB at tt, ss_cold and ff_cold but stopped at ss_hot and ff_hot,
   and a crash is no catch. With 2 fF on the summing nodes in phi2 the
   first OTA's input common mode is barely refreshed, junction leakage
   moves it at 125 C, and the common-mode loop gain of the held phi1 network
   stayed below 1 from 10 kHz up, so ota_ac found no phase margin. The model
   takes the gains alone, and the model bench now leaves the margins out.
   At ff_hot the walk then moved the output by 1 mV with input steps of a
   few microvolts, whose solver noise read as 38 dB of incremental gain and
   a swing of 0. A walk that covers less than +-0.5 V now gives only its
   reach, as a lower bound of the swing. Both corners then read -16.4 dB
   (model bench on the patched copy, single runs).

In-band noise shares
   The OTA's density at 1 kHz is mostly 1/f noise, but the band's noise is
   not. With the parameters of run M1 the white noise that every clock
   samples is 39.1 to 47.8% of the in-band noise over the corners, 1/f noise
   32.6 to 39.5% and kT/C 19.1 to 21.5%. The model bench prints these shares
   (share_white_pct, share_flicker_pct, share_ktc_pct), worked out from its
   parameters in the bins and under the window of the SNDR, and the density
   of its input noise sequence at 1 kHz (sequence_1k_nv). The sampled white
   noise scales as kT over the first OTA's effective load in phi2, so it is
   the larger lever for the 80 dB stretch row: with run M1's parameters at
   ff_hot the model gives 80.3 dB with that variance halved and 80.8 dB
   without 1/f noise.

1/f coefficient from 30 Hz
   flicker_k was fitted from 100 Hz, while bins 2 to 6 hold a third of the
   band's 1/f power and the excess over the white floor falls as f^-1.20 at
   10 Hz to f^-1.14 at 1.8 kHz. Fed the bench's own spectrum, the model gave
   0.23 dB less at tt and 0.26 dB less at ss_hot. The noise bench now sweeps
   from 10 Hz, and flicker_k / f takes the power of the excess from 30 Hz to
   2 kHz, so the model keeps one 1/f parameter. A run at 100 points a decade
   agreed within 0.005%. flicker_k rose from 1.158e-11 to 1.320e-11 V^2 at
   tt and from 1.352e-11 to 1.534e-11 V^2 at ss_hot (runs N0 and N1), and
   sndr_db fell from 81.06 to 80.86 dB and from 80.31 to 80.08 dB (runs M0
   and M1). The model is still 0.05 to 0.11 dB optimistic, because the
   window's leakage from bin 1 finds the spectrum above flicker_k / f there.
   A fitted exponent (1.162 at both corners) would remove that but add a
   parameter.

   Runs N0 and N1 are the noise bench and M0 and M1 the model bench, each
   ``signoff sim signoff/vesdm2.toml BENCH --corner C`` on commit 284a176
   (N0, M0) and b86e0af (N1, M1), before the first integrator's load
   capacitor.

Chopper
-------

The runs named here are ``signoff sim signoff/vesdm2.toml BENCH --corner C``
on the extracted OTA, made while the chopper was built (runs H1 to H20).

Output chopper opening with the input chopper
   In the first cut both choppers switched on one pair of phases. The chopper
   bench at tt read an offset of -0.201% FS chopped against 0.0071% FS
   plain (run H1), and the loop at tt, xin = 0.5, read 0.632% FS (run H2).
   y1 grew by 0.6% of itself at every flip, so the drift followed y1's mean
   and not the OTA. The output chopper's switches inject a charge that depends
   on y1 (their channels sit at 0.9 V plus or minus y1/2), and with the OTA's
   inputs still on the summing nodes the input pair's gate capacitance took a
   share of it across to the other side at each swap. The output chopper now
   runs on delayed copies of the chop phases, so the input chopper has parted
   the OTA from the summing nodes before the output switches open, as in
   bottom-plate sampling. The chopper bench then read 0.0054% FS at tt (run
   H3) and the loop 0.0158% FS (run H4), the figure of the unchopped loop.

Chop non-overlap at ff_cold
   With 40 um of res_high_po in the chop delays, the output chopper's
   non-overlap was 3.23 ns at ff_cold against the 3 ns of the clock rows
   (run H5). 50 um gives 3.93 to 6.49 ns over the corners (run H6). The last
   make edge then lands 8.7 ns (ff_cold) to 16.7 ns (ss_hot) after phi2
   falls, 0.35 ns after phi1 rises at ff_cold and before it elsewhere.

Cost of the chopped loop
   The chopper adds 48 devices to the first integrator and the divider 66.
   At tt a 64-clock loop run took 108.4 CPU-s against 73.8 without them (run
   H7, one thread each, side by side): 14% more Newton iterations (130620
   against 114150), 31% more rejected time points, and 30% more load time
   for each iteration. The whole 256-clock loop_dc run at tt took 466 CPU-s
   (run H4) against 280 to 315 in run G9. The divider's phase buffers were
   cut from two stages to one, which saved 16 devices. In the whole CI a
   loop_dc run took 423 to 489 CPU-s beside seven other runs, and the CI
   298.5 CPU-minutes against 171.6 before the chopper (runs G10 and G8).
   Nothing else was found that cuts the cost without loosening the decision
   window or the tolerances that the loop deck was validated with, and the
   figure stands in signoff/pending as cpu_budget.

Margin with the choppers in the loop
   The choppers put about 100 ohm (at the 0.5 V summing nodes) and 0.4 to
   1.35 kohm (at the outputs) in series with the first OTA. The output
   chopper's resistance between the OTA's own output and Ci1 acts as a lead
   resistor in the hold networks, and the first OTA's margin in the gap rose
   from 53.48 degrees at ff_hot (run G8) to 58.79 to 61.23 degrees over the
   corners (run G10). The second OTA's gap, unchanged, is now the lowest
   network at 57.87 degrees (ff_hot).

Chopper bench reading the integrator's leak
   With the input at zero and the DAC alternating, y1 toggled between its
   start and 0.2 V below it, and the leak of the first integrator, about
   (k1 + 2 Cin/Ci1)/A a clock when chopped, turned that mean of -0.1 V into
   a drift of the same size as the offset that the bench reads: 0.019% FS at
   ss_cold without mismatch (run H10). Half a step of input in the first
   clock now centres y1 on its start, and the bench prints the mean of y1.
   It then read 0.00044% FS at tt and 0.0040% FS at ss_cold, with y1's mean
   at 7.8 and 0.25 mV (run H12). The DAC step that refers the drift to the
   input is read from the plain run, because the chopped y1 carries the
   offset at fs/2 in step with the DAC.

Chopper bench at ss_hot_low_rc
   At the crossings the chopper bench read 0.254% FS chopped and 0.262% FS
   plain at ss_hot_low_rc, and at most 0.0018% FS elsewhere (run K3). The
   same figure in both modes pointed away from the OTA: y1 was still
   settling from the start until about clock 12 there, with 8 mV left over
   the pair of clocks 8 and 10, and 0.001 to 0.002 mV a pair from clock 12 on
   (H18, the same deck over 60 clocks with y1 written out). The bench had
   been cut from clock 16 to clock 8 to save time. It now reads the drift from
   clock 16 to clock 32 again.

Residual offset over mismatch
   With the drift read from clock 16, the chopper bench read 0.126% FS in
   sample 1 of the four at ss_cold, against 0.0709% FS from clock 8 in run
   G10, and 0.0059 to 0.0217% FS in the others, while plain mode read 0.44 to
   0.83% FS in the same samples (run H19). At tt without mismatch it read
   0.0004% FS. The residual is therefore about a seventh of the plain offset
   in the worst sample and depends on the window, so it is not a fixed
   offset. A DAC in the loop's idle pattern (+ + - -), which shows both chop
   states the same levels of y1 on average, moved the largest reading to
   sample 4 (0.121% FS) and left sample 1 at 0.016% FS (run H20), and was not
   kept. The charge injection of the chopper switches, their mismatch, and
   the charge that the OTA's gates carry between the summing nodes were each
   estimated at 0.02% FS or less by hand, and the mechanism of the larger
   readings was not found. chopper_offset_mismatch stands in signoff/pending.

Chopper bench against a tight run
   One mismatch sample at ss_cold was run again at reltol 1e-5 and chgtol
   1e-15. It read 0.0396% FS chopped and 0.6021% FS plain, against 0.0405
   and 0.6012% FS at the bench's own settings (run H15, on the bench before
   the half step). The bench's settings resolve its figure to about
   0.001% FS.

Loop offset over mismatch, chopped
   ``make mismatch`` ran the loop at ss_cold, xin = 0, chopped and plain over
   the same 8 samples (run MM3). Plain, the windowed means lie 0.13 to
   0.70% FS from zero, as the first OTA's offset sets them. Chopped, five
   samples read 0 or 0.0158% FS, the window's two smallest steps. Sample 8
   read -1.72% FS: with the offset chopped away the loop sits in its idle
   pattern (+ + - -) with slips a few times a run, and one slip of two bits
   fell at the centre of the triangular window, whose weight there is 112 of
   12656. The bits outside the slips agree with a mean of zero, so one
   256-clock run at xin = 0 does not resolve the chopped offset better than
   the slip that it happens to catch. Samples 5 and 6 failed the check that
   one threshold explains every decision. In both the only decision against
   the run's threshold is the first one after the start (clock 1), taken on
   0.03 mV while the output chopper closed at the rise of phi1 for the first
   time, and in plain mode the same samples decided that clock as their
   threshold says. Neither was repaired. Both stand in signoff/pending as
   loop_offset_chopped.
