* testbench around the first integrator, loaded by the sampling network of the second
* the deck adds vsupply (supply), vclk (clksrc), vq and vqb (qsrc, qbsrc), vinpsrc and vinnsrc
.include "$ROOT/cells/first_integrator.spice"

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
.param chop=1
echopsrc chopsrc 0 supply 0 {chop}
rchop chopsrc chop 50
rq qsrc q 50
rqb qbsrc qb 50
rinp vinpsrc vinp 10k
rinn vinnsrc vinn 10k

xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clock_generator
xbias ibias ib1 ib2 vdd 0 bias
xchop p2 chop ca cab cb cbb cda cdab cdb cdbb vdd 0 chop_divider
xdac q qb p2d p2db dp dpb dn dnb vdd 0 dac_control
xint1 vinp vinn y1p y1n vrefp vrefn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b dp dpb dn dnb ca cab cb cbb cda cdab cdb cdbb vdd 0 first_integrator

* the second integrator's input switches and sampling capacitors load y1 in phi1;
* its OTA never touches y1 and is left out
xloadinp y1p loadfarp p1d p1db vdd 0 transmission_gate_small
xloadinn y1n loadfarn p1d p1db vdd 0 transmission_gate_small
xloadcsp loadnearp loadfarp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xloadcsn loadnearn loadfarn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xloadgndp loadnearp vcmi p1 p1b vdd 0 transmission_gate_small
xloadgndn loadnearn vcmi p1 p1b vdd 0 transmission_gate_small
