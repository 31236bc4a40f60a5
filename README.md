# vesdm2

vesdm2 is a second-order, single-bit switched-capacitor delta-sigma modulator
on SKY130 for the housekeeping channels of a spaceborne fluxgate-magnetometer
front end. It converts a differential input of up to ±0.4 V around 0.9 V into
a bitstream at 1 MHz, for 74 dB SNDR in a 1.95 kHz band (OSR 256), from 1.6 to
2.0 V and from -55 to 125 C. Both integrators are built around a fully
differential recycling folded-cascode OTA with switched-capacitor CMFB. The
clock, the references and a 10 µA bias current come from outside.

Every block is a transistor-level schematic, and the OTA of both
integrators is drawn and extracted: every loop, ac, noise, settling and
swing run simulates its extraction. A model of errors and noise (`model/`)
predicts the SNDR at each corner from block simulations at that corner, and
`doc/datasheet.rst` is the reference manual.

```
            vinp,vinn      y1p,y1n            y2p,y2n
   u ──10k──► first ──────► second ──────► comparator ──► bit
              integrator    integrator     (StrongARM, SR latch)
              Cs1/Ci1       Cs2/Ci2              │
              2/4 pF        0.5/1 pF             │ q, qb
                 ▲             ▲                 ▼
                 └── DAC switches (vrefp, vrefn) ◄── dac_control ◄── p2d
   clk ──► clock_generator ── p1 p1d p2 p2d (and complements) to every switch
   ibias ──► bias ── ib1, ib2 (5 µA each) to the two OTAs
```

## Results

The figures below come from runs G10 and G11, the whole CI on clean clones of
commits 3035e42 and 9ce33ca (README, Runs), with the first integrator chopped
as in every row but dc_mean_plain. The two runs gave the same figure in every
row but the chopper bench's, which G11 reads from clock 16 rather than clock 8,
and the chopper rows below are G11's. The OTA rows are judged on the extracted OTA (signoff's
table words every row "on the schematic" in this configuration, where only
the OTA has a layout), the loop rows on transistors with the extracted OTA in
both integrators and every other block on its schematic, the clock generator,
chop divider, chopper and comparator rows on their schematics with the
extracted OTA where the bench has one, and the sndr rows on the model with its
parameters simulated at each corner.

| Row | Limit | Figures | Runs | Status |
|---|---|---|---|---|
| dc_mean_typical | at most 2 % FS | 0 % FS at tt, at each of xin = -0.5, 0 and 0.5 | G10 | met |
| dc_mean | at most 2 % FS | 0 to 0.0316 % FS over the five corners and three inputs, worst at ff_cold, xin = -0.5 | G10 | met |
| ota_gain | at least 60 dB | 66.27 dB at ss_hot, 66.27 to 67.28 dB over the corners | G10 | met on the extraction |
| phase_margin_differential | at least 45 deg | 57.87 deg at ff_hot (the second OTA in the gap), 57.87 to 59.61 deg over the corners, every network | G10 | met on the extraction |
| phase_margin_common_mode | at least 45 deg | 71.32 deg at ss_hot, 71.32 to 76.16 deg over the corners, every network, the first OTA's chop network 81.65 to 84.64 deg | G10 | met on the extraction |
| settling | at most 0.1 % | 0.0043 % at ss_cold (0.0027 at ss_hot), the worst of two inward and two outward steps | G10 | met on the extraction |
| ota_gain_mismatch | at least 54 dB | 65.13 dB in sample 5 of 40 at ss_cold (65.13 to 67.64) | G10 | met on the extraction |
| sndr | at least 74 dB | 81.90 dB at ff_hot, 81.90 to 86.12 dB over the corners | G10 | met on the model |
| power | at most 450 uW | 188.2 uW at tt, xin = 0 | G10 | met |
| model_agreement | at most 1 % FS | 0.0474 % FS at ff_cold, 0 to 0.0474 % FS over the corners at xin = 0.5 | G10 | met |
| startup | at most 32 us | 7.5 us at ff_cold (1.0 to 7.5) | G10 | met |
| sndr_stretch | at least 80 dB | 81.90 dB at ff_hot, 81.90 to 86.12 dB over the corners | G10 | stretch, met at every corner |
| input_noise | at most 60 nV/rtHz | 125.4 nV/rtHz at ff_hot (85.5 to 125.4) | G10 | stretch, missed |
| clock_delay | 2 to 10 ns | 3.00 (ff_cold) to 6.70 ns (ss_hot) | G10 | met at every corner |
| clock_nonoverlap | 3 to 20 ns | 5.09 (ff_cold) to 11.31 ns (ss_hot) | G10 | met at every corner |
| comparator_hysteresis | at most 5 mV | 0.0031 to 0.0032 mV, read in 5 uV steps, so an upper bound | G10 | met at every corner |
| chop_nonoverlap | 3 to 20 ns | 3.93 (ff_cold) to 6.49 ns (ss_cold), the shorter of the input and output choppers' | G10 | met at every corner |
| chopper_offset | at most 0.1 % FS | 0.00039 % FS at tt | G11 | met |
| chopper_offset_mismatch | at most 0.1 % FS | 0.126 % FS in sample 1 of 4 at ss_cold, 0.0059 to 0.0217 % FS in the others (plain: 0.44 to 0.83 % FS); 0.0044 to 0.0709 % FS from clock 8 in G10 | G11 | missed, pending |
| dc_mean_plain | at most 2 % FS | 0 % FS at tt, xin = 0.5, chop low | G10 | met |

