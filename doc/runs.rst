Runs
====

Every run behind a figure of the README, the datasheet or the design notes,
with what was run and where. Each name is used once. CPU time is by
``/usr/bin/time`` where a run gives it, and wall time is that of the run
alone unless other runs are named beside it.

G
   ``bash .ci/run`` on a clean clone of commit 85f9a05 with the shared
   folder beside it, an empty HOME and CI=true: pytest 85 passed, then
   ``signoff run signoff/ota.toml``, which ended ``SIGNOFF PASS ota: 6
   passed`` (drc, lvs, pex, spec on the extraction at the five corners, all
   three faults caught); ``signoff run signoff/vesdm2.toml`` ended ``SIGNOFF
   OPEN vesdm2 (not signed off): 1 passed; open: spec``, 12 of 14 rows met
   with sndr and model_agreement pending; exit 0, 37.2 minutes of wall time
   and 254.5 CPU-minutes (15,190 s user and 79 s system, from
   ``/usr/bin/time`` around ``.ci/run``) (this machine, 2026-12-23, 8 cores,
   beside one plain ngspice run).

G2
   ``bash .ci/run`` as in G on a clean clone of commit 5941069, which adds
   the model core and its tests: pytest 165 passed, the same two verdicts
   and the same figures in every row; exit 0, 32.9 minutes of wall time and
   231.3 CPU-minutes (13,804 s user and 71 s system), alone on the machine
   (this machine, 2026-12-23, 8 cores).

