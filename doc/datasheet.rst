vesdm2 datasheet
================

vesdm2 is a second-order, single-bit switched-capacitor delta-sigma modulator
on SKY130 for the housekeeping channels of a spaceborne fluxgate-magnetometer
front end. It converts a differential input of up to +-0.4 V around 0.9 V into
a bitstream at 1 MHz, for 74 dB SNDR in a 1.95 kHz band (OSR 256), from 1.6 to
2.0 V and from -55 to 125 C. The IP contains both integrators, the comparator,
the clock generator, the DAC control and the bias mirrors. The clock, the
references and a 10 uA bias current come from outside, and the bitstream is
decimated outside the IP. No trim exists, and every figure in this manual is
untrimmed.

Loop and timing
---------------

The loop is a CIFB chain of two delaying, stray-insensitive SC integrators
with Boser-Wooley scaling. The first integrator has Cs1 = 2 pF and Ci1 = 4 pF
a side, and the second Cs2 = 0.5 pF and Ci2 = 1 pF, which gives k1 = k2 = 0.5.
Each integrator uses one sampling capacitor for its input and for the DAC. In
units of full scale (FS = vrefp - vrefn = 0.4 V differential), with v = +1 for
bit = 1::

   y1[n+1] = y1[n] + k1 (u[n] - v[n])
   y2[n+1] = y2[n] + k2 (y1[n] - v[n])
   v[n]    = sign(y2[n])

With the quantizer's effective gain of 4 the NTF is (1 - z^-1)^2 and the STF
is z^-2. k1 sets that NTF, while k2 only scales y2. Both integrators are built
around the same fully differential recycling folded-cascode OTA with
switched-capacitor CMFB, which is the technique of this design. The first OTA
swings +-0.55 V differential in the loop.

The clock generator derives two non-overlapping phases from clk. phi1 follows
clk high and phi2 follows clk low. The delayed phases p1d and p2d rise with p1
and p2 and fall td later, so the switch on the summing side of each sampling
capacitor opens first (bottom-plate sampling). Each phase rises only after
the other delayed phase has fallen, because each NOR of the cross-coupled pair
takes its feedback from the end of the other phase's non-overlap delay.

In phi1, Cs1 samples the input and Cs2 samples y1 while both OTAs hold, and
the comparator decides on y2 at the rise of phi1. Its SR latch holds the bit
through phi2. In phi2 both integrators integrate, and dac_control connects the
far plate of every sampling capacitor to vrefp or vrefn according to the bit.
Each half of an integrator has five switches:

.. list-table::
   :header-rows: 1

   * - Switch (p half)
     - Connects
     - Closed in
   * - xinp (input)
     - vinp (second integrator: y1p) to the far plate of Cs
     - p1d
   * - xhip (DAC high)
     - vrefp to the far plate (n half: vrefn)
     - dp, that is p2d with bit = 1
   * - xlop (DAC low)
     - vrefn to the far plate (n half: vrefp)
     - dn, that is p2d with bit = 0
   * - xgndp (ground)
     - near plate of Cs to vcmi
     - p1
   * - xsump (sum)
     - near plate of Cs to the summing node
     - p2

Choppers around the first OTA swap its inputs and its outputs once a clock,
which moves the OTA's offset and 1/f noise to fs/2, where the loop's shaped
quantization noise already lies. The input chopper sits between the summing
nodes and the OTA's inputs and the output chopper between the OTA's outputs
and y1p, y1n, so Ci1, Cs1, Cs2 and the CMFB keep their places. Each is four
transmission_gate_large switches with their dummies. The chop divider, a leaf
of its own, toggles a flip-flop as phi2 falls and makes the chop phases from
it through a cross-coupled NOR pair with res_high_po delays, so the phases
never overlap. The output chopper runs on delayed copies of the input
chopper's phases, so the input chopper parts the OTA from the summing nodes
before the output switches open, much as in bottom-plate sampling. The whole
swap takes place while the first OTA holds Ci1 alone, after phi2 and at about
the rise of phi1, and the OTA settles again in phi1 before Cs2's sample ends:

.. list-table::
   :header-rows: 1

   * - Switch (p side)
     - Connects
     - Closed in
   * - xchopinpa, xchopinna (input, straight)
     - sumn to the OTA's inp, sump to its inn
     - ca
   * - xchopinpb, xchopinnb (input, crossed)
     - sump to the OTA's inp, sumn to its inn
     - cb
   * - xchopoutpa, xchopoutna (output, straight)
     - the OTA's outp to y1p, its outn to y1n
     - cda
   * - xchopoutpb, xchopoutnb (output, crossed)
     - the OTA's outp to y1n, its outn to y1p
     - cdb