The last four rows are the project's own for the chopper. In run G10 the
stuck chop divider (`tests/faults/chop_divider_stuck.patch`) was caught by
chopper_offset_mismatch with 0.449 to 0.822 % FS in all four samples. In run
G11 the faulted copy read 0.449 to 0.820 % FS, but the row also misses without
the fault, so signoff cannot judge the fault, and both stand in
`signoff/pending`. G11 therefore ended `SIGNOFF FAIL vesdm2`, with that fault
as its only failed item, and the pending row for it was added afterwards. The
Cs1 unit slip is caught by sndr with -16.39 dB at every corner (G10 and G11).

Every transistor row also held at the four crossings of the ranges (run K2,
in `doc/crossings.rst`, where the model was not run), on the netlists before
the chopper; the crossings were not run again. The matching figures come from
runs G10, G11, MM and MM3:

| Figure | Samples | Mean | Standard deviation | Range | Run |
|---|---|---|---|---|---|
| first OTA input offset, ss_cold | 40 | -0.03 mV | 2.31 mV | -4.49 to +4.06 mV | G10 |
| first OTA swing_v, ss_cold | 40 | | | 0.778 to 0.904 V | G10 |
| first-integrator offset, chopped (chopper bench), ss_cold | 4 | | | 0.0059 to 0.126 % FS | G11 |
| first-integrator offset, plain (chopper bench), ss_cold | 4 | | | 0.441 to 0.833 % FS | G11 |
| comparator input offset, tt | 40 | 0.03 mV | 11.17 mV | -31.0 to +19.0 mV | MM |
| first-integrator settling error, chopped, ss_cold | 5 | | | 0.0039 to 0.0080 % | MM3 |
| loop offset, plain (windowed mean at xin = 0, chop low), ss_cold | 8 | -0.17 % FS | 0.38 % FS | -0.695 to +0.284 % FS | MM3 |
| loop offset, chopped (windowed mean at xin = 0), ss_cold | 8 | | | 0 in four samples, +0.0158 % FS in one, -1.72 % FS in sample 8 (one idle-pattern slip at the window's centre), no figure in samples 5 and 6 (a start-up decision against the run's threshold) | MM3 |

Runs:

