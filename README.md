# vesdm2

vesdm2 is a second-order, single-bit switched-capacitor delta-sigma modulator
on SKY130 for the housekeeping channels of a spaceborne fluxgate-magnetometer
front end. It converts a differential input of up to ±0.4 V around 0.9 V into
a bitstream at 1 MHz, for 74 dB SNDR in a 1.95 kHz band (OSR 256), from 1.6 to
2.0 V and from -55 to 125 C. Both integrators are built around a fully
differential recycling folded-cascode OTA with switched-capacitor CMFB. The
clock, the references and a 10 µA bias current come from outside.

This is the first cut: every block is a transistor-level schematic, the loop
converts at every corner, and nothing is drawn yet.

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

Every figure comes from the transistor-level schematic (no layout is
extracted yet) and names the run that made it; the runs are listed below the
table. Rows marked pending stand in `signoff/pending` with their reason.

| Row | Limit | Worst | Where | Range over the runs | Status |
|---|---|---|---|---|---|
| dc_mean_typical | at most 2 % FS | 0.015803 % FS | tt xin=-0.5 | 0.015803 to 0.015803 | met on the schematic |
| dc_mean | at most 2 % FS | 0.031606 % FS | ss_cold xin=-0.5 | 0 to 0.031606 | met on the schematic |
| ota_gain | at least 60 dB | 67.836 dB | ss_hot | 67.836 to 69.187 | met on the schematic |
| phase_margin_differential | at least 45 deg | 49.36 deg | ff_cold | 49.36 to 53.19 | met on the schematic |
| phase_margin_common_mode | at least 45 deg | 68.11 deg | ss_hot | 68.11 to 79.41 | met on the schematic |
| settling | at most 0.1 % | 0.0004373 % | ss_hot | 0.0002249 to 0.0004373 | met on the schematic |
| ota_gain_mismatch | at least 54 dB | 65.818 dB | ss_cold sample 34 | 65.818 to 69.136 | met on the schematic |
| sndr | at least 74 dB |  |  |  | pending: the model is not built |
| power | at most 450 uW | 183.9 uW | tt xin=0.0 | 183.9 to 183.9 | met on the schematic |
| model_agreement | at most 1 % FS |  |  |  | pending: the model is not built |
| startup | at most 32 us | 12.995 us | ff_hot | 0.995 to 12.995 | met on the schematic |
| sndr_stretch | at least 80 dB |  |  |  | stretch, pending with the model |
| input_noise | at most 60 nV/rtHz | 2962.1 nV/rtHz | ss_cold | 199.79 to 2962.1 | stretch, missed on the schematic |
| clock_delay | at least 2, at most 10 ns | 2.9859 ns | ff_cold | 2.9859 to 6.7177 | met on the schematic |
| clock_nonoverlap | at least 3, at most 20 ns | 5.1156 ns | ff_cold | 5.1156 to 11.325 | met on the schematic |
| comparator_hysteresis | at most 5 mV | 0.23797 mV | ff_hot | 0.061967 to 0.23797 | met on the schematic |

All figures above come from run A. The ota rows are marked extracted in the
specification but are judged on the schematic until the ota is drawn. In the
same run ota_swing gave swing_v from 0.787 to 0.896 V over its 40 samples, and
every held operating point of ota_ac and noise lay within 0.16 mV of the
clocked one. The noise row is an estimate from .noise at the held operating
point; its ss_cold figure stands far above the other corners (199.8 to 290.7
nV/rtHz) and has not been looked into yet.

Runs:

| Run | What was run | Where |
|---|---|---|
| A | `bash .ci/run` on a clean clone of commit 121985f with the shared folder beside it, an empty HOME and CI=true: pytest, then `signoff run signoff/vesdm2.toml`, verdict SIGNOFF OPEN | this machine, 2026-12-23, 8 cores |
| B | `signoff sim signoff/vesdm2.toml loop_dc --corner tt --at xin=0.5` on commit 121985f under `/usr/bin/time` | the same machine, while run A was going |
| E | `signoff sim signoff/vesdm2.toml loop_dc --corner ff_cold --at xin=0.5` on commit bf2a36c under `/usr/bin/time`: error_pct 0.016, power_uw 196.4 | the same machine, beside another CI run |
| C | `bash .ci/run` as in run A, on commit 6898760 (a comment and the documents changed since run A): SIGNOFF OPEN, faults 1 of 1 caught, 174 CPU-minutes and 25.5 minutes of wall time | the same machine, 8 cores |

Later commits change only the README, the documents, one comment in
`cells/ota.spice` and the reasons in `signoff/pending`; no device, bench or
configuration changed after run A.

## Not built yet

The ota is not drawn, so no row is judged on an extracted netlist yet. The
Python model of errors and noise, with the sndr and model_agreement rows and
the Cs1 unit-slip fault, the datasheet, the layout fault and the crossing runs
outside CI are not built either, and a whole CI run exceeds its CPU budget.
Each stands in `signoff/pending` with its reason, and CI prints that list.

## Setting up

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), GNU
make, Python 3 with `venv`, and `signoff`, the sign-off command that judges
every row of the specification. Only a `SIGNOFF PASS` verdict is signed off;
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Both targets below install what they need into `build/venv` (numpy, scipy,
gdstk, matplotlib and pytest at the versions in `requirements.txt`).

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole loop at tt for 256 clocks with a DC input of 0.5 FS, printing the windowed bitstream mean, its error and the supply power |
| `make test` | the tests of the measurement code |