The chop phases keep the timing below over the corners (clock testbench, run
G10), each edge taken at half of vdd and counted from the fall of phi2:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Timing (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - input chopper opens (chop_break_ns)
     - 0.81
     - 1.36
     - 1.16
     - 0.56
     - 0.58
   * - output chopper opens after the input chopper (chop_td_ns)
     - 6.15
     - 8.72
     - 9.26
     - 4.16
     - 4.60
   * - output chopper closes in the other state (chop_settle_ns)
     - 12.01
     - 16.58
     - 16.68
     - 8.65
     - 9.47
   * - phi1 rises (td_ns of phi2 plus its non-overlap)
     - 12.24
     - 17.23
     - 18.53
     - 8.30
     - 9.19
   * - chop non-overlap, the shorter of both choppers (chop_nonoverlap_ns)
     - 5.05
     - 6.49
     - 6.25
     - 3.93
     - 4.29

The chop pin selects the mode. With chop high (the mode of every row in
this manual) the choppers swap every clock. With chop low the divider stays
in its straight state from the next fall of phi2 on (plain mode), and the
first OTA's offset then reaches the loop as it does in an unchopped
integrator. The pin may change during conversion, and the loop carries on
from the next clock.

Ports
-----

The top cell is vesdm2 (``.subckt vesdm2 vinp vinn vrefp vrefn vcm vcmi ibias
clk chop bit vdd vss``). The last column gives the source that the loop and
integrator testbenches put on each pin.

.. list-table::
   :header-rows: 1
   :widths: 8 8 20 34 20

   * - Pin
     - Direction
     - Level or range
     - Connects to
     - Testbench source
   * - vinp, vinn
     - input
     - vcm +- xin * FS / 2, with xin within +-1
     - input switches (p1d) on the far plates of Cs1, 2 pF a side
     - 10 kOhm each
   * - vrefp
     - input
     - 1.1 V
     - DAC switches of both integrators (p half high, n half low)
     - 100 Ohm
   * - vrefn
     - input
     - 0.7 V
     - DAC switches of both integrators (p half low, n half high)
     - 100 Ohm
   * - vcm
     - input
     - 0.9 V
     - CMFB refresh capacitors of both OTAs, which hold each output common
       mode near it
     - 100 Ohm
   * - vcmi
     - input
     - 0.5 V
     - ground switches (p1) on the near plates of every Cs, which set the
       input common mode of the p-type OTA inputs
     - 100 Ohm
   * - ibias
     - input
     - 10 uA into the pin
     - diode of the bias cell, mirrored to 5 uA for each OTA
     - current source from vdd, 10 MOhm in parallel
   * - clk
     - input
     - 0 to vdd, 1 MHz, 50% duty
     - clock_generator (phi1 while high, phi2 while low)
     - 50 Ohm, 1 ns edges
   * - chop
     - input
     - vdd to chop, 0 V for plain mode
     - chop divider, whose next state is taken while phi2 is high
     - 50 Ohm from the supply source
   * - bit
     - output
     - 0 to vdd, 1 for v = +1
     - comparator output q, which also drives dac_control
     - 20 fF and the devices of one sky130_fd_sc_hd__inv_1
   * - vdd
     - supply
     - 1.6 to 2.0 V
     - every block
     - 0.1 Ohm, 1 nF on the pin
   * - vss
     - ground
     - 0 V
     - every block and every nfet body
     - 

The comparator decides at the rise of phi1 and holds the bit until the next
rise of phi1. The testbenches read it at each falling edge of clk, the end of
phi1. The comparator's output stage is sized for about 35 fF (dac_control, the
20 fF of the bit load and one inverter), and no heavier load on bit was
simulated.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.6 to 2.0 V, 1.8 V typical
   * - Temperature
     - -55 to 125 C
   * - Clock
     - 1 MHz, 50% duty
   * - Signal band
     - 1.953 kHz (OSR 256)
   * - Differential input vinp - vinn
     - +-0.4 V (+-1 FS), judged at DC inputs of -0.5, 0 and +0.5 FS on
       transistors and with a -6 dBFS sine in the model
   * - Input common mode
     - 0.9 V (vcm)
   * - References
     - vrefp 1.1 V, vrefn 0.7 V, vcm 0.9 V, vcmi 0.5 V
   * - Bias current
     - 10 uA into ibias

The sign-off corners are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.6 V
     - -55 C
     - high
   * - ss_hot
     - ss
     - 1.6 V
     - 125 C
     - high
   * - ff_cold
     - ff
     - 2.0 V
     - -55 C
     - low
   * - ff_hot
     - ff
     - 2.0 V
     - 125 C
     - low

Results
-------

The figures below come from runs G10 and G11, the whole CI on clean clones
(Runs), with the first integrator chopped in every row but dc_mean_plain. The
first thirteen rows are the specification's, and the clock, comparator and
chopper rows are the project's own. A row judged at fewer corners shows
n/a at the others, and each figure is in the unit of its limit. dc_mean gives
the worst of the three DC inputs at each corner. The source column names what
was simulated. Extraction means the merged extraction of the drawn OTA in
both integrators, with every other block on its schematic and its estimated
wire loads. Schematic means the block alone on its schematic, and model the
model of errors and noise with its parameters simulated at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 9 9 9 9 9 13

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - dc_mean_typical
     - at most 2 % FS
     - 0.0000
     - n/a
     - n/a
     - n/a
     - n/a
     - extraction
   * - dc_mean
     - at most 2 % FS
     - 0.0000
     - 0.0158
     - 0.0158
     - 0.0316
     - 0.0158
     - extraction
   * - ota_gain
     - at least 60 dB
     - 67.07
     - 66.64
     - 66.27
     - 67.23
     - 67.28
     - extraction
   * - phase_margin_differential
     - at least 45 deg
     - 59.61
     - 58.79
     - 58.95
     - 58.66
     - 57.87
     - extraction
   * - phase_margin_common_mode
     - at least 45 deg
     - 72.94
     - 76.16
     - 71.32
     - 75.29
     - 71.34
     - extraction
   * - settling
     - at most 0.1 %
     - n/a
     - 0.00435
     - 0.00265
     - n/a
     - n/a
     - extraction
   * - ota_gain_mismatch
     - at least 54 dB in 40 samples
     - n/a
     - 65.13
     - n/a
     - n/a
     - n/a
     - extraction
   * - sndr
     - at least 74 dB
     - 83.77
     - 86.12
     - 82.87
     - 84.92
     - 81.90
     - model
   * - power
     - at most 450 uW
     - 188.2
     - n/a
     - n/a
     - n/a
     - n/a
     - extraction
   * - model_agreement
     - at most 1 % FS
     - 0.0000
     - 0.0000
     - 0.0158
     - 0.0474
     - 0.0000
     - extraction and model
   * - startup
     - at most 32 us
     - 6.00
     - 0.99
     - 5.02
     - 7.50
     - 6.00
     - extraction
   * - sndr_stretch
     - at least 80 dB
     - 83.77
     - 86.12
     - 82.87
     - 84.92
     - 81.90
     - model
   * - input_noise
     - at most 60 nV/rtHz
     - 107.4
     - 85.5
     - 117.5
     - 92.0
     - 125.4
     - extraction, .noise
   * - clock_delay
     - 2 to 10 ns
     - 4.43
     - 6.23
     - 6.69
     - 3.00
     - 3.26
     - schematic
   * - clock_nonoverlap
     - 3 to 20 ns
     - 7.50
     - 10.59
     - 11.31
     - 5.09
     - 5.66
     - schematic
   * - comparator_hysteresis
     - at most 5 mV
     - 0.0031
     - 0.0032
     - 0.0032
     - 0.0031
     - 0.0031
     - schematic
   * - chop_nonoverlap
     - 3 to 20 ns
     - 5.05
     - 6.49
     - 6.25
     - 3.93
     - 4.29
     - schematic
   * - chopper_offset
     - at most 0.1 % FS
     - 0.00039
     - n/a
     - n/a
     - n/a
     - n/a
     - extraction
   * - chopper_offset_mismatch
     - at most 0.1 % FS in 4 samples
     - n/a
     - 0.1262 (missed)
     - n/a
     - n/a
     - n/a
     - extraction
   * - dc_mean_plain
     - at most 2 % FS
     - 0.0000
     - n/a
     - n/a
     - n/a
     - n/a
     - extraction

