.subckt clock_generator clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
* nfets wider than 0.5 um are split into fingers of 0.5 um or less, because wider fingers of
* nfet_01v8 at l 0.15 take about four times the newton iterations at ff -55 c

* clock input
* n 1 p 2.5, 0.23 ns into 20 fF, delays ss_cold
xiclknn clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xiclknp clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xiclkpn clock_p clock_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xiclkpp clock_p clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* phase 1 gate
* the nor takes its feedback from the end of the phase 2 non-overlap delay, so phi1
* rises only after p2d has fallen
* n 1 p 3, 0.29 ns rising into 20 fF, delays ss_cold
xnor1na phase1_gate clock_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xnor1nb phase1_gate feedback2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xnor1pa nor1_stack clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnor1pb phase1_gate feedback2 nor1_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* phase buffers
* output n 0.5 p 1.8 for about 140 fF of switch gates, 1.2 ns into 200 fF, delays ss_cold
* a large gate loads 27 fF and a small one 7 fF (gate charge at tt)
xi1gaten phase1_gate_n phase1_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xi1gatep phase1_gate_n phase1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xi1midn p1_mid phase1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1midp p1_mid phase1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi1outn p1 p1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi1outp p1 p1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xi1bmidn p1b_mid phase1_gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1bmidp p1b_mid phase1_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi1boutn p1b p1b_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi1boutp p1b p1b_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18

* trailing delay
* a poly rc sets the delay because a long-channel nfet spread the delay 4.3 times from ff_cold to ss_hot
* 40 um of res_high_po on 8 um mim, 4.9 to 7.1 ns (rc_r40_c8, delays ss_cold)
* the lvt pfet keeps the slow-edge inverter switching near mid-supply at ss_cold
xr1td phase1_gate_n delay1_slow vss sky130_fd_pr__res_high_po w=0.35 l=40
xc1td delay1_slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xi1slown delay1_mid delay1_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1slowp delay1_mid delay1_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi1endn delay1_end delay1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1endp delay1_end delay1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnand1na p1d_drive phase1_gate_n nand1_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xnand1nb nand1_stack delay1_end vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xnand1pa p1d_drive phase1_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xnand1pb p1d_drive delay1_end vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* delayed phase buffers
* output n 0.42 p 1.5 for about 70 fF of input switch gates, 0.44 ns into 50 fF, delays ss_cold
xi1dmidn p1d_mid p1d_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1dmidp p1d_mid p1d_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi1doutn p1d p1d_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1doutp p1d p1d_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xi1dnn p1d_drive_n p1d_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1dnp p1d_drive_n p1d_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi1dbmidn p1db_mid p1d_drive_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1dbmidp p1db_mid p1d_drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi1dboutn p1db p1db_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1dboutp p1db p1db_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* non-overlap delay
* 60 um of res_high_po on 8 um mim, 6.8 to 9.9 ns (rc_r60_c8, delays ss_cold)
xr1no delay1_end feedback1_slow vss sky130_fd_pr__res_high_po w=0.35 l=60
xc1no feedback1_slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xi1foutn feedback1 feedback1_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1foutp feedback1 feedback1_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* phase 2 gate
xnor2na phase2_gate clock_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xnor2nb phase2_gate feedback1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xnor2pa nor2_stack clock_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnor2pb phase2_gate feedback1 nor2_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* phase buffers
xi2gaten phase2_gate_n phase2_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xi2gatep phase2_gate_n phase2_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xi2midn p2_mid phase2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2midp p2_mid phase2_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2outn p2 p2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi2outp p2 p2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xi2bmidn p2b_mid phase2_gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2bmidp p2b_mid phase2_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2boutn p2b p2b_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi2boutp p2b p2b_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18

* trailing delay
xr2td phase2_gate_n delay2_slow vss sky130_fd_pr__res_high_po w=0.35 l=40
xc2td delay2_slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xi2slown delay2_mid delay2_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2slowp delay2_mid delay2_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2endn delay2_end delay2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2endp delay2_end delay2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnand2na p2d_drive phase2_gate_n nand2_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xnand2nb nand2_stack delay2_end vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xnand2pa p2d_drive phase2_gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xnand2pb p2d_drive delay2_end vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* delayed phase buffers
* p2d drives dac_control alone, so its output is the minimum inverter
xi2dmidn p2d_mid p2d_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2dmidp p2d_mid p2d_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2doutn p2d p2d_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2doutp p2d p2d_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2dnn p2d_drive_n p2d_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2dnp p2d_drive_n p2d_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2dbmidn p2db_mid p2d_drive_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2dbmidp p2db_mid p2d_drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2dboutn p2db p2db_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2dboutp p2db p2db_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* non-overlap delay
xr2no delay2_end feedback2_slow vss sky130_fd_pr__res_high_po w=0.35 l=60
xc2no feedback2_slow vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xi2foutn feedback2 feedback2_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2foutp feedback2 feedback2_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* wire loads
* 2 fF: 20 um of met1 at 0.1 fF/um
cclock_n clock_n vss 2f
cclock_p clock_p vss 2f
cphase1_gate phase1_gate vss 2f
cphase2_gate phase2_gate vss 2f
cphase1_gate_n phase1_gate_n vss 2f
cphase2_gate_n phase2_gate_n vss 2f
cfeedback1 feedback1 vss 2f
cfeedback2 feedback2 vss 2f
.ends clock_generator
