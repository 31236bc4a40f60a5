.subckt second_integrator inp inn outp outn vrefp vrefn vcm vcmi ib p1 p1b p1d p1db p2 p2b dp dpb dn dnb vdd vss
* cs2 0.5 pF and ci2 1 pF per side, from the same 0.5 pF unit
* top plates on the summing side, bottom plates on the driven side

* p half
xinp inp farp p1d p1db vdd vss transmission_gate_small
xhip vrefp farp dp dpb vdd vss transmission_gate_small
xlop vrefn farp dn dnb vdd vss transmission_gate_small
xgndp nearp vcmi p1 p1b vdd vss transmission_gate_small
xsump nearp sump p2 p2b vdd vss transmission_gate_small
xcsp1 nearp farp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* n half
xinn inn farn p1d p1db vdd vss transmission_gate_small
xhin vrefn farn dp dpb vdd vss transmission_gate_small
xlon vrefp farn dn dnb vdd vss transmission_gate_small
xgndn nearn vcmi p1 p1b vdd vss transmission_gate_small
xsumn nearn sumn p2 p2b vdd vss transmission_gate_small
xcsn1 nearn farn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* 0.2 pF across the outputs for the differential phase margin of the hold phase, where
* only ci2 and the comparator load the ota. the two caps face opposite ways to balance the bottom plates
xcloadp outp outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcloadn outn outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire loads
* from a 2 by 3 array of the six 15.66 um units at 18.3 um pitch, bottom plates and straps
* figured as in the first integrator
* summing nodes: 60 um of met4 past two ci2 top plates and on to the ota
csump sump vss 5f
csumn sumn vss 5f
* near plates: 30 um of met4 from the cs2 top plate to the switches
cnearp nearp vss 3f
cnearn nearn vss 3f
* far plates: one cs2 bottom plate and 50 um of met3 to the input and dac switches
cfarp farp vss 11f
cfarn farn vss 11f
* outputs: two ci2 bottom plates, one 7 um load plate, and 100 um of met3 to the ota,
* the load capacitors and the comparator
coutp outp vss 23f
coutn outn vss 23f

* the p half sums into the inverting side of outp
xota sumn sump outp outn vcm ib cm cm p1 p1b p2 p2b vdd vss ota
.ends second_integrator
