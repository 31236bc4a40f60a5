* testbench sources around vesdm2; the deck adds vsupply (supply) and vclk (clksrc)
.include "$ROOT/cells/first_integrator.spice"
.include "$ROOT/cells/second_integrator.spice"
.include "$ROOT/cells/vesdm2.spice"
.param fs=0.4

rsupply supply vdd 0.1
cdecouple vdd 0 1n
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 100
vrefpsrc vrefpsrc 0 1.1
rrefp vrefpsrc vrefp 100
vrefnsrc vrefnsrc 0 0.7
rrefn vrefnsrc vrefn 100
vcmisrc vcmisrc 0 0.5
rcmi vcmisrc vcmi 100
ibias vdd ibias 10u
rbias vdd ibias 10meg
rclk clksrc clk 50
echopsrc chopsrc 0 supply 0 {chop}
rchop chopsrc chop 50

vinpsrc vinpsrc 0 {0.9 + xin*fs/2}
rinp vinpsrc vinp 10k
vinnsrc vinnsrc 0 {0.9 - xin*fs/2}
rinn vinnsrc vinn 10k

xdut vinp vinn vrefp vrefn vcm vcmi ibias clk chop bit vdd 0 vesdm2

* bit load: 20 fF and one kit inverter (sky130_fd_sc_hd__inv_1 devices)
cbit bit 0 20f
xloadp bitload bit vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.26 ad=0.26 ps=2.52 pd=2.52
xloadn bitload bit 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.169 ad=0.169 ps=1.82 pd=1.82