Other targets: `make tables` writes the gm/ID and gate-delay tables to
`build/tables/`, and `make signoff` runs the whole sign-off, as CI does in
`.ci/run`.

## Blocks

| Cell | File | Ports |
|---|---|---|
| ota | `cells/ota.spice` | inp inn outp outn vcm ib cmc cmg p1 p1b p2 p2b vdd vss |
| comparator | `cells/comparator.spice` | inp inn clk q qb vdd vss |
| clock_generator | `cells/clock_generator.spice` | clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss |
| transmission_gate_large, transmission_gate_small | `cells/transmission_gate_*.spice` | a b en enb vdd vss |
| dac_control | `cells/dac_control.spice` | q qb p2d p2db dp dpb dn dnb vdd vss |
| bias | `cells/bias.spice` | ibias ib1 ib2 vdd vss |

The OTA brings out both sides of its CMFB control net: cmc is the common plate
of the sense capacitors and cmg the gates that the CMFB drives. The integrator
joins them, and the stability testbench breaks the common-mode loop between
them. The two levels above the cells, `cells/first_integrator.spice` and
`cells/second_integrator.spice`, and the top level `cells/vesdm2.spice`, are
included by the testbenches.

## Testbenches

| Bench | File | Figures |
|---|---|---|
| loop_dc | `benches/loop_dc.sp`, `scripts/loop_dc_post.py` | error_pct, mean, power_uw |
| ota_ac | `benches/ota_ac.py` | gain_db, pm_diff_deg, pm_cm_deg, op_error_mv, and each network's own |
| settling | `benches/settling.py` | error_pct |
| ota_swing | `benches/ota_swing.py` | gain_db, swing_v |
| startup | `benches/startup.sp`, `scripts/startup_post.py` | start_us |
| noise | `benches/noise.py` | vn_1k_nv (an estimate from .noise) |
| clock_generator | `benches/clock_generator.sp` | td_ns, nonoverlap_ns |
| comparator | `benches/comparator.sp` | offset_mv, hysteresis_mv, decision_ns |

The integrating capacitors, the CMFB sense capacitors and the OTA inputs hold
their level by charge alone. ota_ac and noise therefore clock the loop first
at their corner, then hold the voltage across each of those capacitors with a
1 GH inductor in series with a DC source, seed the operating point with the
clocked node voltages, and fail their run where the OTA inputs or output
common modes land more than 5 mV from the clocked values. Loop gains come from
a voltage and a current injection at each break point. ngspice's devices are
silent in a transient, so the noise figure is an estimate from `.noise` and
not a noise simulation of the clocked circuit.

## Simulation settings and CPU time

The loop decks run ngspice with gear integration, KLU, reltol = 1e-4,
chgtol = 1e-13 and a 5 ns step ceiling. These settings were chosen on the
loop_dc deck at tt with xin = 0 against a tight run (reltol 1e-4, 2 ns step).
The first three rows below ran on one working state of the circuit between
commits 28018e5 and d48c3bc (tail cascode in, sense capacitors at 167 fF, no
control capacitor yet), the fourth on commit 7fd149f and the last on commit 2b7ef7d
with a wider NAND-latch pull-up in the comparator, since taken out.

| Settings | Time points a clock | CPU time | error_pct | power_uw | Decisions |
|---|---|---|---|---|---|
| reltol 1e-4, 2 ns step (tight) | 934 | 812 s | 0.000 | 194.3 | all decided |
| reltol 1e-3, 20 ns step, KLU | 199 | not timed alone | 0.016 | 183.9 | all decided |
| reltol 1e-3, 20 ns step, KLU, chgtol 1e-13 | 111 | 139 s | 0.016 | 199.1 | all decided |
| as above, 5 ns step | 246 | 179 s | 0.000 | 198.2 | all decided |
| reltol 1e-4, 5 ns step, KLU, chgtol 1e-13 (chosen) | 376 | 355 s | 0.000 | 194.3 | all decided |

The looser settings are three to five times faster and agree on the windowed
mean, but in the sign-off runs with reltol 1e-3 a comparator decision with
about 1 mV at its input was left undecided through a whole phase in one of 256
clocks (tt, xin = 0), which the measurement rightly refuses
(`doc/design_notes.rst`, Undecided bits in the loop). One loop run at tt
therefore costs about 6 to 7 CPU-minutes, against the plan's budget of 5
CPU-minutes; a run at ff_cold costs 731 CPU-s with 434 time points a clock
(run E), about 1.8 times as much.

On the final circuit (commit 121985f) one loop_dc run at tt with xin = 0.5
took 416 CPU-s, with 377 time points a clock (1.6 CPU-s a clock), measured
with `/usr/bin/time` around `signoff sim signoff/vesdm2.toml loop_dc --corner tt
--at xin=0.5` while the CI run below shared the machine; it printed error_pct
0.016 and power_uw 183.7.

Run A, the whole CI, took 28.4 minutes of wall time on this 8-core machine
and 189 CPU-minutes (11,367 s user and 55 s system, from `/usr/bin/time`
around `.ci/run`), against the 120 CPU-minutes that would let it pass
comfortably on a two-core machine. There it would need at least 95 minutes,
within CI's 120-minute limit but without margin. The fifteen loop_dc runs,
the three at ff_cold above all, and the 40 ota_swing samples take most of it.

## Documents

`doc/design_review.rst` keeps the findings of the design reviews with the test
or run that covers each, and `doc/design_notes.rst` the design failures met so
far with their causes and fixes.
