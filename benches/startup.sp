vesdm2 start-up from a supply ramp
.include "$ROOT/benches/loop_bench.spice"
.param xin=0 chop=1
vsupply supply 0 pwl(0 0 10u {vdd})
vclk clksrc 0 pulse({vdd} 0 499.5n 1n 1n 499n 1u)

.options method=gear klu chgtol=1e-13
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(bit) xdut.y1p xdut.y1n xdut.y2p xdut.y2n
tran 5n 50u
let cm1 = (v(xdut.y1p)+v(xdut.y1n))/2
let cm2 = (v(xdut.y2p)+v(xdut.y2n))/2
wrdata startup.txt v(vdd) v(clk) v(bit) cm1 cm2
.endc
.end