G3
   ``git clone . ../ci-clone && cd ../ci-clone && bash .ci/run`` on commit
   70b7f75 (the shared comparator fixture and the model's shared window),
   with the shared folder beside it, an empty HOME and CI=true: pytest 165
   passed, the same two verdicts and the same figures in every row; exit 0,
   31.8 minutes of wall time and 222.0 CPU-minutes (13,254 s user and 68 s
   system), alone on the machine; the longest bench was loop_dc at ff_cold,
   xin = 0, about 719 s from the first to the last file of its run folder
   (this machine, 2026-12-24, 8 cores).

G4
   ``git clone . ../ci-clone && cd ../ci-clone && bash .ci/run`` on commit
   2540b90 (the model and agreement benches and the Cs1 fault), with the
   shared folder beside it, an empty HOME and CI=true, alone on the machine:
   pytest 223 passed; ``SIGNOFF PASS ota: 6 passed``; ``signoff run
   signoff/vesdm2.toml`` met all 14 rows (spec 14 of 14) but ended ``SIGNOFF
   FAIL vesdm2``, because the Cs1 fault made the model bench stop at ss_hot
   and ff_hot instead of printing a figure there (design notes, The Cs1 slip
   at the hot corners); exit 1, 45.7 minutes of wall time and 296.3
   CPU-minutes (17,677 s user and 103 s system) (this machine, 2026-12-24, 8
   cores).

G5
   ``git clone . ../ci-clone && cd ../ci-clone && bash .ci/run`` on commit
   3366915 (the datasheet, and the model bench without margins and with a
   short walk's reach), with the shared folder beside it, an empty HOME and
   CI=true, alone on the machine: pytest 224 passed; ``SIGNOFF PASS ota: 6
   passed; not applicable: lef, rebuilt, goals`` and ``SIGNOFF PASS vesdm2:
   3 passed; not applicable: logic, liberty, arcs, reference, rebuilt,
   goals``, every row's figure equal to G4's (values.csv compared) and the
   Cs1 fault caught at every corner (-16.39 dB); exit 0, 46.8 minutes of
   wall time and 309.5 CPU-minutes (18,462 s user and 108 s system) (this
   machine, 2026-12-24, 8 cores).

G6
   ``git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true
   /usr/bin/time -v bash .ci/run`` on commit bcee1d6 (loop deck at chgtol
   1e-13, the gap networks with the first integrator's 0.2 pF load, wire
   loads, the noise shares, the threshold check, the swing walk at chgtol
   3e-13): pytest 263 passed; ``SIGNOFF PASS ota: 6 passed``; vesdm2 spec 14
   of 14 met but ``SIGNOFF FAIL vesdm2``, because under the Cs1 fault the
   model bench stopped at tt and ff_hot (the swing walk no longer reached
   zero output); exit 1, 32.0 minutes and 185.3 CPU-minutes. The swing walk
   was then put back to its former settings (commit after bcee1d6), and
   ``signoff run signoff/vesdm2.toml --only faults`` on a clean clone caught
   the fault (PASS faults 1 of 1); the whole CI was not rerun on the final
   commit (this machine, 2026-12-24, 8 cores).

G8
   ``git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true
   /usr/bin/time -v bash .ci/run`` on commit d739299 (the cheaper block
   benches and the loop's offset over mismatch): pytest 263 passed;
   ``SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals``
   (faults 3 of 3) and ``SIGNOFF PASS vesdm2: 3 passed; not applicable:
   logic, liberty, arcs, reference, rebuilt, goals`` (spec 14 of 14, the Cs1
   fault caught at every corner with -16.39 dB); exit 0, 28.0 minutes of
   wall time and 171.6 CPU-minutes (10,182 s user and 116 s system) (this
   machine, 2026-12-24, 8 cores, alone).

G9
   the same procedure as G8 on commit 3742a44 (documents alone changed since
   d739299): pytest 263 passed; ``SIGNOFF PASS ota: 6 passed; not
   applicable: lef, rebuilt, goals`` and ``SIGNOFF PASS vesdm2: 3 passed;
   not applicable: logic, liberty, arcs, reference, rebuilt, goals``, every
   row's figure as in G8 (the rows' figures of values.csv compared by
   reading); exit 0, 27.7 minutes of wall time and 168.7 CPU-minutes (10,006
   s user and 114 s system) (this machine, 2026-12-24, 8 cores, alone).

G10
   ``git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true
   /usr/bin/time -v bash .ci/run`` on commit 3035e42 (the chopped first
   integrator, its rows and fault, the chop network of ota_ac): pytest 279
   passed; ``SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt,
   goals`` (faults 3 of 3) and ``SIGNOFF PASS vesdm2: 3 passed; not
   applicable: logic, liberty, arcs, reference, rebuilt, goals`` (spec 18 of
   18, faults 2 of 2); exit 0, 50.4 minutes of wall time and 298.5
   CPU-minutes (17,743 s user and 166 s system) (this machine, 2026-12-24, 8
   cores, beside two signoff sim runs for part of it).

G11
   the same procedure as G10 on commit 9ce33ca (the chopper bench read from
   clock 16): pytest 285 passed; ``SIGNOFF PASS ota: 6 passed; not
   applicable: lef, rebuilt, goals``; ``SIGNOFF FAIL vesdm2 (not signed
   off): 1 passed; failed: faults; open: spec``, spec 17 of 18 with
   chopper_offset_mismatch open and the stuck divider fault not judged; exit
   1, 65.6 minutes of wall time and 295.0 CPU-minutes (17,548 s user and 155
   s system) (this machine, 2026-12-24, 8 cores, beside the five runs of
   T4).

F
   ``signoff run signoff/vesdm2.toml --only faults`` on a clean clone of
   commit ca6c661, after ``make setup`` and ``make layout``, with an empty
   HOME (this machine, 2026-12-24).

K3
   ``signoff sim sweeps/sweeps.toml clock_generator chopper ota_ac settling
   startup --corner
   ff_hot_low_supply,ff_cold_low_supply,ss_hot_low_rc,ff_cold_high_rc
   --samples 0 -j 7`` on commit 3035e42 (this machine, 2026-12-24, beside
   run T4).

T4
   the loop_dc decks of run G10 at xin = 0.5 at the five corners in plain
   ngspice with chgtol 1e-16, no bypass and a 2 ns ceiling, five at once
   (this machine, 2026-12-24).

H1 to H20
   single benches while the chopper was built, ``signoff sim
   signoff/vesdm2.toml BENCH --corner C`` (with ``--samples 4`` for the
   chopper's samples) on the drafts between commits 6d88bb6 and 9ce33ca, and
   plain ngspice copies of their decks: H1 and H2 the chopper bench and
   loop_dc at tt with both choppers on one pair of phases; H3 and H4 the
   same with the output chopper on delayed phases (H4 466 CPU-s by
   ``/usr/bin/time``); H5 and H6 the clock bench at the five corners with 40
   and 50 um chop delays; H7 64-clock loop runs at tt with ``rusage``,
   before and after the chopper; H8 ota_swing at ss_cold without mismatch;
   H9 the model bench at ff_hot; H10 and H12 the chopper bench before and
   after the half step; H11 the chopper bench with
   ``tests/faults/chop_divider_stuck.patch`` applied; H13 and H14 ota_ac
   with the chop network at the five corners; H15 one chopper sample at
   reltol 1e-5 and chgtol 1e-15; H16 ota_ac of ``signoff/ota.toml`` at
   ff_hot with ``tests/faults/ncascode_length.patch`` applied; H17 startup
   at ff_cold, agreement at ss_hot, settling at ss_cold and noise at tt; H18
   the chopper deck of run K3 at ss_hot_low_rc over 60 clocks with y1
   written out; H19 and H20 the chopper bench at tt and ss_cold with 4
   samples each, reading from clock 16, with the alternating DAC (H19,
   commit 9ce33ca) and with the DAC in the idle pattern (H20, a draft) (this
   machine, 2026-12-24, 8 cores, up to eight runs at once).

MM3
   ``signoff sim sweeps/sweeps.toml loop_offset loop_offset_plain --samples
   8 -j 6`` and ``signoff sim sweeps/sweeps.toml settling --corner ss_cold
   --samples 5 -j 2`` (the loop and settling parts of ``make mismatch``) on
   the cells of commit 4d02dc6, which are those of 3035e42 (this machine,
   2026-12-24, beside other runs).

K2
   ``make crossings CORES=8`` on the cells and benches of commit d739299
   (doc/crossings.rst) (this machine, 2026-12-24, 8 cores, beside one ``make
   loop``).

K
   ``make crossings CORES=8`` on commit f18cb25 (doc/crossings.rst) (the
   same machine).

Q0
   ``signoff sim signoff/vesdm2.toml model ota_ac noise comparator --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot -j 8`` and ``signoff sim
   signoff/vesdm2.toml ota_swing --corner ss_cold`` (40 samples) on commit
   cf73f5b, the benches before they were made cheaper (this machine,
   2026-12-24, 8 cores, beside other runs).

Q1
   the same benches and settling on the cheaper benches of commit ce7033b
   and its drafts, three to eight runs at once, ota_swing under
   ``/usr/bin/time`` (the same machine).

Q2
   the loop deck of commit cf73f5b at tt, xin = 0.5, in plain ngspice with
   signoff's start-up file and ``rusage``, with the settings of the table in
   ``doc/design_notes.rst`` (Loop run: three more attempts), three to five
   runs at once (the same machine).

Q3
   ``signoff sim signoff/vesdm2.toml model`` at the five corners on a copy
   of commit ce7033b with ``tests/faults/cs1_unit.patch`` applied (the Cs1
   fault), and on a draft with 20 clocks in the held decks' clocked run (the
   same machine).

V
   ``signoff sim signoff/vesdm2.toml loop_dc -j 6`` on a draft loop deck at
   reltol 3e-4 with the window from 1.5 ns before the decision, at the five
   corners and three inputs (3545 CPU-s for the fifteen runs, under
   ``/usr/bin/time``) (the same machine, beside run VX).

VX
   ``signoff sim sweeps/sweeps.toml loop_dc --at xin=0.5`` on the same draft
   at the four crossings, two at a time (the same machine).

MM
   ``make mismatch CORES=8`` on commit f18cb25 (doc/crossings.rst) (the same
   machine).

MM2
   ``make mismatch CORES=8`` on commit 13329d5 (comparator_offset over 40
   samples at tt, settling over 5 and loop_offset over 8 at ss_cold):
   comparator offset -31.0 to +19.0 mV (standard deviation 11.2 mV), as in
   MM (this machine, 2026-12-24, 8 cores, alone).

B
   the loop deck of commit f18cb25 in plain ngspice at the five corners, xin
   = 0.5, eight runs at once (the same machine).

N
   the same deck without bypass at ff_hot_low_supply, xin = 0.5 (the same
   machine).

T, T2
   the loop deck at xin = 0.5 in plain ngspice with gear, reltol 1e-4,
   chgtol 1e-16, no bypass and a 2 ns ceiling: T at tt and ff_cold (2411 and
   2633 CPU-s), T2 at the other three corners and the four crossings (1236
   to 1480 CPU-s) (the same machine).

S
   ``signoff sim signoff/vesdm2.toml BENCH --corner C`` for single benches
   on commit f18cb25 and its parent, under ``/usr/bin/time`` (the same
   machine, beside the runs of T2).

L
   ``signoff sim signoff/vesdm2.toml loop_dc --corner C --at xin=0.5`` at
   the five corners at once, on the loop deck without bypass (commit
   faa5904), each under ``/usr/bin/time`` (the same machine, beside two
   other runs).

M
   ``signoff sim signoff/vesdm2.toml model`` (and ``agreement`` at tt) on
   the model bench of commit 2540b90 and the one before it, under
   ``/usr/bin/time``, up to four runs at once (the same machine).

X4
   ``signoff sim signoff/vesdm2.toml ota_swing`` without samples at the five
   corners on commit 1cffd95 (the same machine).

C
   ``signoff sim signoff/vesdm2.toml clock_generator comparator --corner
   tt,ss_cold,ss_hot,ff_cold,ff_hot`` on the fingered logic of commit
   3a1782f (the same machine).
B0
   ``signoff sim signoff/vesdm2.toml loop_dc --corner tt --at xin=0.5`` and
   ``signoff sim signoff/vesdm2.toml model --corner tt`` on commit 9817ef1,
   side by side under ``/usr/bin/time`` (382 and 164 CPU-s), then
   ``scripts/loop_dc_post.py --agreement-at 0.5`` of commit e5da280 on the
   loop's run folder by hand with signoff's environment (186 CPU-s) (this
   machine, 2026-12-25, 8 cores, two runs at once).

A1
   the held decks' clocked run at tt from run B0's model folder, in plain
   ngspice with signoff's start-up file, as written by commit 9817ef1 and
   with the ``save`` line of commit e5da280, side by side under
   ``/usr/bin/time`` (this machine, 2026-12-25, beside runs O1 and W1).

A2
   run B0's loop deck at tt, xin = 0.5, cut to 48 clocks with ``rusage all``
   in plain ngspice, as it stands and with itl4 = 20, itl4 = 40 and maxord = 3
   (this machine, 2026-12-25, three at once, beside runs O1 and W1).

O1
   ``signoff sim`` of ``signoff/ota.toml``'s ota_ac at the five corners, on
   commit e5da280 with ``benches/ota_ac.py`` and on a copy of that
   configuration naming ``benches/ota_alone.py`` (the bench of commit
   66d5c86), each under ``/usr/bin/time``; the latter also on a copy of the
   tree with ``tests/faults/ncascode_length.patch`` applied and ``make
   layout`` rebuilt (this machine, 2026-12-25, two at once, beside run W1).

W1
   ``signoff sim signoff/vesdm2.toml ota_swing`` at the five corners without
   samples and at ss_cold over its 40 samples (``-j 3``) on copies of commit
   e5da280, as it stands and with three drafts of the walk (fewer PWL points
   and a 50 ns ceiling; the same with 4 settle clocks; the same with
   breakpoints every 1 ns from 502 to 526 ns of each clock), each under
   ``/usr/bin/time``, with the chop phases saved, and single runs of sample 1
   at ss_cold with other settings and in a tight run (reltol 1e-4, chgtol
   1e-15, no bypass) (this machine, 2026-12-25, up to three at once, beside
   run O1).

L1
   ``git clone`` of commit 5bca5ec, then ``HOME=$(mktemp -d) taskset -c 2-7
   /usr/bin/time -v make loop`` in it: the venv, the OTA's layout and
   extraction, and the loop at tt, xin = 0.5, which printed error_pct = 0,
   power_uw = 188.3, model_mean = 0.5 and difference_pct = 0; exit 0,
   10.4 minutes and 619 CPU-s (this machine, 2026-12-25, beside run G12 on
   the other two cores).

G12
   ``git clone . ../ci-g12 && cd ../ci-g12 && HOME=$(mktemp -d) CI=true
   taskset -c 0,1 /usr/bin/time -v bash .ci/run`` on commit 5bca5ec (the
   agreement from loop_dc's run at xin = 0.5, the Cs1 fault on
   sndr_typical, the OTA-alone bench of the ota configuration, the clocked
   run's saved nets), with the shared folder beside it: pytest 297 passed;
   ``SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals``
   (faults 3 of 3); ``SIGNOFF OPEN vesdm2 (not signed off): 1 passed; open:
   spec, faults`` (spec 18 of 19 with chopper_offset_mismatch open, the Cs1
   fault caught with -16.39 dB at tt and the stuck divider not judged, both
   open items pending); every row's figure as in G10; exit 0, 95.0 minutes
   of wall time and 179.5 CPU-minutes (10,677 s user and 92 s system) (this
   machine, 2026-12-25, pinned to two of its eight cores, with run L1 on
   other cores for its first 11 minutes).

R1
   a KLayout script of licon.15 in ``klayout.db``: licon on poly and off
   diffusion and tap, checked for npc enclosing it by 0.1 um (euclidian),
   with npc.1 and npc.2 beside it. On ``build/gds/ota.gds`` of commit
   ec66597 it gave 8 markers, each 0.09 um wide, at y = -125.20 to -124.95
   um in the switch row; on that of commit a0e75f7 and on run G13's it gave
   none, and no npc.1 or npc.2 marker on either (this machine, 2026-12-26).

G13
   ``git clone . ../ci-g13 && cd ../ci-g13 && HOME=$(mktemp -d) CI=true
   taskset -c 0,1 /usr/bin/time -v bash .ci/run`` on commit a0e75f7 (npc
   0.1 um past every poly contact of the drawn OTA), with the shared folder
   beside it: pytest 307 passed; ``SIGNOFF PASS ota: 6 passed; not
   applicable: lef, rebuilt, goals`` (faults 3 of 3); ``SIGNOFF OPEN vesdm2
   (not signed off): 1 passed; open: spec, faults`` (spec 18 of 19 with
   chopper_offset_mismatch open at 0.126% FS, the stuck divider not judged,
   both pending); every row's figure as in G12; exit 0, 127.8 minutes of
   wall time and 242.6 CPU-minutes (14,434 s user and 119 s system), with
   loop_dc runs of 415 to 675 s from the first to the last file of the
   loop (this machine, 2026-12-26, pinned to two of its eight cores, alone
   but for run R1 on its GDS).

L2
   ``git clone`` of commit a0e75f7, then ``HOME=$(mktemp -d) taskset -c 0,1
   /usr/bin/time -v make loop`` in it: error_pct = 0, power_uw = 188.3,
   model_mean = 0.5 and difference_pct = 0; exit 0, 10.1 minutes and 607
   CPU-s (this machine, 2026-12-26, alone, after run G13).

S1
   the comparator deck of run G13's loop_dc folder at ff_cold, xin = 0.5,
   in plain ngspice: 28.7 CPU-s alone on core 0, 25.1 and 26.0 CPU-s as two
   copies at once on cores 0 and 1, and 26.1 and 26.9 CPU-s on cores 0 and
   4 (this machine, 2026-12-26, after run L2).

Figures of run X4
-----------------

ota_swing without samples at the corners outside its row: 67.04 dB and
1.087 V at tt, 65.77 dB and 0.696 V at ss_hot, 67.22 dB and 0.982 V at
ff_hot. At ff_cold the OTA stayed above 54 dB to the end of the walk
(1.23 V), so the bench could not place swing_v and failed its run there.
That corner is not one of the row's.