The chopper rows come from run G11, which reads the chopper testbench from
clock 16, and every other figure was the same in both runs.
chopper_offset_mismatch misses its limit in sample 1 of 4 and stands in
signoff/pending (Matching).

Every binding row is met at every corner. Of the stretch rows, sndr_stretch
is met at every corner since the first integrator is chopped, and input_noise
is missed at every corner. At tt the loop errs by 0 % FS at xin = -0.5, 0 and
+0.5, and by 0 % FS at +0.5 with chop low. Before the chopper, every row also
held at the four crossings of the ranges (ff_hot_low_supply,
ff_cold_low_supply, ss_hot_low_rc and ff_cold_high_rc) in runs K and K2,
whose figures are in Crossings of the operating ranges. With the chopper the
clock, chopper, ota_ac, settling and startup testbenches were run there again
(run K3), and the loop was not.

Model
-----

A 65536-clock record of the loop on transistors would take about 45
CPU-hours at the loop deck's cost, so the sndr rows are judged on a model of
errors and noise (``model/``). It runs the loop's difference equations with
the imperfections measured at each corner:

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Imperfection
     - In the model
     - Taken from
   * - finite OTA gain
     - integrator leak, a pole at about 1 - k/A
     - the lowest of the four held-network gains of ota_ac and the gain over
       +-0.5 V of the swing walk
   * - incomplete settling
     - the same fraction off every charge packet
     - the larger error of the two settling steps
   * - output swing
     - a clip of both integrators at +-swing_v
     - the swing walk
   * - kT/C
     - 4kT/Cs1 a clock at the input
     - the MIM units of the first integrator's netlist at the corner's
       capacitor corner and temperature
   * - OTA thermal noise
     - white_nv^2 times the noise bandwidth a clock at the input
     - the noise bench
   * - OTA 1/f noise
     - flicker_k/f at the input
     - the noise bench
   * - OTA offset
     - an offset of the input
     - the swing walk, at zero output
   * - comparator
     - offset and hysteresis of the decision
     - the comparator bench on a +-0.4 mV ramp of the same slope

k1 and k2 are the ratios of the integrators' MIM units, read from their
netlists. The noise bandwidth is the first OTA's own thermal noise across the
sampling capacitors, integrated over frequency, divided by the white floor
squared. It turns the white floor into the variance that one clock samples,
which is 1.8 to 2.4 times the first integrator's kT/C over the corners.

The SNDR is taken from the model's bitstream for a -6 dBFS sine (an amplitude
of 0.5 FS) in the bin nearest 490 Hz of a 65536-point FFT, which is bin 32
(488.3 Hz). The bits are weighted by a periodic Hann window. The signal is
bin 32 and one bin on each side, and the noise is every bin from bin 2 to bin
128 (1953 Hz) that is not signal. The signal and noise powers are averaged
over four noise seeds. The agreement row compares the windowed mean of the
loop on transistors at xin = 0.5 with the model's over the same window. The
loop_dc run at that input simulates the model's parameters at its own corner
through the model bench's code and prints both means.

The parameters and figures of run G10 (the model bench, and the agreement
bench that loop_dc's run at xin = 0.5 has since replaced with the same
simulations):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - sndr_db chopped, plain (dB)
     - 83.77, 81.44
     - 86.12, 83.55
     - 82.87, 80.74
     - 84.92, 82.60
     - 81.90, 79.87
   * - k1, k2
     - 0.5, 0.5
     - 0.5, 0.5
     - 0.5, 0.5
     - 0.5, 0.5
     - 0.5, 0.5
   * - kT/C a clock, ktc_v2 (V^2)
     - 8.29e-09
     - 5.34e-09
     - 9.74e-09
     - 6.85e-09
     - 1.25e-08
   * - OTA gain taken, first and second (dB)
     - 66.98, 66.98
     - 66.39, 66.39
     - 65.86, 65.86
     - 67.17, 67.17
     - 67.12, 67.12
   * - settling error (%)
     - 0.00261
     - 0.00435
     - 0.00265
     - 0.00212
     - 0.00201
   * - swing_v, clip (V)
     - 1.083
     - 0.855
     - 0.705
     - at least 1.328
     - 0.986
   * - white floor (nV/rtHz)
     - 35.46
     - 24.87
     - 43.26
     - 26.06
     - 45.23
   * - flicker_k (V^2)
     - 1.31e-11
     - 8.43e-12
     - 1.53e-11
     - 9.97e-12
     - 1.76e-11
   * - noise bandwidth (MHz)
     - 10.73
     - 11.58
     - 8.82
     - 13.57
     - 10.05
   * - comparator offset, hysteresis (mV)
     - 0.000, 0.0031
     - 0.000, 0.0032
     - 0.000, 0.0032
     - 0.000, 0.0031
     - 0.000, 0.0031
   * - in-band shares chopped: white, 1/f, kT/C (%)
     - 61.9, 0.06, 38.0
     - 57.3, 0.07, 42.7
     - 62.9, 0.06, 37.1
     - 57.3, 0.06, 42.6
     - 62.1, 0.05, 37.8
   * - in-band shares plain: white, 1/f, kT/C (%)
     - 36.3, 41.3, 22.3
     - 32.0, 44.1, 23.9
     - 37.5, 40.5, 22.1
     - 33.2, 42.0, 24.7
     - 38.3, 38.4, 23.3
   * - agreement, transistors against model at xin = 0.5
     - 0.5, 0.5
     - 0.499842, 0.499842
     - 0.500158, 0.5
     - 0.500158, 0.499684
     - 0.5, 0.5

At ff_cold the OTA keeps more than 54 dB of incremental gain to the end of
the swing walk, so the walk's end stands for swing_v as a lower bound. In the
loop the first integrator swings about +-0.55 V, so no corner's clip is
reached with a -6 dBFS input. The OTA and comparator offsets are those of
nominal devices. The noise figures are estimates from ``.noise`` at the held
operating point, because ngspice's devices are silent in a transient.
Chopped, the OTA's 1/f noise lies at fs/2 and its in-band share falls from
38 to 44% to under 0.1%, which lifts the SNDR by 2.0 to 2.6 dB over the
corners. The sampled white noise and kT/C then set the SNDR, at 81.9 to
86.1 dB against the 86.7 dB that kT/C alone allows at 125 C. The model leaves
out the charge-partition noise that the input chopper freezes on the summing
nodes each time it opens, estimated at 12 to 40% of the kT/C power (Design
review).

``make datasheet`` regenerates the plots of this manual from a named sign-off
run with ``scripts/datasheet_plots.py``. Those below come from run G10.

