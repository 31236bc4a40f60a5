.subckt first_integrator inp inn outp outn vrefp vrefn vcm vcmi ib p1 p1b p1d p1db p2 p2b dp dpb dn dnb ca cab cb cbb cda cdab cdb cdbb vdd vss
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

* 0.2 pF across the outputs for the differential phase margin in the non-overlap gaps, where
* every switch is open and only ci1 and the cmfb load the ota. the two caps face opposite ways
* to balance the bottom plates
xcloadp outp outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcloadn outn outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire loads
* from a 4 by 6 array of the 24 units at 18.3 um pitch. a met3 bottom plate adds 5.9 fF a unit
* over field (12.4 aF/um2, 41 aF/um fringe), which the kit's mim model leaves out. straps are
* 1 um of met3 at 0.094 fF/um or 1.2 um of met4 at 0.083 fF/um
* summing nodes: 185 um of met4 past eight ci1 top plates and on to the ota
csump sump vss 15f
csumn sumn vss 15f
* near plates: 100 um of met4 past four cs1 top plates and on to the switches
cnearp nearp vss 8f
cnearn nearn vss 8f
* far plates: four cs1 bottom plates and 110 um of met3 to the input and dac switches
cfarp farp vss 34f
cfarn farn vss 34f
* outputs: eight ci1 bottom plates, one 7 um load plate, and 200 um of met3 to the ota and
* the second integrator
coutp outp vss 68f
coutn outn vss 68f

* choppers
* straight on ca and cda, crossed on cb and cdb. both sit in the loop, so both are large gates: at the 0.5 V summing
* nodes the lvt nfet alone is about 150 ohm against the pair's 0.55 pF, and at the outputs the
* worst 1.35 kohm meets about 250 fF of the ota's own output
xchopinpa sumn ota_inp ca cab vdd vss transmission_gate_large
xchopinna sump ota_inn ca cab vdd vss transmission_gate_large
xchopinpb sump ota_inp cb cbb vdd vss transmission_gate_large
xchopinnb sumn ota_inn cb cbb vdd vss transmission_gate_large
xchopoutpa ota_outp outp cda cdab vdd vss transmission_gate_large
xchopoutna ota_outn outn cda cdab vdd vss transmission_gate_large
xchopoutpb ota_outp outn cdb cdbb vdd vss transmission_gate_large
xchopoutnb ota_outn outp cdb cdbb vdd vss transmission_gate_large
* 30 um of met2 between each chopper and the ota
cota_inp ota_inp vss 4f
cota_inn ota_inn vss 4f
cota_outp ota_outp vss 4f
cota_outn ota_outn vss 4f

* the p half sums into the inverting side of outp in the straight state
xota ota_inp ota_inn ota_outp ota_outn vcm ib cm cm p1 p1b p2 p2b vdd vss ota
.ends first_integrator
