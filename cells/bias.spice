.subckt bias ibias ib1 ib2 vdd vss
* diode for the bench's 10 uA: four units of w 1.5 l 2
* gm/id 12 at l 2 gives 1.68 uA/um, table tt; long l for gm/gds near 190
xd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
xd2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
xd3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
xd4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58

* first ota, 5 uA: two units
xa1 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
xa2 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58

* second ota, 5 uA: two units
xb1 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
xb2 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58

* wire loads
* ibias gate line: 60 um of met1 across six gates at 0.1 fF/um
cw1 ibias vss 6f
.ends bias