.. image:: sndr_level.png

Model SNDR against input level at tt and at ff_hot, the corner with the
lowest SNDR. Near full scale the loop overloads, and at 0 dBFS the SNDR
falls to about 54 dB.

.. image:: spectrum.png

Model output spectrum for the -6 dBFS sine at the same two corners.

Power and start-up
------------------

The modulator draws 188.2 uW at tt and 1.8 V with xin = 0 (run G10), taken as
vdd times the mean supply current over the last 224 clocks. The figure
includes the 10 uA bias current, which the testbench draws from the same
supply.
At the four crossings it drew 152.4 to 202.8 uW (run K2).

The IP has no enable or reset. It starts once the supply, the clock and the
bias current are present. The start-up testbench ramps the supply over 10 us
with the clock running from the start, and measures the time from 90% of vdd
until both integrators' output common modes stay within 50 mV of vcm at the
end of every phase and the bitstream toggles. That took 1.0 to 7.5 us over the
corners in runs G5 and G8, the longest at ff_cold, and 4.0 to 7.5 us at the
crossings (runs K and K2). The testbenches discard the first 32 bits, because a start from a
balanced state can leave the first decisions undecided.

Devices
-------

The schematics carry junction areas and estimated wire loads. In the
comparator and the clock generator, nfets wider than 0.5 um are split into
fingers of 0.5 um or less, because wider fingers of nfet_01v8 at L = 0.15 um
take about four times the Newton iterations at ff and -55 C. W is the total
width of a device's fingers, in um like L.

OTA
~~~

Each p-type input of the OTA is split into two devices. One feeds its own
folding node, and the other feeds a 1:3 mirror that sinks three times its
current from the opposite folding node, which recycles the input current into
gain. The tail carries 20 uA and each input device 5 uA. The CMFB is
switched-capacitor. In phi1 the refresh capacitors are charged between vcm and
cmref. In phi2 they are switched between the outputs and the control net cmc,
which the sense capacitors also join to the outputs. The OTA brings out both cmc
and cmg, the gates of five of the eight output-source units a side, and the
integrator joins them.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 9 7 34

   * - Devices
     - Role
     - Type
     - W/L
     - Fingers
     - Reason for the size
   * - xmbias
     - bias input diode on ib (5 uA)
     - pfet_01v8_lvt
     - 20/2
     - 2
     - two 2.5 uA units, gm/ID 11.5 at L = 2 (tt table)
   * - xmtail
     - tail, 20 uA
     - pfet_01v8_lvt
     - 80/2
     - 8
     - VDSAT 0.11 V at ss_cold, so that it can share the 0.36 V left there
       with its cascode
   * - xmtailcas
     - tail cascode
     - pfet_01v8_lvt
     - 192/2
     - 20
     - twenty p-cascode units at 1 uA each, so that tailsrc sits where topa
       does. Without it the tail's gds lets the input common mode, which
       follows the output common mode through Ci in hold, steer the recycled
       current and outvote the CMFB at low frequency.
   * - xm1a, xm1b
     - input pair on inp, into folda and mirrora
     - pfet_01v8_lvt
     - 48/2
     - 8
     - 5 uA each at gm/ID 14.4 (tt), bulk on the tail for VSB = 0. 96 um2 of
       gate holds each device's 1/f noise to 35 nV/rtHz at 1 kHz, and the
       0.55 pF a side lowers the hold-phase feedback factor.
   * - xm2a, xm2b
     - input pair on inn, into foldb and mirrorb
     - pfet_01v8_lvt
     - 48/2
     - 8
     - as xm1a and xm1b
   * - xm3a, xm3b
     - recycling mirror diodes
     - nfet_01v8_lvt
     - 24/0.75
     - 4
     - 6 um fingers at gm/ID 23 (tt). The mirrors set most of the 1/f noise,
       and in the kit's flicker model a wide, short device in weak inversion
       has the least drain noise for a given pole. The pole, about 48 MHz at
       tt with 25 fF of wire, sits at twice the hold-phase crossover.
   * - xm4a, xm4b
     - 1:3 mirror outputs, xm4a into foldb and xm4b into folda
     - nfet_01v8_lvt
     - 72/0.75
     - 12
     - the same 6 um fingers as xm3a and xm3b
   * - xm5a, xm5b
     - n cascodes
     - nfet_01v8_lvt
     - 16/0.75
     - 1
     - 8.4 uA at gm/ID 21 in the held phi2 deck at tt
   * - xm6a, xm6b
     - p cascodes
     - pfet_01v8_lvt
     - 96/2
     - 10
     - ten units a side, gm/ID 14.4 and gm/gds 142 at L = 2 (tt)
   * - xm7a, xm7b
     - output sources on cmg
     - pfet_01v8_lvt
     - 24/2
     - 5
     - five of the eight units a side at gm/ID 12.5 (tt). Three units on
       cmref lower the CM loop bandwidth and the load on cmc.
   * - xm8a, xm8b
     - output sources on cmref
     - pfet_01v8_lvt
     - 14.4/2
     - 3
     - the other three units, 4.8 um fingers like xm7a and xm7b
   * - xmbn1
     - current from ib into the vcasn stacks
     - pfet_01v8_lvt
     - 8/2
     - 1
     - cascode bias, see below
   * - xmbn2, xmbn4
     - n-cascode replicas that set vcasn
     - nfet_01v8_lvt
     - 1.6/0.5
     - 1
     - cascode bias
   * - xmbn3, xmbn5
     - triode devices under xmbn2 and xmbn4
     - nfet_01v8_lvt
     - 0.42/5
     - 1
     - set about 0.27 V at the folding nodes (tt)
   * - xmbp1, xmbp2
     - n-cascode replica and triode device that sink the vcasp stack
     - nfet_01v8_lvt
     - 1.6/0.5, 0.42/5
     - 1
     - cascode bias
   * - xmbp3
     - p-cascode replica that sets vcasp
     - pfet_01v8_lvt
     - 9.6/2
     - 1
     - one p-cascode unit
   * - xmbp4
     - triode device above xmbp3
     - pfet_01v8_lvt
     - 1.2/2
     - 1
     - sets about 0.2 V under the p cascodes (tt)
   * - xmrep1, xmrep2
     - n-cascode replica and triode device that sink the cmref branch, 1 uA
     - nfet_01v8_lvt
     - 1.6/0.5, 0.42/5
     - 1
     - one n-cascode unit
   * - xmrep3
     - cascode of the cmref replica
     - pfet_01v8_lvt
     - 9.6/2
     - 1
     - one p-cascode unit
   * - xmrep4
     - cmref replica, gate on cmref, diode-connected through xmrep3
     - pfet_01v8_lvt
     - 4.8/2
     - 1
     - one output-source unit, so that cmref tracks xm7 and xm8
   * - xmsref1pn, xmsref1nn, xmsbias1pn, xmsbias1nn, xmsout2pn, xmsout2nn,
       xmscmc2pn, xmscmc2nn
     - n sides of the CMFB switches
     - nfet_01v8_lvt
     - 0.42/0.15
     - 1
     - minimum lvt transmission gates
   * - xmsref1pp, xmsref1np, xmsbias1pp, xmsbias1np, xmsout2pp, xmsout2np,
       xmscmc2pp, xmscmc2np
     - p sides of the CMFB switches
     - pfet_01v8_lvt
     - 0.84/0.35
     - 1
     - minimum lvt transmission gates

