.subckt vesdm2 vinp vinn vrefp vrefn vcm vcmi ibias clk chop bit vdd vss
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clock_generator
xbias ibias ib1 ib2 vdd vss bias
xchop p2 chop ca cab cb cbb cda cdab cdb cdbb vdd vss chop_divider

xint1 vinp vinn y1p y1n vrefp vrefn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b dp dpb dn dnb ca cab cb cbb cda cdab cdb cdbb vdd vss first_integrator
xint2 y1p y1n y2p y2n vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b dp dpb dn dnb vdd vss second_integrator

* decision at the rise of phi1, held by the latch through phi2
xcomp y2p y2n p1 bit bitb vdd vss comparator
xdac bit bitb p2d p2db dp dpb dn dnb vdd vss dac_control
.ends vesdm2
