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

* the p half sums into the inverting side of outp
xota sumn sump outp outn vcm ib cm cm p1 p1b p2 p2b vdd vss ota
.ends second_integrator