Each cascode bias is a replica cascode over a long device in triode that sets
the drain-source voltage under the cascode. A single long diode would let the
folding nodes rise to 0.58 V at ss_hot and cut the swing. In phi1 the xmsref1
switches take the output side of each refresh capacitor to vcm and the
xmsbias1 switches its control side to cmref. In phi2 the xmsout2 switches take
the output side to outp or outn and the xmscmc2 switches the control side to
cmc.

The OTA's capacitors are MIM units. The sense capacitors (csensep, csensen,
9 by 9 um, about 167 fF) join cmc to each output, the refresh capacitors
(crefreshp, crefreshn, 7 by 7 um, about 102 fF) carry the CMFB charge, and
ccontrol (one 15.66 um unit, 0.5 pF) joins cmc to vdd. The small sense
capacitors and ccontrol divide the common-mode return against the cmg gate
load, for the CM phase margin of the hold phase at ss_hot.

The margins are checked in every network that either OTA passes through in
a clock. For the first OTA these are phi1, phi1d alone, the non-overlap gap
with every switch open, and phi2, each with the choppers in one state, and
the few nanoseconds after phi2 in which the output chopper is open (chop).
There the differential loop is open, because Ci1 lies beyond the open
switches, and only the common-mode loop is checked. For the second OTA the
networks are phi1, the gap and phi2. The other moments of a clock present
the same networks. On the
extraction the first OTA's gap is the worst network at every corner.

.. image:: ota_loop_gain.png

Differential loop gain of the OTA in the network and at the corner with the
lowest differential phase margin.

The OTA is the only drawn cell. It measures 75.5 by 146.5 um and passed DRC,
LVS (53 devices, 14 ports) and extraction in run G5. The input pairs form a
two-dimensional common centroid with a row of dummies around it, and the 1:3
mirrors are interdigitated with end dummies. The output sources interleave
their cmg and cmref units within each side, and the p cascodes are one island
of ten fingers a side, mirrored about the cell's axis. n devices sit
in a p-tap ring and p devices in an n-tap ring, and the input pairs have an
n-well of their own on net tail. The sign-off configurations simulate the
extraction with its parallel fingers merged (57 devices).

.. image:: ota_layout.png

The drawn OTA, rendered from its GDS by ``layout/plot.py``.

Comparator
~~~~~~~~~~

The comparator is a StrongARM latch with a NAND SR latch and draws no static
current. Its clock is p1, and it resets while p1 is low.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Devices
     - Type
     - W/L
     - Role
   * - xtail
     - nfet_01v8
     - 4/0.15, 8 fingers
     - clocked tail
   * - xinp, xinn
     - nfet_01v8
     - 4/0.15, 8 fingers
     - input pair, gm/ID 11 at a 0.9 V common mode (ss_cold table), kept
       small to limit the kickback into the 1 pF integrator output
   * - xlatchnp, xlatchnn
     - nfet_01v8
     - 2/0.15, 4 fingers
     - regenerative n pair
   * - xlatchpp, xlatchpn
     - pfet_01v8_lvt
     - 2/0.35
     - regenerative p pair, whose 0.63 V threshold (ss_cold) starts
       regeneration early in the common-mode fall of the latch nodes
   * - xresetlatchp, xresetlatchn, xresetsidep, xresetsiden
     - pfet_01v8
     - 1/0.15
     - reset of the latch and side nodes
   * - xbufpan, xbufpbn, xbufnan, xbufnbn
     - nfet_01v8
     - 0.42/0.15
     - isolation inverters, two a side, between the latch nodes and the SR
       latch, which loaded the latch nodes by the held bit and gave over 1 mV
       of hysteresis without them
   * - xbufpap, xbufpbp, xbufnap, xbufnbp
     - pfet_01v8
     - 1/0.15
     - isolation inverters
   * - xsetqna, xsetqnb, xresetqna, xresetqnb
     - nfet_01v8
     - 1/0.15, 2 fingers
     - NAND SR latch
   * - xsetqpa, xsetqpb, xresetqpa, xresetqpb
     - pfet_01v8
     - 2/0.15
     - NAND SR latch, 0.17 ns rising into 5 fF (ss_cold)
   * - xoutqn, xoutqbn
     - nfet_01v8
     - 1/0.15, 2 fingers
     - output buffers for q and qb
   * - xoutqp, xoutqbp
     - pfet_01v8
     - 2.5/0.15
     - output buffers, 0.34 ns into 50 fF (ss_cold)

Clock generator
~~~~~~~~~~~~~~~

