Crossings of the operating ranges, and mismatch
===============================================

The specification's ranges allow process, supply, temperature and the
passives to fall in combinations that the five sign-off corners do not hold.
Each block's shortest bench and the loop at the three DC inputs ran once at
four such crossings, outside CI, with ``make crossings`` (run K below):

================== ======= ====== ===== ========================================
Corner             Process Supply Temp  Passives
================== ======= ====== ===== ========================================
ff_hot_low_supply  ff      1.6 V  125 C low res and cap
ff_cold_low_supply ff      1.6 V  -55 C low res and cap
ss_hot_low_rc      ss      1.6 V  125 C low res and cap (passives against
                                        the transistors)
ff_cold_high_rc    ff      2.0 V  -55 C high res and cap (passives against
                                        the transistors)
================== ======= ====== ===== ========================================

The corners are in ``sweeps/sweeps.toml``, which includes the project's
configuration and adds them with the sampled rows of the matching table.

Figures
-------

Run K2, every row met at every crossing, on the cells and benches of commit
d739299: the OTA is the merged extraction in both integrators, with the
first integrator's 0.2 pF load and the integrators' wire loads, and the
clock generator and the comparator are schematics. The margins are the
worst over every network that ota_ac checks; at each crossing the lowest
differential margin is the first OTA's in the gap and the lowest
common-mode margin the second OTA's in the gap.

=============================== ================== ================== ============= ===============
Figure                          ff_hot_low_supply  ff_cold_low_supply ss_hot_low_rc ff_cold_high_rc
=============================== ================== ================== ============= ===============
clock td (ns)                   3.71               3.58               3.82          5.25
clock non-overlap (ns)          6.59               6.18               6.92          8.46
comparator decision (ns)        0.79               0.93               1.06          0.63
comparator hysteresis (mV)      0.0031             0.0031             0.0031        0.0032
ota gain (dB)                   65.82              66.46              66.48         67.24
differential margin (deg)       53.83              55.15              53.06         57.07
common-mode margin (deg)        71.86              75.59              70.91         75.85
settling error (%)              0.00071            0.00041            0.00032       0.00072
start-up (us)                   5.0                7.0                4.0           7.5
loop error at xin -0.5 (% FS)   0.0316             0                  0.0158        0
loop error at xin 0 (% FS)      0.0158             0                  0.0316        0.0158
loop error at xin +0.5 (% FS)   0.0158             0.0158             0.0158        0
supply power at xin 0 (uW)      184.5              152.4              170.4         202.8
=============================== ================== ================== ============= ===============

No loop run took a decision that one threshold per run does not explain
(loop_dc_post fails a run that does). The settling error is the worst of two
inward and two outward steps, and the hysteresis is read in 5 uV steps, so
it is an upper bound. Run K, on commit f18cb25 before the first integrator's
load, the wire loads, the outward settling steps and the finer comparator
ramp, gave the same verdicts: margins of 56.66 to 59.14 deg differential and
69.71 to 75.33 deg common mode on the phi1 network alone, and settling
errors of 0.00010 to 0.00033% on inward steps.

Loop settings against a tight run
---------------------------------

The loop deck's settings were compared with a tight run (gear, reltol
1e-4, chgtol 1e-16, no bypass, a 2 ns ceiling) at xin = 0.5, 256 clocks, at
the five corners and the four crossings, all on the circuit of commit
f18cb25 to 284a176 (the netlists that the tight runs simulated). The
windowed mean of a run moves in steps of 1/6328 (0.0158% FS), one bit of the
smallest window weight. The earlier settings are chgtol 1e-15 and the
present ones chgtol 1e-13, both with reltol 1e-4, bypass, a 20 ns ceiling and
breakpoints around each decision (design notes, Loop run at chgtol 1e-13).

================== ============ ============ ============ ============= ============= ==============
Corner             chgtol 1e-15 chgtol 1e-13 Tight        Difference,   Difference,   Runs
                                                          1e-15 (% FS)  1e-13 (% FS)
================== ============ ============ ============ ============= ============= ==============
tt                 0.500158     0.500158     0.5          0.0158        0.0158        B, P, T
ss_cold            0.5          0.5          0.499842     0.0158        0.0158        B, P, T2
ss_hot             0.499684     0.499684     0.499684     0             0             B, P, T2
ff_cold            0.500158     0.500474     0.500158     0             0.0316        B, P, T
ff_hot             0.499684     0.499684     0.499684     0             0             B, P, T2
ff_hot_low_supply  0.5          0.499684     0.499526     0.0474        0.0158        K, P, T2
ff_cold_low_supply 0.500158     0.5          0.5          0.0158        0             K, P, T2
ss_hot_low_rc      0.499842     0.5          0.499368     0.0474        0.0632        K, P, T2
ff_cold_high_rc    0.5          0.5          0.500158     0.0158        0.0158        K, P, T2
================== ============ ============ ============ ============= ============= ==============

Every decision of every run agreed with its comparator's input. With chgtol
1e-13, seven of the nine agree with the tight run within 0.02% FS, as with
chgtol 1e-15, but not the same seven: ff_cold differs by two steps and
ss_hot_low_rc by four, and ff_hot_low_supply, which differed by three
steps before, now by one. Every run is more than thirty times inside the
row's 2% FS.

