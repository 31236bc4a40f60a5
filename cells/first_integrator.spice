.subckt first_integrator inp inn outp outn vrefp vrefn vcm vcmi ib p1 p1b p1d p1db p2 p2b dp dpb dn dnb vdd vss
* cs1 2 pF and ci1 4 pF per side, in 0.5 pF units for ratio matching
* top plates on the summing side, bottom plates on the driven side

* p half
xinp inp farp p1d p1db vdd vss transmission_gate_large
xhip vrefp farp dp dpb vdd vss transmission_gate_large
xlop vrefn farp dn dnb vdd vss transmission_gate_large
xgndp nearp vcmi p1 p1b vdd vss transmission_gate_large
xsump nearp sump p2 p2b vdd vss transmission_gate_large
xcsp1 nearp farp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp2 nearp farp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp3 nearp farp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp4 nearp farp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip8 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* n half
xinn inn farn p1d p1db vdd vss transmission_gate_large
xhin vrefn farn dp dpb vdd vss transmission_gate_large
xlon vrefp farn dn dnb vdd vss transmission_gate_large
xgndn nearn vcmi p1 p1b vdd vss transmission_gate_large
xsumn nearn sumn p2 p2b vdd vss transmission_gate_large
xcsn1 nearn farn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn2 nearn farn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn3 nearn farn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn4 nearn farn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* the p half sums into the inverting side of outp
xota sumn sump outp outn vcm ib cm cm p1 p1b p2 p2b vdd vss ota
.ends first_integrator