Each trailing delay and each non-overlap delay is a res_high_po resistor
charging a MIM capacitor, because a long-channel nfet as the delay element
spread the delay too far between ff_cold and ss_hot. The instances of phase 2
mirror those of phase 1 (xnor2na for xnor1na, and so on).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Devices (phase 1)
     - Type
     - W/L
     - Role
   * - xiclknn, xiclkpn
     - nfet_01v8
     - 1/0.15, 2 fingers
     - clock input inverters (clock_n, clock_p), shared by both phases
   * - xiclknp, xiclkpp
     - pfet_01v8
     - 2.5/0.15
     - clock input inverters
   * - xnor1na, xnor1nb
     - nfet_01v8
     - 1/0.15, 2 fingers
     - NOR of clock_n and the phase 2 feedback
   * - xnor1pa, xnor1pb
     - pfet_01v8
     - 3/0.15
     - NOR, series pair
   * - xi1gaten, xi1gatep
     - nfet_01v8, pfet_01v8
     - 1/0.15 (2 fingers), 2.5/0.15
     - phase gate inverter
   * - xi1midn, xi1bmidn, xi1midp, xi1bmidp
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - first stages of the p1 and p1b buffers
   * - xi1outn, xi1boutn, xi1outp, xi1boutp
     - nfet_01v8, pfet_01v8
     - 0.5/0.15, 1.8/0.15
     - p1 and p1b drivers for about 140 fF of switch gates
   * - xr1td, xc1td
     - res_high_po, cap_mim_m3_1
     - 0.35/40, 8 by 8 um
     - trailing delay
   * - xi1slown, xi1slowp
     - nfet_01v8, pfet_01v8_lvt
     - 0.42/0.15, 1/0.35
     - slow-edge inverter, whose lvt pfet keeps it switching near mid-supply
       at ss_cold
   * - xi1endn, xi1endp
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - end of the trailing delay
   * - xnand1na, xnand1nb, xnand1pa, xnand1pb
     - nfet_01v8, pfet_01v8
     - 1/0.15 (2 fingers), 1.5/0.15
     - NAND of the phase and its delayed copy, which ends p1d
   * - xi1dmidn, xi1dmidp, xi1dnn, xi1dnp, xi1dbmidn, xi1dbmidp
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - p1d and p1db buffer stages
   * - xi1doutn, xi1doutp, xi1dboutn, xi1dboutp
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1.5/0.15
     - p1d and p1db drivers for about 70 fF of input switch gates. The p2d
       and p2db drivers (xi2doutp, xi2dboutp) are minimum inverters with
       1/0.15 pfets, because p2d drives dac_control alone.
   * - xr1no, xc1no
     - res_high_po, cap_mim_m3_1
     - 0.35/60, 8 by 8 um
     - non-overlap delay
   * - xi1foutn, xi1foutp
     - nfet_01v8, pfet_01v8_lvt
     - 0.42/0.15, 1/0.35
     - slow-edge inverter that gives feedback1 to the phase 2 NOR

Chop divider
~~~~~~~~~~~~

The chop divider is a static master-slave flip-flop on a local clock pair
taken from p2. The master takes the next state while phi2 is high and the
slave passes it on as phi2 falls. The next state is chop AND NOT q, so the
flip-flop toggles while chop is high and clears to the straight state while
it is low. Two NORs, each held off by the other's delayed output, make the
input chopper's phases from q and qb, and the delayed outputs themselves,
buffered, are the output chopper's phases. The instances of side b mirror
those of side a.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Devices (side a)
     - Type
     - W/L
     - Role
   * - xclocknn, xclocknp, xclockpn, xclockpp
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - local clock pair (clock_n, clock_p) from p2
   * - xnextna, xnextnb, xnextpa, xnextpb
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - NAND of chop and qb, the inverted next state
   * - xmastern, xmasterp, xslaven, xslavep
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - master and slave pass gates
   * - xmasterin, xmasterip, xqbn, xqbp, xqn, xqp
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - latch inverters (master_n, qb, q)
   * - xmasterkn, xmasterkp, xslavekn, xslavekp
     - nfet_01v8, pfet_01v8
     - 0.42/1
     - long keepers, which the pass gates override
   * - xmasterfn, xmasterfp, xslavefn, xslavefp
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - keeper pass gates, closed while the latch holds
   * - xgateana, xgateanb, xgateapa, xgateapb
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 2/0.15
     - NOR of q and hold_b, which gives gate_a
   * - xgateainvn, xgateainvp
     - nfet_01v8, pfet_01v8
     - 1/0.15 (2 fingers), 2.5/0.15
     - gate inverter that drives the delay
   * - xradelay, xcadelay
     - res_high_po, cap_mim_m3_1
     - 0.35/50, 8 by 8 um
     - non-overlap delay
   * - xholdan, xholdap
     - nfet_01v8, pfet_01v8_lvt
     - 0.42/0.15, 1/0.35
     - slow-edge inverter that gives hold_a to the side b NOR
   * - xcan, xcap, xcabn, xcabp
     - nfet_01v8, pfet_01v8
     - 0.5/0.15, 1.8/0.15
     - ca and cab drivers for the input chopper's straight switches
   * - xholdainvn, xholdainvp
     - nfet_01v8, pfet_01v8
     - 0.42/0.15, 1/0.15
     - hold_a inverter
   * - xcdan, xcdap, xcdabn, xcdabp
     - nfet_01v8, pfet_01v8
     - 0.5/0.15, 1.8/0.15
     - cda and cdab drivers for the output chopper's straight switches

Switches
~~~~~~~~

Every switch of the first integrator is a transmission_gate_large and every
switch of the second a transmission_gate_small. Each has half-size dummies on
both sides, driven by the opposite phase.

.. list-table::
   :header-rows: 1
   :widths: 24 12 18 16 30

   * - Cell
     - Devices
     - Type
     - W/L
     - Role
   * - transmission_gate_large
     - xn
     - nfet_01v8_lvt
     - 10/0.15
     - main n device
   * - 
     - xp
     - pfet_01v8_lvt
     - 20/0.35
     - main p device
   * - 
     - xna, xnb
     - nfet_01v8_lvt
     - 5/0.15
     - dummies
   * - 
     - xpa, xpb
     - pfet_01v8_lvt
     - 10/0.35
     - dummies
   * - transmission_gate_small
     - xn
     - nfet_01v8_lvt
     - 2.5/0.15
     - main n device
   * - 
     - xp
     - pfet_01v8_lvt
     - 5/0.35
     - main p device
   * - 
     - xna, xnb
     - nfet_01v8_lvt
     - 1.25/0.15
     - dummies
   * - 
     - xpa, xpb
     - pfet_01v8_lvt
     - 2.5/0.35
     - dummies

Ron times Cs must stay under 5 ns at ss_cold and 1.6 V, where both lvt
devices have less than 0.2 V of overdrive at mid-rail. The large gate's worst
on-resistance, 1.35 kOhm at 0.8 V and ss_cold, gives 2.7 ns with 2 pF. The
small gate is a quarter of the large one, and its 8.4 kOhm gives 4.2 ns with
0.5 pF.

DAC control
~~~~~~~~~~~

