* the whole loop for 256 clocks from a powered start; the deck sets xin and chop
.include "$ROOT/benches/loop_bench.spice"
vsupply supply 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 499.5n 1n 1n 499n 1u)

* breakpoints every 100 ps from 0.3 ns before to 1.5 ns after each comparator decision, which
* keep gear's steps near the latch's regeneration time constant. a short first run finds the
* decision moment of the corner, and the sources stand apart from the circuit
.param pace=10n
vpace pace 0 pwl(0 0 {pace-0.3n} 0 {pace-0.2n} 1 {pace-0.1n} 0 {pace+0.0n} 1 {pace+0.1n} 0
+ {pace+0.2n} 1 {pace+0.3n} 0 {pace+0.4n} 1 {pace+0.5n} 0 {pace+0.6n} 1 {pace+0.7n} 0
+ {pace+0.8n} 1 {pace+0.9n} 0 {pace+1.0n} 1 {pace+1.1n} 0 {pace+1.2n} 1 {pace+1.3n} 0
+ {pace+1.4n} 1 {pace+1.5n} 0 1u 0) r=0
rpace pace 0 1meg

* in the 32 start-up clocks p1 rises up to 0.45 ns sooner than at the measured moment, so
* the window opens 1 ns early there
vearly1 early1 0 pulse(0 1 {pace-1.0n} 0.1n 0.1n 0.1n 1u 32)
rearly1 early1 0 1meg
vearly2 early2 0 pulse(0 1 {pace-0.6n} 0.1n 0.1n 0.1n 1u 32)
rearly2 early2 0 1meg

* chgtol 1e-13 lets the logic edges away from the decision take steps of tens of picoseconds.
* inside the window the breakpoints and reltol 1e-4 resolve the latch, which chgtol 3e-13 or
* reltol 3e-4 no longer did (design notes, Loop run at chgtol 1e-13)
.options method=gear klu reltol=1e-4 chgtol=1e-13 bypass=1
.control
set wr_singlescale
set wr_vecnames
save v(xdut.p1) v(xdut.p1b)
tran 1n 2.5u 0 1n
let strobe = v(xdut.p1) - v(xdut.p1b)
meas tran decision when strobe=0 rise=2
let moment = decision - 2u
alterparam pace = $&moment
reset
save v(clk) v(bit) i(vsupply) v(xdut.p1) v(xdut.y2p) v(xdut.y2n)
tran 5n 256u 0 20n
let y2 = v(xdut.y2p) - v(xdut.y2n)
wrdata loop.txt v(clk) v(bit) i(vsupply) v(xdut.p1) y2
.endc
