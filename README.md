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

The figures below come from run G12, the whole CI on a clean clone of commit
5bca5ec pinned to two cores, with the first integrator chopped in every row
but dc_mean_plain. The OTA rows are judged on the extracted OTA (signoff's
table words every row "on the schematic" in this configuration, where only
the OTA has a layout), the loop rows on transistors with the extracted OTA in
both integrators and every other block on its schematic, the clock generator,
chop divider, chopper and comparator rows on their schematics with the
extracted OTA where the bench has one, and the sndr rows on the model with its
parameters simulated at each corner. Every figure equals that of run G10, the
CI before the benches were merged, to the digits printed.

| Row | Limit | Figures | Run | Status |
|---|---|---|---|---|
| dc_mean_typical | at most 2 % FS | 0 % FS at tt, at each of xin = -0.5, 0 and 0.5 | G12 | met |
| dc_mean | at most 2 % FS | 0 to 0.0316 % FS over the five corners and three inputs, worst at ff_cold, xin = -0.5 | G12 | met |
| ota_gain | at least 60 dB | 66.27 dB at ss_hot, 66.27 to 67.28 dB over the corners (ota configuration: 66.34 dB at ss_hot, 66.34 to 67.25 dB) | G12 | met on the extraction |
| phase_margin_differential | at least 45 deg | 57.87 deg at ff_hot (the second OTA in the gap), 57.87 to 59.61 deg over the corners, every network | G12 | met on the extraction |
| phase_margin_common_mode | at least 45 deg | 71.32 deg at ss_hot, 71.32 to 76.16 deg over the corners, every network | G12 | met on the extraction |
| settling | at most 0.1 % | 0.0043 % at ss_cold (0.0027 at ss_hot), the worst of two inward and two outward steps | G12 | met on the extraction |
| ota_gain_mismatch | at least 54 dB | 65.13 dB in sample 5 of 40 at ss_cold (65.13 to 67.64) | G12 | met on the extraction |
| sndr | at least 74 dB | 81.90 dB at ff_hot, 81.90 to 86.12 dB over the corners | G12 | met on the model |
| power | at most 450 uW | 188.2 uW at tt, xin = 0 | G12 | met |
| model_agreement | at most 1 % FS | 0.0474 % FS at ff_cold, 0 to 0.0474 % FS over the corners, from loop_dc's run at xin = 0.5 | G12 | met |
| startup | at most 32 us | 7.5 us at ff_cold (1.0 to 7.5) | G12 | met |
| sndr_stretch | at least 80 dB | 81.90 dB at ff_hot, 81.90 to 86.12 dB over the corners | G12 | stretch, met at every corner |
| input_noise | at most 60 nV/rtHz | 125.4 nV/rtHz at ff_hot (85.5 to 125.4) | G12 | stretch, missed |
| clock_delay | 2 to 10 ns | 3.00 (ff_cold) to 6.70 ns (ss_hot) | G12 | met at every corner |
| clock_nonoverlap | 3 to 20 ns | 5.09 (ff_cold) to 11.31 ns (ss_hot) | G12 | met at every corner |
| comparator_hysteresis | at most 5 mV | 0.0031 to 0.0032 mV, read in 5 uV steps, so an upper bound | G12 | met at every corner |
| chop_nonoverlap | 3 to 20 ns | 3.93 (ff_cold) to 6.49 ns (ss_cold), the shorter of the input and output choppers' | G12 | met at every corner |
| chopper_offset | at most 0.1 % FS | 0.00039 % FS at tt | G12 | met |
| chopper_offset_mismatch | at most 0.1 % FS | 0.126 % FS in sample 1 of 4 at ss_cold, 0.0059 to 0.0217 % FS in the others (plain: 0.44 to 0.83 % FS) | G12 | missed, pending |
| dc_mean_plain | at most 2 % FS | 0 % FS at tt, xin = 0.5, chop low | G12 | met |
| sndr_typical | at least 74 dB | 83.77 dB at tt | G12 | met on the model |