dp is the AND of p2d and q through a NAND, and dpb the OR of p2db and qb
through a NOR, so both follow the aligned p2d and p2db by two stages. dn and
dnb are made alike from qb and q.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Devices
     - Type
     - W/L
     - Role
   * - xnandpna, xnandpnb, xnandnna, xnandnnb
     - nfet_01v8
     - 0.42/0.15
     - NANDs of p2d with q (dp) and qb (dn)
   * - xnandppa, xnandppb, xnandnpa, xnandnpb
     - pfet_01v8
     - 0.6/0.15
     - NANDs
   * - xnorpna, xnorpnb, xnornna, xnornnb
     - nfet_01v8
     - 0.42/0.15
     - NORs of p2db with qb (dpb) and q (dnb)
   * - xnorppa, xnorppb, xnornpa, xnornpb
     - pfet_01v8
     - 1.2/0.15
     - NORs, series pairs
   * - xipn, xipbn, xinn, xinbn
     - nfet_01v8
     - 0.42/0.15
     - output inverters for dp, dpb, dn and dnb
   * - xipp, xipbp, xinp, xinbp
     - pfet_01v8
     - 1.5/0.15
     - output inverters for about 70 fF of DAC switch gates, 0.44 ns into
       50 fF (ss_cold)

Bias
~~~~

Every device of the bias cell is one nfet_01v8 unit of W/L = 1.5/2, at gm/ID 12
and 1.68 uA/um (tt table). The long L gives gm/gds near 190.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Devices
     - Type
     - W/L
     - Role
   * - xd1 to xd4
     - nfet_01v8
     - 1.5/2
     - diode for the 10 uA on ibias
   * - xa1, xa2
     - nfet_01v8
     - 1.5/2
     - 5 uA to the first OTA (ib1)
   * - xb1, xb2
     - nfet_01v8
     - 1.5/2
     - 5 uA to the second OTA (ib2)

Capacitors
----------

Cs1 sets the thermal noise floor and was sized from kT/C at 125 C, the
hottest corner. Each half samples kT/Cs1 in phi1 and again in phi2, so one
clock period leaves 2kT/Cs1 a half at the input, and 4kT/Cs1 differential.
That noise is white from 0 to fs/2, so the band holds 1/OSR of it::

   vn^2 = 4 k T / (Cs1 OSR)
        = 4 x 1.380649e-23 J/K x 398.15 K / (2 pF x 256)
        = 1.0994e-8 V^2 / 256
        = 4.295e-11 V^2   (6.55 uV rms)

A -6 dBFS sine has an amplitude of 0.2 V differential and a power of 0.02 V^2,
so kT/C alone allows::

   SNR = 10 log10(0.02 / 4.295e-11) = 86.7 dB

The 74 dB row allows 7.96e-10 V^2 (28.2 uV rms) of noise in all at that
level, and kT/C takes 5.4% of it. kT/C alone would reach 74 dB with 0.11 pF.
The remainder is left to the OTA's noise, which is mostly 1/f, and to
quantization noise. Cs2 can be a quarter of Cs1 because the second
integrator's noise is shaped by the first. At the kit's low MIM corner (ff_hot,
also 125 C) one unit is 439.6 fF, Cs1 is 1.76 pF and the figure falls to
86.1 dB.

Every integrator capacitor is made of one MIM unit (sky130_fd_pr__cap_mim_m3_1)
of 15.66 by 15.66 um. The kit models its capacitance as Ca (W + dW)(L + dW),
with Ca = 2.0 fF/um2 and the edge term dW = 0.15 um at the typical corner, so
one unit is 2.0 x 15.81^2 = 499.9 fF, or 0.5 pF. The high corner gives
564.1 fF and the low corner 439.6 fF. Top plates face the summing node and
bottom plates the driven side.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Per half
     - Units a half
     - Units in all
   * - Cs1
     - 2 pF
     - 4
     - 8
   * - Ci1
     - 4 pF
     - 8
     - 16
   * - Cs2
     - 0.5 pF
     - 1
     - 2
   * - Ci2
     - 1 pF
     - 2
     - 4
   * - ccontrol
     - 0.5 pF (per OTA)
     - 1 (per OTA)
     - 2

Besides the units, two 7 by 7 um MIM capacitors across the second
integrator's outputs (0.2 pF, facing opposite ways to balance the bottom
plates) set the differential phase margin of its hold phase, where only Ci2
and the comparator load the OTA. Two more across the first integrator's
outputs (0.2 pF) set the differential phase margin of its non-overlap gaps,
where every switch is open and only Ci1 and the CMFB load the OTA. The clock
generator holds four 8 by 8 um MIM capacitors in its delays.

Each integrator also carries estimated wire loads to vss on its summing
nodes, near and far plates and outputs, for arrays of the 0.5 pF units at
18.3 um pitch with straps on met3 and met4 and the met3 bottom plates that
the MIM model leaves out:

======================= ================ =================
Net                     First integrator Second integrator
======================= ================ =================
summing nodes           15 fF            5 fF
near plates             8 fF             3 fF
far plates              34 fF            11 fF
outputs                 68 fF            23 fF
======================= ================ =================

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 28 12 9 39 12

   * - Figure
     - Corner
     - Samples
     - Result
     - Run
   * - first OTA gain at 1 Vpp (ota_gain_mismatch)
     - ss_cold
     - 40
     - 65.13 to 67.64 dB, the lowest in sample 5
     - G10
   * - first OTA input offset, at its own terminals
     - ss_cold
     - 40
     - mean -0.03 mV, standard deviation 2.31 mV, -4.49 to +4.06 mV
     - G10
   * - first integrator offset, chopped (chopper_offset_mismatch)
     - ss_cold
     - 4
     - 0.0059 to 0.126 % FS, the largest in sample 1, which misses the
       row's 0.1 % FS
     - G11
   * - first integrator offset, plain (the same testbench, chop low)
     - ss_cold
     - 4
     - 0.441 to 0.833 % FS
     - G11
   * - comparator input offset
     - tt
     - 40
     - mean 0.03 mV, standard deviation 11.17 mV, -31.0 mV (sample 21) to
       +19.0 mV (sample 3)
     - MM
   * - first integrator settling error, inward and outward steps, chopped
     - ss_cold
     - 5
     - 0.0039 to 0.0080 %, the largest in sample 4
     - MM3
   * - loop offset, plain: windowed mean at xin = 0 with chop low
       (loop_offset_plain)
     - ss_cold
     - 8
     - mean -0.17 % FS, standard deviation 0.38 % FS, -0.695 % FS
       (sample 4) to +0.284 % FS (sample 8)
     - MM3
   * - loop offset, chopped: windowed mean at xin = 0 (loop_offset)
     - ss_cold
     - 8
     - 0 in samples 1, 2, 3 and 7, +0.0158 % FS in sample 4, -1.72 % FS in
       sample 8 (one idle-pattern slip at the window's centre), and no
       figure in samples 5 and 6 (a start-up decision against the run's
       threshold)
     - MM3
   * - first integrator settling error
     - each crossing
     - 5
     - at most 0.0017 % (ff_cold_high_rc, sample 1)
     - K

The samples are fixed-seed draws of the kit's mismatch models, and the swing
of the OTA samples is given under Swing at 1.6 V. The first OTA's offset is
the differential input at zero output in its clocked integrator. The model
takes it as an offset of the input, where the widest sample, 4.49 mV, is
1.1% FS (run G10). The swing walk reads it at the OTA's own terminals, inside
the choppers, so it is the OTA's offset in either mode. With the choppers the OTA's offset
reaches the loop at fs/2, and the model multiplies it by the chop sequence.

The loop itself ran at ss_cold, xin = 0, chopped and plain over the same 8
samples (run MM3, ``make mismatch``). Plain, the windowed means lie between
-0.695 and +0.284 % FS. Chopped, five samples read 0 or +0.0158 % FS, the
window's two smallest steps. At xin = 0 the chopped loop sits in its idle
pattern (+ + - -) and slips a few times a run, and one slip of two bits at the
centre of the triangular window weighs 1.77 % FS. Sample 8 caught such a slip
and read -1.72 % FS. One 256-clock run therefore resolves the chopped offset
only as far as the slips it happens to catch. Samples 5 and 6 gave no figure,
because their first decision after the start, taken on 0.03 mV as the output
chopper closed for the first time, disagreed with the threshold that every
later decision of the run follows. The aim of 0.05 % FS in every chopped
sample is therefore not shown, and the chopper testbench gives the offset of
the first integrator itself (table above). There chopping leaves 0.0059 to
0.126 % FS of the 0.44 to 0.83 % FS of plain mode, and the residual depends on
the testbench's window and DAC pattern, so it is not a fixed offset (Design
notes, Residual offset over mismatch). Every decision of the other runs agreed
with its comparator's input against one threshold per sample, and those
thresholds span -12.5 to +13.7 mV. The dc_mean rows are judged on nominal devices. The comparator's offset appears at y2, where both
integrators shape it, and no row judges it. Its testbench ramps the input over
+-40 mV at 2 mV a clock, and the up and down trip points of every sample lie
within 3.3 mV of each other.

