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

Loop run time
   A transient step of 2 ns also capped ngspice's internal step at 2 ns, and a
   loop run took 2.2 CPU-s a clock. A 20 ns step, KLU and chgtol = 1e-13 cut
   that to 0.54 CPU-s a clock, before the undecided bits below forced a 5 ns
   ceiling and reltol = 1e-4 (1.6 CPU-s a clock at tt, run B of the README).
   A loop run at ff_cold costs 1.8 times one at tt (run E), from more Newton
   iterations a time point and more time points; the cause is not found.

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

Solver tolerance in the comparator bench
   At reltol 1e-3 node voltages are held to about 1.6 mV, and sub-millivolt
   decisions came out wrong. The comparator bench sets reltol 1e-4.
