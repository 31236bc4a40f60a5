first integrator offset, chopped and with the choppers parked
.include "$ROOT/benches/integrator_bench.spice"
vsupply supply 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 499.5n 1n 1n 499n 1u)

* input at zero and a dac that alternates, so y1 gains only the offset over each pair of clocks.
* half a step of input in the first clock centres y1 on its start, because the integrator's leak
* would turn a mean of y1 into a drift
vinpsrc vinpsrc 0 pwl(0 1.0 0.75u 1.0 0.751u 0.9)
vinnsrc vinnsrc 0 pwl(0 0.8 0.75u 0.8 0.751u 0.9)
vq qsrc 0 pulse({vdd} 0 1.25u 1n 1n 999n 2u)
vqb qbsrc 0 pulse(0 {vdd} 1.25u 1n 1n 999n 2u)

.options method=gear reltol=1e-4 vntol=1e-8 klu chgtol=1e-13
.control
set wr_singlescale
set wr_vecnames
save y1p y1n

* y1 at the end of phi1, when the second integrator's sample ends, over the eight pairs of
* clocks from clock 16 on, after the start-up transient, which lasts about 12 clocks at
* ss_hot_low_rc. the drift is referred to the input by the dac's step, taken from the plain
* run over two clocks, because the chopped y1 carries the offset at fs/2 in step with the dac.
* the mean of y1 is printed beside it
tran 20n 34u
let y = v(y1p)-v(y1n)
meas tran first find y at=16.49u
meas tran before find y at=31.49u
meas tran last find y at=32.49u
let drift = last-first
let mean_mv = 500*(last+before)
set chopped_drift = "$&drift"
set chopped_mean = "$&mean_mv"

alterparam chop=0
reset
tran 20n 34u
let y = v(y1p)-v(y1n)
meas tran first find y at=16.49u
meas tran before find y at=31.49u
meas tran last find y at=32.49u
meas tran after find y at=33.49u
let step = abs(last-before)+abs(after-last)
let offset_signed_pct = 100*$chopped_drift/8/step
let offset_pct = abs(offset_signed_pct)
let y_mean_mv = $chopped_mean
let plain_signed_pct = 100*(last-first)/8/step
let plain_pct = abs(plain_signed_pct)
let plain_y_mean_mv = 500*(last+before)
print offset_signed_pct offset_pct y_mean_mv plain_signed_pct plain_pct plain_y_mean_mv
.endc
.end