k1 and k2 are ratios of whole units of one cell (4 to 8 and 1 to 2), so the
kit's area and edge terms and their corners cancel in both ratios. No
capacitor-mismatch simulation was run. The random mismatch of the units,
within a ratio and between the p and n halves, is therefore not covered by any
figure in this manual, and the integrators' capacitor arrays are not drawn.

Noise
-----

The first integrator's input-referred noise is estimated by ``.noise`` on the
first OTA in its phi2 network, at the operating point of the clocked circuit.
The testbench holds that point across each integrating and CMFB sense
capacitor with a 1 GH inductor in series with a DC source. ngspice's devices
are silent in a transient, so this is an estimate from ``.noise`` and not a
noise simulation of the clocked circuit.
The bench prints the density at 1 kHz (the input_noise row), the white floor
as the rms density from 0.5 to 5 MHz, flicker_k of S(f) = white^2 +
flicker_k / f, and the noise bandwidth. The bench sweeps from 10 Hz, and
flicker_k / f takes the power of the density's excess over the white floor
from 30 Hz to 2 kHz. The excess falls as about f^-1.16 there, so a fit to its
shape would leave part of the band's 1/f power out. The figures at each
corner are in the results table and in the model's table.

In run G10 the density at 1 kHz spans 85.5 to 125.4 nV/rtHz over the
corners, the highest at ff_hot. At 1 kHz it is 1/f noise, most of it from the
recycling mirrors. The OTA is the same in both modes, so ``.noise`` gives the
same density chopped or plain. In the loop the choppers move the 1/f part to
fs/2, and the model bench divides the in-band noise into the OTA's white
noise as every clock samples it, 1/f noise and kT/C in both modes:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - In-band share (%)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - chopped: white, 1/f, kT/C
     - 61.9, 0.06, 38.0
     - 57.3, 0.07, 42.7
     - 62.9, 0.06, 37.1
     - 57.3, 0.06, 42.6
     - 62.1, 0.05, 37.8
   * - plain: white, 1/f, kT/C
     - 36.3, 41.3, 22.3
     - 32.0, 44.1, 23.9
     - 37.5, 40.5, 22.1
     - 33.2, 42.0, 24.7
     - 38.3, 38.4, 23.3

The density row judges the OTA's input noise at 1 kHz as ``.noise`` gives it,
which chopping does not change, and the 60 nV/rtHz stretch row is not reached
(Design notes, OTA noise and margin). The sampled white noise scales as kT
over the first OTA's effective load in phi2 and is now the larger part of the
band's noise.

.. image:: noise.png

Input-referred noise density of the first integrator's OTA at the five
corners, estimated from ``.noise``.

Swing at 1.6 V
--------------

The ota_swing testbench measures the first OTA in its clocked integrator.
After the CMFB settles with y1 near 0, three large steps (u = 1 FS against
v = -1) take the output to about +1.2 V differential, past the usable swing.
It then walks down to about -1.4 V, in 45 mV steps (u = 0.775 FS against
v = +1) beyond +-0.65 V, where the swing is found, and in 90 mV steps
(u = 0.55 FS) between, and the OTA's own differential input and output,
inside the choppers, are read at the end of every phi2. Chopped, the OTA's
output takes y1 and -y1 on alternate clocks, so the walk's samples cover both
sides of the OTA's transfer at once.
The gain (ota_gain_mismatch) is 1 V over the input change between +-0.5 V of
output. The incremental gain at each sample comes from a straight
line through it and its neighbours, and swing_v is the smaller of the two
output magnitudes at which it first falls below 54 dB, walking outward from
zero. The testbench fails a run below 0.55 V, the swing that the loop needs.

At ss_cold (1.6 V, -55 C) swing_v spans 0.778 to 0.904 V over the 40 mismatch
samples of run G10. Without mismatch, the model bench of the same run gave
0.705 V at ss_hot, the other corner at 1.6 V, 0.855 V at ss_cold, 1.083 V at
tt and 0.986 V at ff_hot. At ff_cold the gain stays above 54 dB to the end of
the walk (1.33 V), so the model bench takes the walk's end as a lower bound.
That corner is not one of the mismatch row's, and the mismatch samples ran at
ss_cold alone.

Not covered
-----------

No capacitor-mismatch simulation was made, and the model takes nominal
offsets. The loop ran with mismatch samples only at ss_cold and xin = 0
(Matching). Only the OTA is drawn, and every
other block is judged on its schematic with estimated wire loads. The noise
figures are estimates from ``.noise`` at held operating points.