| Run | What was run | Where |
|---|---|---|
| G | `bash .ci/run` on a clean clone of commit 85f9a05 with the shared folder beside it, an empty HOME and CI=true: pytest 85 passed, then `signoff run signoff/ota.toml`, which ended `SIGNOFF PASS ota: 6 passed` (drc, lvs, pex, spec on the extraction at the five corners, all three faults caught); `signoff run signoff/vesdm2.toml` ended `SIGNOFF OPEN vesdm2 (not signed off): 1 passed; open: spec`, 12 of 14 rows met with sndr and model_agreement pending; exit 0, 37.2 minutes of wall time and 254.5 CPU-minutes (15,190 s user and 79 s system, from `/usr/bin/time` around `.ci/run`) | this machine, 2026-12-23, 8 cores, beside one plain ngspice run |
| G2 | `bash .ci/run` as in G on a clean clone of commit 5941069, which adds the model core and its tests: pytest 165 passed, the same two verdicts and the same figures in every row; exit 0, 32.9 minutes of wall time and 231.3 CPU-minutes (13,804 s user and 71 s system), alone on the machine | this machine, 2026-12-23, 8 cores |
| G3 | `git clone . ../ci-clone && cd ../ci-clone && bash .ci/run` on commit 70b7f75 (the shared comparator fixture and the model's shared window), with the shared folder beside it, an empty HOME and CI=true: pytest 165 passed, the same two verdicts and the same figures in every row; exit 0, 31.8 minutes of wall time and 222.0 CPU-minutes (13,254 s user and 68 s system), alone on the machine; the longest bench was loop_dc at ff_cold, xin = 0, about 719 s from the first to the last file of its run folder | this machine, 2026-12-24, 8 cores |
| G4 | `git clone . ../ci-clone && cd ../ci-clone && bash .ci/run` on commit 2540b90 (the model and agreement benches and the Cs1 fault), with the shared folder beside it, an empty HOME and CI=true, alone on the machine: pytest 223 passed; `SIGNOFF PASS ota: 6 passed`; `signoff run signoff/vesdm2.toml` met all 14 rows (spec 14 of 14) but ended `SIGNOFF FAIL vesdm2`, because the Cs1 fault made the model bench stop at ss_hot and ff_hot instead of printing a figure there (design notes, The Cs1 slip at the hot corners); exit 1, 45.7 minutes of wall time and 296.3 CPU-minutes (17,677 s user and 103 s system) | this machine, 2026-12-24, 8 cores |
| G5 | `git clone . ../ci-clone && cd ../ci-clone && bash .ci/run` on commit 3366915 (the datasheet, and the model bench without margins and with a short walk's reach), with the shared folder beside it, an empty HOME and CI=true, alone on the machine: pytest 224 passed; `SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS vesdm2: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, every row's figure equal to G4's (values.csv compared) and the Cs1 fault caught at every corner (-16.39 dB); exit 0, 46.8 minutes of wall time and 309.5 CPU-minutes (18,462 s user and 108 s system) | this machine, 2026-12-24, 8 cores |
| G6 | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on commit bcee1d6 (loop deck at chgtol 1e-13, the gap networks with the first integrator's 0.2 pF load, wire loads, the noise shares, the threshold check, the swing walk at chgtol 3e-13): pytest 263 passed; `SIGNOFF PASS ota: 6 passed`; vesdm2 spec 14 of 14 met but `SIGNOFF FAIL vesdm2`, because under the Cs1 fault the model bench stopped at tt and ff_hot (the swing walk no longer reached zero output); exit 1, 32.0 minutes and 185.3 CPU-minutes. The swing walk was then put back to its former settings (commit after bcee1d6), and `signoff run signoff/vesdm2.toml --only faults` on a clean clone caught the fault (PASS faults 1 of 1); the whole CI was not rerun on the final commit | this machine, 2026-12-24, 8 cores |
| G8 | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on commit d739299 (the cheaper block benches and the loop's offset over mismatch): pytest 263 passed; `SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals` (faults 3 of 3) and `SIGNOFF PASS vesdm2: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` (spec 14 of 14, the Cs1 fault caught at every corner with -16.39 dB); exit 0, 28.0 minutes of wall time and 171.6 CPU-minutes (10,182 s user and 116 s system) | this machine, 2026-12-24, 8 cores, alone |
| G9 | the same procedure as G8 on commit 3742a44 (documents alone changed since d739299): pytest 263 passed; `SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS vesdm2: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, every row's figure as in G8 (the rows' figures of values.csv compared by reading); exit 0, 27.7 minutes of wall time and 168.7 CPU-minutes (10,006 s user and 114 s system) | this machine, 2026-12-24, 8 cores, alone |
| G10 | `git clone . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on commit 3035e42 (the chopped first integrator, its rows and fault, the chop network of ota_ac): pytest 279 passed; `SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals` (faults 3 of 3) and `SIGNOFF PASS vesdm2: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` (spec 18 of 18, faults 2 of 2); exit 0, 50.4 minutes of wall time and 298.5 CPU-minutes (17,743 s user and 166 s system) | this machine, 2026-12-24, 8 cores, beside two signoff sim runs for part of it |
| G11 | the same procedure as G10 on commit 9ce33ca (the chopper bench read from clock 16): pytest 285 passed; `SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals`; `SIGNOFF FAIL vesdm2 (not signed off): 1 passed; failed: faults; open: spec`, spec 17 of 18 with chopper_offset_mismatch open and the stuck divider fault not judged; exit 1, 65.6 minutes of wall time and 295.0 CPU-minutes (17,548 s user and 155 s system) | this machine, 2026-12-24, 8 cores, beside the five runs of T4 |
| F | `signoff run signoff/vesdm2.toml --only faults` on a clean clone of commit ca6c661, after `make setup` and `make layout`, with an empty HOME | this machine, 2026-12-24 |
| K3 | `signoff sim sweeps/sweeps.toml clock_generator chopper ota_ac settling startup --corner ff_hot_low_supply,ff_cold_low_supply,ss_hot_low_rc,ff_cold_high_rc --samples 0 -j 7` on commit 3035e42 | this machine, 2026-12-24, beside run T4 |
| T4 | the loop_dc decks of run G10 at xin = 0.5 at the five corners in plain ngspice with chgtol 1e-16, no bypass and a 2 ns ceiling, five at once | this machine, 2026-12-24 |
| H1 to H20 | single benches while the chopper was built, `signoff sim signoff/vesdm2.toml BENCH --corner C` (with `--samples 4` for the chopper's samples) on the drafts between commits 6d88bb6 and 9ce33ca, and plain ngspice copies of their decks: H1 and H2 the chopper bench and loop_dc at tt with both choppers on one pair of phases; H3 and H4 the same with the output chopper on delayed phases (H4 466 CPU-s by `/usr/bin/time`); H5 and H6 the clock bench at the five corners with 40 and 50 um chop delays; H7 64-clock loop runs at tt with `rusage`, before and after the chopper; H8 ota_swing at ss_cold without mismatch; H9 the model bench at ff_hot; H10 and H12 the chopper bench before and after the half step; H11 the chopper bench with `tests/faults/chop_divider_stuck.patch` applied; H13 and H14 ota_ac with the chop network at the five corners; H15 one chopper sample at reltol 1e-5 and chgtol 1e-15; H16 ota_ac of `signoff/ota.toml` at ff_hot with `tests/faults/ncascode_length.patch` applied; H17 startup at ff_cold, agreement at ss_hot, settling at ss_cold and noise at tt; H18 the chopper deck of run K3 at ss_hot_low_rc over 60 clocks with y1 written out; H19 and H20 the chopper bench at tt and ss_cold with 4 samples each, reading from clock 16, with the alternating DAC (H19, commit 9ce33ca) and with the DAC in the idle pattern (H20, a draft) | this machine, 2026-12-24, 8 cores, up to eight runs at once |
| MM3 | `signoff sim sweeps/sweeps.toml loop_offset loop_offset_plain --samples 8 -j 6` and `signoff sim sweeps/sweeps.toml settling --corner ss_cold --samples 5 -j 2` (the loop and settling parts of `make mismatch`) on the cells of commit 4d02dc6, which are those of 3035e42 | this machine, 2026-12-24, beside other runs |
| K2 | `make crossings CORES=8` on the cells and benches of commit d739299 (doc/crossings.rst) | this machine, 2026-12-24, 8 cores, beside one `make loop` |
| K | `make crossings CORES=8` on commit f18cb25 (doc/crossings.rst) | the same machine |
| Q0 | `signoff sim signoff/vesdm2.toml model ota_ac noise comparator --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 8` and `signoff sim signoff/vesdm2.toml ota_swing --corner ss_cold` (40 samples) on commit cf73f5b, the benches before they were made cheaper | this machine, 2026-12-24, 8 cores, beside other runs |
| Q1 | the same benches and settling on the cheaper benches of commit ce7033b and its drafts, three to eight runs at once, ota_swing under `/usr/bin/time` | the same machine |
| Q2 | the loop deck of commit cf73f5b at tt, xin = 0.5, in plain ngspice with signoff's start-up file and `rusage`, with the settings of the table in `doc/design_notes.rst` (Loop run: three more attempts), three to five runs at once | the same machine |
| Q3 | `signoff sim signoff/vesdm2.toml model` at the five corners on a copy of commit ce7033b with `tests/faults/cs1_unit.patch` applied (the Cs1 fault), and on a draft with 20 clocks in the held decks' clocked run | the same machine |
| V | `signoff sim signoff/vesdm2.toml loop_dc -j 6` on a draft loop deck at reltol 3e-4 with the window from 1.5 ns before the decision, at the five corners and three inputs (3545 CPU-s for the fifteen runs, under `/usr/bin/time`) | the same machine, beside run VX |
| VX | `signoff sim sweeps/sweeps.toml loop_dc --at xin=0.5` on the same draft at the four crossings, two at a time | the same machine |
| MM | `make mismatch CORES=8` on commit f18cb25 (doc/crossings.rst) | the same machine |
| MM2 | `make mismatch CORES=8` on commit 13329d5 (comparator_offset over 40 samples at tt, settling over 5 and loop_offset over 8 at ss_cold): comparator offset -31.0 to +19.0 mV (standard deviation 11.2 mV), as in MM | this machine, 2026-12-24, 8 cores, alone |
| B | the loop deck of commit f18cb25 in plain ngspice at the five corners, xin = 0.5, eight runs at once | the same machine |
| N | the same deck without bypass at ff_hot_low_supply, xin = 0.5 | the same machine |
| T, T2 | the loop deck at xin = 0.5 in plain ngspice with gear, reltol 1e-4, chgtol 1e-16, no bypass and a 2 ns ceiling: T at tt and ff_cold (2411 and 2633 CPU-s), T2 at the other three corners and the four crossings (1236 to 1480 CPU-s) | the same machine |
| S | `signoff sim signoff/vesdm2.toml BENCH --corner C` for single benches on commit f18cb25 and its parent, under `/usr/bin/time` | the same machine, beside the runs of T2 |
| L | `signoff sim signoff/vesdm2.toml loop_dc --corner C --at xin=0.5` at the five corners at once, on the loop deck without bypass (commit faa5904), each under `/usr/bin/time` | the same machine, beside two other runs |
| M | `signoff sim signoff/vesdm2.toml model` (and `agreement` at tt) on the model bench of commit 2540b90 and the one before it, under `/usr/bin/time`, up to four runs at once | the same machine |
| X4 | `signoff sim signoff/vesdm2.toml ota_swing` without samples at the five corners on commit 1cffd95 | the same machine |
| C | `signoff sim signoff/vesdm2.toml clock_generator comparator --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on the fingered logic of commit 3a1782f | the same machine |

In run X4 ota_swing also ran at the other corners without mismatch: 67.04 dB
and 1.087 V at tt, 65.77 dB and 0.696 V at ss_hot, 67.22 dB and 0.982 V at
ff_hot. At ff_cold the OTA stayed above 54 dB to the end of the walk (1.23 V),
so the bench could not place swing_v and failed its run there. That corner
is not one of the row's.

## Open items

These figures stay unmet, each in `signoff/pending` with its reason and its
best figure, and CI prints that list:

- cpu_budget: the whole CI took 298.5 CPU-minutes in run G10 against 160,
  which no longer fits CI's 120 minutes on two cores.
- loop_settings_tight: the chopped loop deck's agreement with a tight run,
  0.0316% FS at ss_hot against 0.02% FS (runs G10 and T4).
- loop_offset_chopped: the chopped loop's offset over 8 mismatch samples at
  ss_cold, aimed at 0.05% FS, where one sample caught an idle-pattern slip
  (-1.72% FS) and two failed the threshold check at their first decision.
- chopper_offset_mismatch: 0.126% FS in one of four samples at ss_cold
  against 0.1% FS, and with it the stuck divider fault, which cannot be judged
  while the row misses.
- held_deck_probe_nodesets: ngspice rewrites the names of the probed
  integrator's split nets in the held decks' .nodeset lines and drops those
  seeds.

## Setting up

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), GNU
make, Python 3 with `venv`, Magic, Netgen and KLayout for the sign-off of the
drawn OTA, and `signoff`, the sign-off command that judges every row of the
specification. Only a `SIGNOFF PASS` verdict is signed off; `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

The targets install what they need into `build/venv` (numpy, scipy, gdstk,
matplotlib with the pyparsing it calls, and pytest, at the versions in
`requirements.txt`).

| Command | What it does |
|---|---|
| `make loop` | the main job: builds `build/venv` and the OTA's extraction first (as `make layout`), then runs the whole loop at tt for 256 clocks with a DC input of 0.5 FS and prints the windowed bitstream mean, its error and the supply power, and the model's mean beside it |
| `make test` | builds `build/venv` first, then runs the tests of the measurement code and the model |
| `make layout` | draws the OTA into `build/gds/ota.gds`, extracts it and merges its fingers into `build/extracted/ota_merged.spice` |
| `make signoff` | the whole sign-off of both configurations, as CI does in `.ci/run` |
| `make crossings` | the block benches and the loop at the crossings of the ranges, outside CI |
| `make mismatch` | the comparator's offset over 40 mismatch samples (comparator_offset), the settling over 5, and the loop at ss_cold, xin = 0, chopped and plain over the same 8 (loop_offset, loop_offset_plain), outside CI |
| `make datasheet` | redraws the datasheet's plots in `doc/` from the run folder of an earlier `make signoff` (or `DATASHEET_RUN=folder`) |

`make tables` writes the gm/ID and gate-delay tables to `build/tables/`.
`CORES` sets the parallel runs of the last two targets (default 4).

## Blocks

| Cell | File | Ports |
|---|---|---|
| ota | `cells/ota.spice` | inp inn outp outn vcm ib cmc cmg p1 p1b p2 p2b vdd vss |
| comparator | `cells/comparator.spice` | inp inn clk q qb vdd vss |
| clock_generator | `cells/clock_generator.spice` | clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss |
| chop_divider | `cells/chop_divider.spice` | p2 chop ca cab cb cbb cda cdab cdb cdbb vdd vss |
| transmission_gate_large, transmission_gate_small | `cells/transmission_gate_*.spice` | a b en enb vdd vss |
| dac_control | `cells/dac_control.spice` | q qb p2d p2db dp dpb dn dnb vdd vss |
| bias | `cells/bias.spice` | ibias ib1 ib2 vdd vss |

The OTA brings out both sides of its CMFB control net: cmc is the common plate
of the sense capacitors and cmg the gates that the CMFB drives. The integrator
joins them, and the stability testbench breaks the common-mode loop between
them. The two levels above the cells, `cells/first_integrator.spice` and
`cells/second_integrator.spice`, and the top level `cells/vesdm2.spice`, are
included by the testbenches.

## Layout

`layout/ota.py` draws the ota cell with gdstk, and `layout/plot.py` renders
the picture below from it. The input pairs form a two-dimensional common
centroid of eight 6 um fingers a device (as the schematic gives them) with a
row of dummies around it, and the 1:3 recycling mirrors are interdigitated
with end dummies. The output sources interleave their cmg and cmref units
within each side. The p cascodes are drawn as one island of ten fingers a
side, mirrored about the cell's axis with the replica's cascode between
them, and are not interdigitated, because the two sides have different
sources (topa, topb). The CMFB capacitors are MIM units. n devices sit in a p-tap ring and p devices in an n-tap ring,
and the input pairs have an n-well of their own on net tail.

![ota layout](doc/ota_layout.png)

The drawn cell measures 75.5 by 146.5 um (11056 um2) and passes the kit's
KLayout deck, Magic's DRC and LVS (53 devices, 14 ports) in
`signoff/ota.toml`. Its wiring adds 1132 fF in all, with these loads on the
nets that set the margins, from `build/extracted/ota.spice`:

| Net | Wiring (fF) |
|---|---|
| folda, foldb | 39.8, 40.3 |
| mirrora, mirrorb | 44.6, 44.5 |
| outp, outn | 65.8, 62.0 |
| cmc | 50.9 |

Three planted faults are caught in `signoff/ota.toml`. The lvs check of the
drawn OTA catches one input finger drawn with the other device's unit
(`tests/faults/ota_layout_swap.patch`) and the p-cascode gates on vss in the
schematic alone (`tests/faults/pcascode_gate.patch`). The ota_gain row catches
the n cascodes netlisted and drawn alike at the kit's minimum length
(`tests/faults/ncascode_length.patch`), which passes lvs and reads 54.9 to
57.9 dB over the corners.

Magic writes every finger as a device of its own (236 devices for the 53 of
the schematic), which more than doubled a loop run. `scripts/merge_fingers.py`
merges parallel fingers with equal terminals, model and length into one
device with their summed width, areas and perimeters, and the configurations
simulate that netlist (57 devices, Magic's capacitors unchanged). The rest of
the modulator stays schematic, with its estimated wire loads.

## Testbenches

| Bench | File | Figures |
|---|---|---|
| loop_dc | `benches/loop_dc.sp`, `scripts/loop_dc_post.py` | error_pct, mean, power_uw, decision_threshold_mv; at xin = 0.5 also model_mean and difference_pct, the model's windowed mean with its parameters simulated at the run's corner |
| ota_ac (models configuration) | `benches/ota_ac.py` | gain_db, pm_diff_deg, pm_cm_deg, op_error_mv, and for each network its gain, margins, differential crossover, operating-point error and logic rail distance; for the first OTA's chop network its common-mode margin and crossover alone |
| settling | `benches/settling.py` | error_pct, the worst of two inward steps and two outward steps to 1.37 FS, and each step's own |
| ota_swing | `benches/ota_swing.py` | gain_db, swing_v, offset_mv |
| startup | `benches/startup.sp`, `scripts/startup_post.py` | start_us |
| ota_ac (ota configuration) | `benches/ota_alone.py` | gain_db, the lower of the first OTA's gains in phi1 and phi2 in its own clocked integrator, with each phase's operating-point error, logic rail distance, drift over the last clocks and y1 |
| noise | `benches/noise.py` | vn_1k_nv, white_nv, flicker_k, bandwidth_hz (estimates from .noise) |
| loop_plain | `benches/loop_plain.sp`, `scripts/loop_dc_post.py` | the loop_dc figures with chop low (plain mode) |
| chopper | `benches/chopper.sp` | offset_pct, the first integrator's offset referred to the input from the drift of y1 over each pair of clocks, chopped, and plain_pct with chop low, each also signed |
| clock_generator | `benches/clock_generator.sp` | td_ns, nonoverlap_ns, and chop_nonoverlap_ns, chop_td_ns, chop_break_ns and chop_settle_ns of the chop divider |
| comparator | `benches/comparator.sp`, around `benches/comparator_fixture.spice` | offset_mv, hysteresis_mv, resolution_mv (the ramp's step at the trip points), decision_ns |
| comparator_offset | `benches/comparator_offset.sp` (in `sweeps/sweeps.toml`), around the same fixture | offset_mv over a +-40 mV ramp, for mismatch samples |
| loop_offset, loop_offset_plain | `benches/loop_dc.sp`, `benches/loop_plain.sp` (in `sweeps/sweeps.toml`) | the loop_dc figures at ss_cold, xin = 0, chopped and plain, for the same mismatch samples |
| model | `benches/model_sndr.py` | sndr_db, and sndr_plain_db with chop low, the in-band noise shares share_white_pct, share_flicker_pct and share_ktc_pct in both modes (the plain ones as share_*_plain_pct), sequence_1k_nv, and every parameter of the model with the block figures behind it |

The integrating capacitors, the CMFB sense capacitors and the OTA inputs hold
their level by charge alone. ota_ac and noise therefore clock the loop first
at their corner, then hold the voltage across each of those capacitors with a
1 GH inductor in series with a DC source, and seed every net of the modulator,
the logic included, with its clocked voltage. They fail their run where the
OTA inputs or output common modes land more than 5 mV from the clocked
values, where bit, bitb or a DAC control lies more than 50 mV from a rail, or
where a far plate has other than exactly one DAC switch closed while p2d
is high, or where the choppers are in neither or both of their states. ota_ac holds every network that either OTA passes through in a
clock: phi1, phi1d alone, the non-overlap gap and phi2 for the first OTA, and
phi1, the gap and phi2 for the second. It also holds the first OTA in the
few nanoseconds after phi2 while its output chopper is open (chop), where
its differential loop is open and only the common-mode margin is read. Loop
gains come from a voltage and a current injection at each break point.
ngspice's devices are silent in a transient, so the noise figures are
estimates from `.noise` and not a noise simulation of the clocked circuit.

loop_dc fails its run where no one comparator threshold explains every
decision within 2 mV (the comparator's input at the rise of its clock against
the bit), so a decision that the solver took wrongly never reaches the
windowed mean, while a mismatch sample's own offset passes. It prints the
threshold it found. ota_swing reads the first OTA's own inputs and outputs,
inside the choppers, and prints its input-referred offset, the differential
input at zero output. The chopper bench clocks the first integrator with its
input at zero and the DAC alternating, so that y1 gains only the offset over
each pair of clocks, and reads that drift chopped and then with chop low.

`signoff/ota.toml` judges the drawn OTA alone. Its ota_ac row runs
`benches/ota_alone.py`, which clocks the first integrator on its own
testbench for 20 clocks (the real clock generator, chop divider and DAC
control, Ci in feedback and the second stage's sampling network as load,
with y1 left one DAC step from zero) and holds it in phi1 and in phi2 as
ota_ac does. It fails its run where the held levels still move by more than
1 mV over the last two clocks, where y1 misses its step by more than 20 mV,
or where the choppers do not swap once a clock. The rest of the integrator
comes from the schematics as the OTA's test fixture. The models
configuration's ota_ac holds the whole loop and both OTAs.

## Model

`model/` holds the loop's difference equations with the measured
imperfections: each OTA's finite gain as an integrator leak, the settling
error as a gain error, swing_v as a clip of both integrators, kT/C of the
first integrator's MIM units at the corner's temperature and capacitor
corner, the OTA's noise as a seeded sequence at the input (the 1/f part as
printed and the white floor times bandwidth_hz), and the comparator's offset
and hysteresis. k1 and k2 are read from the integrator netlists. The
modulator chops its first OTA by default, so the model multiplies that OTA's
offset and its 1/f sequence by (-1)^n, which moves both to fs/2, and leaves
kT/C and the sampled white noise as they are. The model bench prints the SNDR
and the in-band noise shares of plain mode beside the chopped ones.

The model bench takes every figure at its corner from the block benches' own
code: one clocked run of the loop with its held decks (the four OTA gains of
ota_ac, and noise), the two settling steps, the swing walk, and the
comparator bench on a +-0.4 mV ramp of the same slope. Each integrator takes
the lowest of its small-signal gains and the gain over the swing. The bench
predicts the SNDR of a -6 dBFS sine in bin 32 (488.3 Hz) of a 65536-point FFT
under a periodic Hann window, with the signal and noise powers averaged over
four noise seeds. Where the swing walk stops short of the OTA's limit (at
ff_cold), its end stands for swing_v as a lower bound and the bench prints
swing_bounded = 1. The loop_dc run at xin = 0.5 then simulates the same
parameters at its own corner through the model bench's code, runs the model
at that input and prints its windowed mean beside the transistors', both over
the loop measurement's window, so that no run repeats the loop at xin = 0.5. `python3 -m model BENCH=FILE ... --temperature C` runs
the model on saved print-outs.

## Simulation settings and CPU time

The loop deck runs gear with reltol 1e-4, chgtol 1e-13, KLU, bypass and a
20 ns step ceiling, with breakpoints every 100 ps from 0.3 ns before to
1.5 ns after each rise of the comparator's clock, and from 1 ns before in
the 32 start-up clocks, where p1 rises up to 0.45 ns sooner. A first run of
2.5 us finds that moment at the corner. chgtol 1e-13 lets the logic edges
take steps of tens of picoseconds, while the breakpoints and reltol 1e-4
resolve the latch in the window. Looser settings (chgtol 3e-13 or 1e-12,
reltol 3e-4) took decisions of up to 100 mV the wrong way. The settings
tried, their points a clock, CPU time and wrong decisions are in
`doc/design_notes.rst` (Decisions against the comparator input, SR latch
flipping in a quiet step, Cost of the loop run, Loop run at chgtol 1e-13,
Loop run at reltol 3e-4 and 2e-4).
The held decks' clocked run (32 clocks) and the swing run also use
bypass, and the swing and settling runs chgtol 1e-13, which reads their
figures as the runs before did (`doc/design_notes.rst`, Cheaper block
benches). The clock
generator bench runs at reltol 1e-4 with a 1 ns ceiling, which reads every
delay within 0.01 ns of a run at reltol 1e-5 and a 0.05 ns ceiling in an
eighth of the time of its former 0.1 ns ceiling. The comparator benches set
gear with reltol 1e-4 and chgtol 1e-15, with the comparator bench's ramp in
5 uV steps over +-45 uV, and the other block benches keep the project's
reltol of 1e-3.

Against a tight run (chgtol 1e-16, 2 ns ceiling, no bypass) at xin = 0.5
every decision of every run agreed with its comparator's input against one
threshold. With the chopper, the windowed means of run G10 agree with the
tight runs T4 exactly at tt and ff_cold, within 0.0158% FS at ss_cold and
ff_hot, and differ by 0.0316% FS at ss_hot, more than sixty times inside the
row's 2% FS. Before the chopper, runs G8 and K2 agreed with the tight runs T3
within 0.02% FS at six of the nine corners and crossings and by 0.0316% FS
at the other three (table and the reason for the spread in
`doc/crossings.rst`). The crossings were not run tight with the chopper.

CPU time, from the run folders of run G10 (the whole CI on a clean clone of
commit 3035e42, 298.5 CPU-minutes by `/usr/bin/time`, 50.4 minutes on eight
cores, every bench beside up to seven others). Each figure is the wall time
of a run folder from its first to its last file, for a single-threaded
ngspice, so it stands for that run's CPU time:

| Bench | Runs in CI | Seconds a run | Seconds in all |
|---|---|---|---|
| loop_dc | 15 | 423 to 489 | 6795 |
| agreement | 5 | 715 to 794 | 3712 |
| ota_swing | 40 | 28 to 43 | 1393 |
| model | 5, and 5 under the Cs1 fault | 213 to 268, 178 to 234 | 1155, 990 |
| ota_ac | 5, 5 in the ota configuration, 5 under its fault | 77 to 97, 76 to 92, 67 to 89 | 424, 406, 379 |
| startup | 5 | 67 to 95 | 423 |
| noise | 5 | 79 to 94 | 421 |
| comparator | 5 | 71 to 93 | 418 |
| chopper | 5, and 4 under the stuck divider | 80 to 85, 59 to 69 | 410, 257 |
| loop_plain | 1 | 407 | 407 |
| clock_generator | 5 | 23 to 30 | 131 |
| settling | 2 | 51 to 52 | 103 |

The chopper added 114 devices and four logic edges a clock to every run that
clocks the first integrator, and a loop run went from 270 to 319 CPU-s in
run G8 to 423 to 489 in run G10 (design notes, Cost of the chopped loop).
The twenty-one loop runs (loop_dc, loop_plain and the agreement bench's)
now take about 175 of the 298.5 CPU-minutes. The whole CI exceeds the 160
CPU-minutes set for it by almost half, and at 298.5 CPU-minutes it needs
about 150 minutes on two cores, beyond CI's 120. The figure stands in
`signoff/pending` as cpu_budget with the attempts made.

## Documents

`doc/datasheet.rst` is the reference manual of the IP, with its plots from run G5.
`doc/design_review.rst` keeps the findings of the design reviews with the test
or run that covers each, and `doc/design_notes.rst` the design failures met
so far with their causes and fixes.
