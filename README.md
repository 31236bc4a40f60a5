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
swing run simulates its extraction. The model of errors and noise is not
built yet.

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

RESULTS_TABLE

## Not built yet

The Python model of errors and noise, with the sndr and model_agreement rows
and the Cs1 unit-slip fault, and the datasheet are not built. A circuit slip
in the OTA aimed at ota_ac now needs a patch to both the schematic and the
drawing, and is not written. The crossings have not been run on this state
of the circuit, and a whole CI run exceeds its CPU budget. Each stands in
`signoff/pending` with its reason, and CI prints that list.

## Setting up

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), GNU
make, Python 3 with `venv`, Magic, Netgen and KLayout for the sign-off of the
drawn OTA, and `signoff`, the sign-off command that judges every row of the
specification. Only a `SIGNOFF PASS` verdict is signed off; `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

The targets install what they need into `build/venv` (numpy, scipy, gdstk,
matplotlib and pytest at the versions in `requirements.txt`).

| Command | What it does |
|---|---|
| `make loop` | the main job: the whole loop at tt for 256 clocks with a DC input of 0.5 FS, printing the windowed bitstream mean, its error and the supply power |
| `make test` | the tests of the measurement code |
| `make layout` | draws the OTA into `build/gds/ota.gds`, extracts it and merges its fingers into `build/extracted/ota_merged.spice` |
| `make signoff` | the whole sign-off of both configurations, as CI does in `.ci/run` |
| `make crossings` | the block benches and the loop at the crossings of the ranges, outside CI |
| `make mismatch` | the comparator's offset over 40 mismatch samples and the settling over 5, outside CI |

`make tables` writes the gm/ID and gate-delay tables to `build/tables/`.
`CORES` sets the parallel runs of the last two targets (default 4).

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

## Layout

`layout/ota.py` draws the ota cell with gdstk, and `layout/plot.py` renders
the picture below from it. The input pairs form a two-dimensional common
centroid with a row of dummies around it, the 1:3 recycling mirrors are
interdigitated with end dummies, and the cascodes, output sources and cmref
replica are interdigitated units of one finger width. The CMFB capacitors are
MIM units. n devices sit in a p-tap ring and p devices in an n-tap ring,
and the input pairs have an n-well of their own on net tail.

![ota layout](doc/ota_layout.png)

LAYOUT_FIGURES

Magic writes every finger as a device of its own (236 devices for the 53 of
the schematic), which more than doubled a loop run. `scripts/merge_fingers.py`
merges parallel fingers with equal terminals, model and length into one
device with their summed width, areas and perimeters, and the configurations
simulate that netlist (57 devices, Magic's capacitors unchanged). The rest of
the modulator stays schematic, with its estimated wire loads.

## Testbenches

| Bench | File | Figures |
|---|---|---|
| loop_dc | `benches/loop_dc.sp`, `scripts/loop_dc_post.py` | error_pct, mean, power_uw |
| ota_ac | `benches/ota_ac.py` | gain_db, pm_diff_deg, pm_cm_deg, op_error_mv, logic_rail_mv, and each network's own |
| settling | `benches/settling.py` | error_pct |
| ota_swing | `benches/ota_swing.py` | gain_db, swing_v, offset_mv |
| startup | `benches/startup.sp`, `scripts/startup_post.py` | start_us |
| noise | `benches/noise.py` | vn_1k_nv, white_nv, flicker_k (estimates from .noise) |
| clock_generator | `benches/clock_generator.sp` | td_ns, nonoverlap_ns |
| comparator | `benches/comparator.sp` | offset_mv, hysteresis_mv, decision_ns |

The integrating capacitors, the CMFB sense capacitors and the OTA inputs hold
their level by charge alone. ota_ac and noise therefore clock the loop first
at their corner, then hold the voltage across each of those capacitors with a
1 GH inductor in series with a DC source, and seed every net of the modulator,
the logic included, with its clocked voltage. They fail their run where the
OTA inputs or output common modes land more than 5 mV from the clocked
values, where bit, bitb or a DAC control lies more than 50 mV from a rail, or
where a far plate has other than exactly one DAC switch closed in phi2. Loop
gains come from a voltage and a current injection at each break point.
ngspice's devices are silent in a transient, so the noise figures are
estimates from `.noise` and not a noise simulation of the clocked circuit.

loop_dc fails its run where a decision disagrees with the sign of the
comparator's input at the rise of its clock by more than 2 mV, so a decision
that the solver took wrongly never reaches the windowed mean. ota_swing
prints the first OTA's input-referred offset, the differential input at zero
output. `signoff/ota.toml` judges the drawn OTA alone, and its ota_ac takes
the rest of the modulator from the schematics as the OTA's test fixture.

## Simulation settings and CPU time

CPU_SECTION

## Documents

`doc/design_review.rst` keeps the findings of the design reviews with the test
or run that covers each, and `doc/design_notes.rst` the design failures met
so far with their causes and fixes.
