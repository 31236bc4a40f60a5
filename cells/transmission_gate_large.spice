.subckt transmission_gate_large a b en enb vdd vss
* main devices for 2 pF sampling caps: ron*cs under 5 ns needs ron below 2.5 kohm
* at ss_cold 1.6 V, where both lvt devices have under 0.2 V of overdrive at mid-rail
* worst ron 1.35 kohm at 0.8 V, ss_cold, gives 2.7 ns with 2 pF
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* half-size dummies on both sides, driven by the opposite phase
xna a enb a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnb b enb b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xpa a en a vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpb b en b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends transmission_gate_large
