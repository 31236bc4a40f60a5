.subckt comparator inp inn clk q qb vdd vss
* nfets wider than 0.5 um are split into fingers of 0.5 um or less, because wider fingers of
* nfet_01v8 at l 0.15 take about four times the newton iterations at ff -55 c

* tail and input pair
* input pair w 4 at the 0.9 V common mode, gm/id 11 at 26 uA/um, table ss_cold
* kept small so that the kickback into the 1 pF integrator output stays small
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 as=1.16 ad=1.16 ps=12.64 pd=12.64
xinp side_p inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 as=1.16 ad=1.16 ps=12.64 pd=12.64
xinn side_n inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 as=1.16 ad=1.16 ps=12.64 pd=12.64

* regenerative pair
* lvt pfets (|vth| 0.63 at l 0.35, table ss_cold) start regenerating early in the
* common-mode fall of the latch nodes
xlatchnp latch_p latch_n side_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 as=0.58 ad=0.58 ps=6.32 pd=6.32
xlatchnn latch_n latch_p side_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 as=0.58 ad=0.58 ps=6.32 pd=6.32
xlatchpp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatchpn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset
xresetlatchp latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xresetlatchn latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xresetsidep side_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xresetsiden side_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* isolation buffers
* minimum inverters between the latch nodes and the sr latch, because the nand inputs load
* the latch nodes by an amount that depends on the held bit, which gave over 1 mV of hysteresis
xbufpan latch_p_n latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbufpap latch_p_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbufpbn set_n latch_p_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbufpbp set_n latch_p_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbufnan latch_n_n latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbufnap latch_n_n latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbufnbn reset_n latch_n_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbufnbp reset_n latch_n_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* nand sr latch
* n 1 p 2, 0.17 ns rising into 5 fF, delays ss_cold
xsetqna hold_p set_n setq_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xsetqnb setq_stack hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xsetqpa hold_p set_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsetqpb hold_p hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xresetqna hold_n reset_n resetq_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xresetqnb resetq_stack hold_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xresetqpa hold_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xresetqpb hold_n hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output buffers
* n 1 p 2.5 for about 35 fF (dac_control, 20 fF of bit load and one inverter),
* 0.34 ns into 50 fF, delays ss_cold
xoutqn q hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xoutqp q hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xoutqbn qb hold_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 as=0.29 ad=0.29 ps=3.16 pd=3.16
xoutqbp qb hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* wire loads
* 1 fF: 10 um of met1 at 0.1 fF/um
ctail tail vss 1f
cside_p side_p vss 1f
cside_n side_n vss 1f
clatch_p latch_p vss 1f
clatch_n latch_n vss 1f
cset_n set_n vss 1f
creset_n reset_n vss 1f
chold_p hold_p vss 1f
chold_n hold_n vss 1f
.ends comparator
