vesdm2 loop with a dc input
.include "$ROOT/benches/loop_bench.spice"
vsupply supply 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 499.5n 1n 1n 499n 1u)

.options method=gear klu chgtol=1e-13 reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) i(vsupply)
tran 5n 256u
wrdata loop.txt v(clk) v(bit) i(vsupply)
.endc
.end
