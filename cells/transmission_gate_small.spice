.subckt transmission_gate_small a b en enb vdd vss
* main devices for 0.5 pF sampling caps: a quarter of the large gate
* worst ron 8.4 kohm at 0.8 V, ss_cold, gives 4.2 ns with 0.5 pF
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58

* half-size dummies on both sides, driven by the opposite phase
xna a enb a vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xnb b enb b vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xpa a en a vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.725 ad=0.725 ps=5.58 pd=5.58
xpb b en b vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.725 ad=0.725 ps=5.58 pd=5.58
.ends transmission_gate_small