The last five rows are the project's own: four for the chopper, and
sndr_typical, which holds the model's sndr at tt alone so that the Cs1 unit
slip (`tests/faults/cs1_unit.patch`) reruns one model run. G12 caught that
slip there with -16.39 dB, as the sndr row did at every corner in run G10.
The stuck chop divider (`tests/faults/chop_divider_stuck.patch`) was caught by
chopper_offset_mismatch with 0.449 to 0.822 % FS in all four samples in run
G10, but the row also misses without the fault, so signoff cannot judge it,
and both stand in `signoff/pending`. In the ota configuration the lvs check
caught both layout and schematic slips, and ota_gain caught the n cascodes at
the kit's minimum length with 54.84 to 58.16 dB (G12). G12 ended `SIGNOFF PASS
ota` and `SIGNOFF OPEN vesdm2`, open on that row and that fault alone.

Every transistor row also held at the four crossings of the ranges (run K2,
in `doc/crossings.rst`, where the model was not run), on the netlists before
the chopper; the crossings were not run again. The matching figures come from
runs G12, MM and MM3:

| Figure | Samples | Mean | Standard deviation | Range | Run |
|---|---|---|---|---|---|
| first OTA input offset, ss_cold | 40 | -0.03 mV | 2.31 mV | -4.49 to +4.06 mV | G12 |
| first OTA swing_v, ss_cold | 40 | | | 0.778 to 0.904 V | G12 |
| first-integrator offset, chopped (chopper bench), ss_cold | 4 | | | 0.0059 to 0.126 % FS | G12 |
| first-integrator offset, plain (chopper bench), ss_cold | 4 | | | 0.441 to 0.833 % FS | G12 |
| comparator input offset, tt | 40 | 0.03 mV | 11.17 mV | -31.0 to +19.0 mV | MM |
| first-integrator settling error, chopped, ss_cold | 5 | | | 0.0039 to 0.0080 % | MM3 |
| loop offset, plain (windowed mean at xin = 0, chop low), ss_cold | 8 | -0.17 % FS | 0.38 % FS | -0.695 to +0.284 % FS | MM3 |
| loop offset, chopped (windowed mean at xin = 0), ss_cold | 8 | | | 0 in four samples, +0.0158 % FS in one, -1.72 % FS in sample 8 (one idle-pattern slip at the window's centre), no figure in samples 5 and 6 (a start-up decision against the run's threshold) | MM3 |

### Benches changed in run G12

Four benches changed since run G10. loop_dc's run at xin = 0.5 now also
simulates the model's parameters and prints model_agreement, the agreement
bench is gone, the held decks' clocked run (ota_ac, noise, model and loop_dc
at xin = 0.5) saves only the nets it reads, and the ota configuration reads
the OTA's gain from its own integrator (`benches/ota_alone.py`). Their
figures side by side:

| Figure | Run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| model_agreement (% FS) | G10, agreement bench | 0 | 0 | 0.0158 | 0.0474 | 0 |
| model_agreement (% FS) | G12, loop_dc at xin = 0.5 | 0 | 0 | 0.0158 | 0.0474 | 0 |
| dc_mean at xin = 0.5 (% FS) | G10 and G12 | 0 | 0.0158 | 0.0158 | 0.0158 | 0 |
| ota_ac.gain_db, models configuration (dB) | G10 and G12 | 67.07 | 66.64 | 66.27 | 67.23 | 67.28 |
| ota_ac.gain_db, ota configuration (dB) | G10, the whole loop held | 67.07 | 66.64 | 66.27 | 67.23 | 67.28 |
| ota_ac.gain_db, ota configuration (dB) | G12, the OTA's own integrator | 67.09 | 66.64 | 66.34 | 67.22 | 67.25 |
| phase_margin_differential (deg) | G10 and G12 | 59.61 | 58.79 | 58.95 | 58.66 | 57.87 |
| phase_margin_common_mode (deg) | G10 and G12 | 72.94 | 76.16 | 71.32 | 75.29 | 71.34 |
| noise.vn_1k_nv (nV/rtHz) | G10 and G12 | 107.4 | 85.5 | 117.5 | 92.0 | 125.4 |
| model.sndr_db (dB) | G10 and G12 | 83.77 | 86.12 | 82.87 | 84.92 | 81.90 |

The OTA-alone bench reads the first OTA with y1 one DAC step from zero, and
ota_ac at the 32nd clock of the loop, where y1 lay at +0.23 V at ss_hot,
which accounts for the 0.08 dB there (run O1).

### Runs

The runs behind the figures of this README; `doc/runs.rst` lists every run
of the project.

| Run | What was run | Where |
|---|---|---|
| G13 | `git clone . ../ci-g13 && cd ../ci-g13 && HOME=$(mktemp -d) CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run` on commit a0e75f7, with the shared folder beside it: pytest 307 passed; `SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals` (faults 3 of 3); `SIGNOFF OPEN vesdm2 (not signed off): 1 passed; open: spec, faults`, every row's figure as in G12; exit 0, 127.8 minutes of wall time and 242.6 CPU-minutes (14,434 s user and 119 s system) | this machine, 2026-12-26, pinned to two of its eight cores |
| R1, L2, S1 | the KLayout run of licon.15 on the drawn OTA before and after commit a0e75f7, `make loop` alone on that commit, and one comparator deck alone and in pairs (doc/runs.rst) | this machine, 2026-12-26 |
| G12 | `git clone . ../ci-g12 && cd ../ci-g12 && HOME=$(mktemp -d) CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run` on commit 5bca5ec, with the shared folder beside it: pytest 297 passed; `SIGNOFF PASS ota: 6 passed; not applicable: lef, rebuilt, goals` (faults 3 of 3); `SIGNOFF OPEN vesdm2 (not signed off): 1 passed; open: spec, faults` (spec 18 of 19 with chopper_offset_mismatch open, faults 1 of 2 with the stuck divider not judged, both pending); exit 0, 95.0 minutes of wall time and 179.5 CPU-minutes (10,677 s user and 92 s system) | this machine, 2026-12-25, pinned to two of its eight cores, with `make loop` (run L1) on the other cores for its first 11 minutes |
| G10 | the same procedure without taskset on commit 3035e42: `SIGNOFF PASS` on both configurations, spec 18 of 18 and both faults of vesdm2 caught; 50.4 minutes and 298.5 CPU-minutes | this machine, 2026-12-24, 8 cores |
| L1 | `make loop` on a clean clone of commit 5bca5ec with an empty HOME | this machine, 2026-12-25, beside G12 |
| O1, W1, B0, A1, A2 | the ota configuration's bench against ota_ac, the swing walk's drafts, and single runs of the loop, the model and the clocked run (doc/runs.rst) | this machine, 2026-12-25 |
| K2, MM, MM3 | the crossings and the mismatch runs (doc/runs.rst, doc/crossings.rst) | this machine, 2026-12-24 |

## Open items

These items stay open, each in `signoff/pending` with its reason and, for a
figure, its best value, and CI prints that list:

- cpu_budget: the whole CI took 179.5 CPU-minutes and 95.0 minutes on two
  cores in run G12, within CI's 120 minutes and the 200 CPU-minutes set for
  it, but over the 160 aimed at, and a loop run takes up to 405 CPU-s
  against 300. Run G13, with the same decks and figures, took 242.6
  CPU-minutes and 127.8 minutes, over both bounds, for a reason not found.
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
- chop_divider_flips_swing: in the swing walk the chop divider flips inside
  long steps, so the chop state repeats in 12 to 42 of the walk's 44 clocks;
  a tight run reads ota_gain_mismatch's gain 0.13 dB higher at ss_cold
  without mismatch (run W1).
- ota_ac_last_clock: the held decks read both phases of an OTA at the levels
  of the 32nd clock, where y1 can lie anywhere in the idle pattern's range.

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
| `make test` | builds `build/venv` first, then runs the tests of the measurement code, the model and the layout's own rule check |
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

Neither DRC deck checks the npc around poly contacts outside core areas
(licon.15, 0.1 um), because the kit's KLayout deck has that rule only inside
areaid:core (licon.6) and Magic ignores npc on input. `layout/ota.py`
therefore checks every poly contact for it and writes no GDS where one falls
short, and `tests/test_layout.py` runs that check on the drawn cell.

Three planted faults are caught in `signoff/ota.toml`. The lvs check of the
drawn OTA catches one input finger drawn with the other device's unit
(`tests/faults/ota_layout_swap.patch`) and the p-cascode gates on vss in the
schematic alone (`tests/faults/pcascode_gate.patch`). The ota_gain row catches
the n cascodes netlisted and drawn alike at the kit's minimum length
(`tests/faults/ncascode_length.patch`), which passes lvs and reads 54.84 to
58.16 dB over the corners on the OTA-alone bench (run G12).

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

CPU time, from the run folders of run G12 (the whole CI on a clean clone of
commit 5bca5ec pinned to two cores, 179.5 CPU-minutes and 95.0 minutes of
wall time by `/usr/bin/time`, setup, tests and layout included). Each figure
is the wall time of a run folder from its first to its last file, for a
single-threaded ngspice beside at most one other run, so it stands for that
run's CPU time:

| Bench | Runs in CI | Seconds a run | Seconds in all |
|---|---|---|---|
| loop_dc | 15 | 332 to 405, and 145 to 176 more for the model's parameters in the five runs at xin = 0.5 | 5556 and 802 |
| ota_swing | 40 | 23 to 30 | 1034 |
| model | 5, and 1 under the Cs1 fault | 137 to 165, 136 | 733, 136 |
| chopper | 5, and 4 under the stuck divider | 65 to 78, 58 to 119 | 350, 413 |
| ota_ac | 5; 5 in the ota configuration (`benches/ota_alone.py`) and 5 there under its fault | 61 to 70; 26 to 37 and 23 to 59 | 320; 152 and 246 |
| loop_plain | 1 | 308 | 308 |
| comparator | 5 | 54 to 62 | 294 |
| startup | 5 | 43 to 55 | 239 |
| noise | 5 | 42 to 51 | 224 |
| clock_generator | 5 | 14 to 15 | 75 |
| settling | 2 | 37 to 38 | 75 |

Against run G10 (298.5 CPU-minutes on eight cores, every bench beside up to
seven others), the agreement bench's 3712 s are gone, 802 s of its model
simulations now follow loop_dc's runs at xin = 0.5, the Cs1 fault reruns one
model run instead of five (990 s in G10), and the ota configuration's 785 s
became 398 s. A run also costs less beside one other run than beside seven:
a loop run took 332 to 405 s here against 423 to 489 s in G10 with the same
deck. The held decks' clocked run, which saves only the nets it reads, took
54 CPU-s against 65 at tt side by side (run A1). The clocked run is still
made by four benches at each corner (ota_ac, noise, model and loop_dc at
xin = 0.5), because signoff runs each bench alone and shares no results
between them, and the model bench and loop_dc at xin = 0.5 both simulate the
model's parameters for the same reason. The fifteen loop_dc runs and the one
loop_plain run take 98 of the 179.5 CPU-minutes. G12 fits CI's 120 minutes
on two cores with 25 to spare, and the 200 CPU-minutes set for CI, but not
the 160 aimed at, and a loop run takes 332 to 405 CPU-s against the 300
budgeted for it. The attempts are in `doc/design_notes.rst` (CI past two
cores' time), and the figure stands in `signoff/pending` as cpu_budget.

Run G13, on commit a0e75f7 with the same decks, the same extraction and
every row's figure as in G12, took 242.6 CPU-minutes and 127.8 minutes on
the same two cores, over the 200 CPU-minutes and over CI's 120 minutes. Its
loop runs took 415 to 675 s. `make loop` alone then took 607 CPU-s against
619 in run L1 (run L2), and a comparator deck took 25 to 29 CPU-s alone,
beside a second on the other pinned core and beside one on a far core (run
S1). The rise was traced neither to the change nor to the pinning.

## Documents

`doc/datasheet.rst` is the reference manual of the IP, with its plots from run G10.
`doc/design_review.rst` keeps the findings of the design reviews with the test
or run that covers each, `doc/design_notes.rst` the design failures met so far
with their causes and fixes, `doc/crossings.rst` the crossings of the operating
ranges and the matching runs, and `doc/runs.rst` every run named in these
documents, with what was run and where.
