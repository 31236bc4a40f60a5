* testbench around the first integrator, loaded by the second
* the deck adds vsupply (supply), vclk (clksrc), vq and vqb (qsrc, qbsrc), vinpsrc and vinnsrc
.include "$ROOT/cells/first_integrator.spice"
.include "$ROOT/cells/second_integrator.spice"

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
rq qsrc q 50
rqb qbsrc qb 50
rinp vinpsrc vinp 10k
rinn vinnsrc vinn 10k

xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clock_generator
xbias ibias ib1 ib2 vdd 0 bias
xdac q qb p2d p2db dp dpb dn dnb vdd 0 dac_control
xint1 vinp vinn y1p y1n vrefp vrefn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b dp dpb dn dnb vdd 0 first_integrator
xint2 y1p y1n y2p y2n vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b dp dpb dn dnb vdd 0 second_integrator

* comparator input load on the second integrator
xcomp y2p y2n p1 bit bitb vdd 0 comparator