The spread follows from the window. The triangular weights have a second
difference that is zero except at the window's first, middle and last
sample, and the loop's NTF is (1 - z^-1)^2, so summing by parts leaves the
windowed mean equal to the input plus the quantization error at those three
samples over the sum of the weights, which is up to a few steps. Two runs
whose every decision is right but whose integrator states differ by less
than a millivolt at one of those samples can therefore differ by a step or
more. The same deck without bypass (run N) read 0.499526 at
ff_hot_low_supply, the tight run's figure, but in run L it read 0.5 at
ff_hot against the tight 0.499684, and a tighter run still at
ff_hot_low_supply (reltol 3e-5, chgtol 1e-16, a 1 ns ceiling, run TT) read
0.499526 as the tight run did. No setting tried holds the spread within one
step at every corner and crossing, and the difference stands in
``signoff/pending`` as loop_settings_tight. The tight runs were not repeated
on the circuit with the first integrator's load capacitor and the
integrators' wire loads, whose loop runs judge every decision in CI.

On the present netlists (with the first integrator's load capacitor and
the wire loads) the kept deck of ``benches/loop_dc.sp`` reads, against the
tight runs of T3:

================== ============ ============ ============== ==========
Corner             Kept deck    Tight (T3)   Difference     Runs
                                             (% FS)
================== ============ ============ ============== ==========
tt                 0.500158     0.499842     0.0316         G8, T3
ss_cold            0.500158     0.5          0.0158         G8, T3
ss_hot             0.499684     0.499684     0              G8, T3
ff_cold            0.500316     0.5          0.0316         G8, T3
ff_hot             0.5          0.499684     0.0316         G8, T3
ff_hot_low_supply  0.49984      0.499684     0.0158         K2, T3
ff_cold_low_supply 0.49984      0.499842     0              K2, T3
ss_hot_low_rc      0.49984      0.499684     0.0158         K2, T3
ff_cold_high_rc    0.5          0.5          0              K2, T3
================== ============ ============ ============== ==========

Six of the nine agree within 0.02% FS, and tt, ff_cold and ff_hot differ by
two steps (0.0316% FS). A draft deck at reltol 3e-4 with a wider window (runs V
and VX) lay one to four steps away at the five corners and decided a
start-up clock at ff_cold_low_supply against an 11.5 mV input (design
notes, Loop run at reltol 3e-4 and 2e-4), and was not kept.

Runs
----

K2
   ``make crossings CORES=8`` on the cells and benches of commit d739299
   (commit 6fb1e38 changed documents alone), 2026-12-24, on this machine's
   eight cores beside one ``make loop``.
K
   ``make crossings CORES=8`` on commit f18cb25: 1374 s of wall time and
   10,053 CPU-s of user time (``/usr/bin/time``) on this machine's eight
   cores, 2026-12-23, beside two plain ngspice runs.
B
   the loop deck of commit f18cb25 in plain ngspice at the five corners,
   xin = 0.5, eight runs at once (604 to 681 CPU-s each).
T
   the tight loop run at tt and ff_cold (Runs).
N
   the loop deck of commit f18cb25 without bypass in plain ngspice at
   ff_hot_low_supply, xin = 0.5 (801 CPU-s, beside nine other runs).
TT
   the loop deck with reltol 3e-5, chgtol 1e-16, no bypass and a 1 ns
   ceiling in plain ngspice at ff_hot_low_supply, xin = 0.5 (2010 CPU-s,
   about 2900 time points a clock), beside run G.
T2
   the tight loop run at ss_cold, ss_hot, ff_hot and the four crossings, in
   plain ngspice, seven at once (1236 to 1480 CPU-s each).
P
   the loop deck with chgtol 1e-13 (the settings of commit d443bdf) on the
   netlists of commit 284a176, in plain ngspice at the five corners and the
   four crossings, xin = 0.5, three at a time beside other work (226 to
   304 CPU-s each).
P2
   the loop deck with the breakpoints of commit 58534bf (the early window
   in the start-up clocks alone) on the netlists of commit 02ebb4f, in plain
   ngspice at tt, ss_hot and ff_cold, xin = 0.5, three at a time (249 to
   269 CPU-s each).
N
   the loop deck with chgtol 1e-13 and the early window in every clock on
   the netlists of commit 02ebb4f, in plain ngspice at the four crossings,
   xin = 0.5, beside the runs of T3 (217 to 260 CPU-s each).
T3
   the tight loop run on the netlists of commit 02ebb4f, with the first
   integrator's load capacitor and the integrators' wire loads, at the five
   corners and the four crossings, xin = 0.5, seven at once (1264 to
   1529 CPU-s each).

Mismatch samples
----------------

``make mismatch CORES=8`` on commit f18cb25 (run MM: 704 s of wall time and
4472 CPU-s of user time on this machine's eight cores, 2026-12-23, beside
one plain ngspice run) gave the figures of the matching table:

- The comparator's input offset over 40 mismatch samples at tt, from the
  comparator_offset bench, whose ramp spans +-40 mV at 2 mV a clock: mean
  0.03 mV, standard deviation 11.17 mV, from -31.0 mV (sample 21) to
  +19.0 mV (sample 3). The up and down trip points of every sample lie within
  3.3 mV of each other, which is the ramp's step on each side. The loop's
  integrators shape this offset, and the row in ``sweeps/sweeps.toml`` only
  records it.
- The first integrator's settling error over 5 mismatch samples at ss_cold:
  0.00026% to 0.00169% (sample 5), against the row's 0.1%.

The first OTA's input-referred offset over its 40 samples comes from the
ota_swing bench in CI (README, Results).
