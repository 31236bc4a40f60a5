.subckt chop_divider p2 chop ca cab cb cbb cda cdab cdb cdbb vdd vss
* divide-by-two of phi2 that toggles as phi2 falls, with break-before-make chop phases.
* chop low parks it with ca and cda high at the next fall of phi2

* local clock pair
xclocknn clock_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclocknp clock_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclockpn clock_p clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclockpp clock_p clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* next state, not (chop and not q)
xnextna next_n chop next_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnextnb next_stack qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnextpa next_n chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnextpb next_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* master, open while phi2 is high
xmastern next_n clock_p master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmasterp next_n clock_n master vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmasterin master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmasterip master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* long keepers, so that the input gates override them
xmasterkn master_back master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmasterkp master_back master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmasterfn master_back clock_n master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmasterfp master_back clock_p master vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* slave, open while phi2 is low
xslaven master_n clock_n slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslavep master_n clock_p slave vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xqbn qb slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xqbp qb slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xslavekn slave_back qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslavekp slave_back qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslavefn slave_back clock_p slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslavefp slave_back clock_n slave vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* break before make: each gate waits for the other's delayed fall
xgateana gate_a q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgateanb gate_a hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgateapa gate_a_stack q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgateapb gate_a hold_b gate_a_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgatebna gate_b qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgatebnb gate_b hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgatebpa gate_b_stack qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgatebpb gate_b hold_a gate_b_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gate inverters, n 1 p 2.5 as in the clock generator, for the delay line and the buffers
xgateainvn gate_a_n gate_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xgateainvp gate_a_n gate_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xgatebinvn gate_b_n gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xgatebinvp gate_b_n gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* non-overlap delays
* 50 um of res_high_po on 8 um mim, so that the chop non-overlap keeps 3 ns at ff_cold
xradelay gate_a_n delay_a_slow vss sky130_fd_pr__res_high_po w=0.35 l=50
xcadelay delay_a_slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xholdan hold_a delay_a_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xholdap hold_a delay_a_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrbdelay gate_b_n delay_b_slow vss sky130_fd_pr__res_high_po w=0.35 l=50
xcbdelay delay_b_slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xholdbn hold_b delay_b_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xholdbp hold_b delay_b_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* phase buffers
* n 0.5 p 1.8 for the four large chopper gates on each phase, as the phi1 and phi2 buffers
xcan ca gate_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcap ca gate_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xcabn cab gate_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcabp cab gate_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xcbn cb gate_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcbp cb gate_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xcbbn cbb gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcbbp cbb gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18

* delayed phase buffers
* the output chopper runs on the held copies, so that it opens only after the input chopper has
* parted the ota from the summing nodes. its switches inject a charge that follows y1, which
* the ota's inputs would otherwise carry away to the other side
xholdainvn hold_a_n hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xholdainvp hold_a_n hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xholdbinvn hold_b_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xholdbinvp hold_b_n hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcdan cda hold_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcdap cda hold_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xcdabn cdab hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcdabp cdab hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xcdbn cdb hold_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcdbp cdb hold_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xcdbbn cdbb hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xcdbbp cdbb hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18

* wire loads
* 2 fF: 20 um of met1 at 0.1 fF/um
cq q vss 2f
cqb qb vss 2f
cgate_a gate_a vss 2f
cgate_b gate_b vss 2f
chold_a hold_a vss 2f
chold_b hold_b vss 2f
.ends chop_divider
