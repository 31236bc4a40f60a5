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
   CM loop at 49 degrees, and five of eight units on cmg still left 42.5
   degrees at ss_hot in the second integrator's hold phase (ota_ac, corner
   runs after the tail cascode). Four of the eight output-source units now take
   cmg and four take cmref, the sense capacitors are 167 fF, and 0.5 pF from
   the control net to vdd divides the CM return further. The CM margin there
   rose to 70.9 degrees at ss_hot and 72.9 at tt, while the differential
   margin went from 58 to 52 degrees at tt.

cmref replica off by 25%
   A 2.4 um replica did not match the 12 um output sources, because the kit
   bins narrow devices separately. Every output source and the replica are
   now made of one 4.8 um finger, and the schematic gives them as nf fingers
   of that width (the kit bins on w/nf, checked against repeated instances).

Folding nodes at 0.58 V at ss_hot
   A single long nfet diode as the n-cascode bias did not track temperature,
   which limited the swing to +-0.47 V. Each cascode bias is now a replica
   cascode over a long device in triode.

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
   loop run took 2.2 CPU-s a clock. The loop decks now use a 20 ns step, which
   lets the solver take long steps inside a phase, and KLU.

Solver tolerance in the comparator bench
   At reltol 1e-3 node voltages are held to about 1.6 mV, and sub-millivolt
   decisions came out wrong. The comparator bench sets reltol 1e-4.
