first integrator offset, chopped and with the choppers parked
.include "$ROOT/benches/integrator_bench.spice"
vsupply supply 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 499.5n 1n 1n 499n 1u)

* input at zero and a dac that alternates, so y1 gains only the offset over each pair of clocks
vinpsrc vinpsrc 0 0.9
vinnsrc vinnsrc 0 0.9
vq qsrc 0 pulse({vdd} 0 1.25u 1n 1n 999n 2u)
vqb qbsrc 0 pulse(0 {vdd} 1.25u 1n 1n 999n 2u)

.options method=gear reltol=1e-4 vntol=1e-8 klu chgtol=1e-13
.control
set wr_singlescale
set wr_vecnames
save y1p y1n

* y1 at the end of phi1, when the second integrator's sample ends. the drift over the eight
* pairs of clocks from clock 8 on is referred to the input by the dac's own step, taken over
* two clocks so that the chopped ripple at fs/2 drops out
tran 20n 26u
let y = v(y1p)-v(y1n)
meas tran first find y at=8.49u
meas tran before find y at=23.49u
meas tran last find y at=24.49u
meas tran after find y at=25.49u
let offset_signed_pct = 100*(last-first)/8/(abs(last-before)+abs(after-last))
let offset_pct = abs(offset_signed_pct)
print offset_signed_pct offset_pct

alterparam chop=0
reset
tran 20n 26u
let y = v(y1p)-v(y1n)
meas tran first find y at=8.49u
meas tran before find y at=23.49u
meas tran last find y at=24.49u
meas tran after find y at=25.49u
let plain_signed_pct = 100*(last-first)/8/(abs(last-before)+abs(after-last))
let plain_pct = abs(plain_signed_pct)
print plain_signed_pct plain_pct
.endc
.end
