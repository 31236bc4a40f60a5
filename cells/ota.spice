.subckt ota inp inn outp outn vcm ib cmc cmg p1 p1b p2 p2b vdd vss

* bias input, two 2.5 uA units (gm/id 11.5 at l 2, table tt)
xmbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 as=5.8 ad=5.8 ps=41.16 pd=41.16

* tail, 20 uA (vdsat 0.11 V at ss_cold; it shares the 0.36 V left there with its cascode)
xmtail tailsrc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 as=23.2 ad=23.2 ps=164.6 pd=164.6
* tail cascode, twenty p-cascode units at their own 1 uA each, so tailsrc sits where topa does
* without it the tail's gds lets the input cm, which follows the output cm through ci in hold,
* steer the recycled current and outvote the cmfb at low frequency
xmtailcas tail vcasp tailsrc vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=20 as=55.68 ad=55.68 ps=395.6 pd=395.6

* split input pairs, 5 uA each (gm/id 14.4 at l 2, tt)
* the bulk sits on the tail to keep vsb at zero. 96 um2 a gate holds their 1/f noise to
* 35 nV/rtHz each at 1 kHz, and their 0.55 pF a side lowers the hold-phase feedback factor
xm1a folda inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 as=13.92 ad=13.92 ps=100.64 pd=100.64
xm1b mirrora inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 as=13.92 ad=13.92 ps=100.64 pd=100.64
xm2a foldb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 as=13.92 ad=13.92 ps=100.64 pd=100.64
xm2b mirrorb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 as=13.92 ad=13.92 ps=100.64 pd=100.64

* recycling mirrors, 1:3 into the opposite folding node, 6 um fingers (gm/id 23 at l 0.75, tt)
* the mirrors set most of the 1/f noise. in this kit's flicker model a wide, short device in
* weak inversion has the least drain noise for a given pole, and a longer one at lower gm/id
* is noisier at the same pole. the pole, about 48 MHz at tt with 25 fF of wire, sits at twice
* the hold-phase crossover
xm3a mirrora mirrora vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.75 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
xm4a foldb mirrora vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.75 nf=12 as=20.88 ad=20.88 ps=150.96 pd=150.96
xm3b mirrorb mirrorb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.75 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
xm4b folda mirrorb vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.75 nf=12 as=20.88 ad=20.88 ps=150.96 pd=150.96

* n cascodes, 8.4 uA and gm/id 21 in the held phi2 deck at tt
xm5a outn vcasn folda vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm5b outp vcasn foldb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 as=4.64 ad=4.64 ps=32.58 pd=32.58

* p cascodes, ten units a side (gm/id 14.4, gm/gds 142 at l 2, table tt)
xm6a outn vcasp topa vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=10 as=27.84 ad=27.84 ps=197.8 pd=197.8
xm6b outp vcasp topb vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=10 as=27.84 ad=27.84 ps=197.8 pd=197.8

* output sources, eight units a side (gm/id 12.5 at l 2, table tt)
* five units take cmg and three take cmref, which lowers the cm loop bandwidth and the load on cmc
xm7a topa cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=5 as=6.96 ad=6.96 ps=50.9 pd=50.9
xm7b topb cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=5 as=6.96 ad=6.96 ps=50.9 pd=50.9
xm8a topa cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=2 nf=3 as=4.176 ad=4.176 ps=30.54 pd=30.54
xm8b topb cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=2 nf=3 as=4.176 ad=4.176 ps=30.54 pd=30.54

* cascode bias
* each stack is a cascode replica over a long device in triode that sets the source drain voltage
* below the cascode (about 0.27 V at the folding nodes, 0.2 V under the p cascodes at tt).
* a single long diode would let the folding nodes rise to 0.58 V at ss_hot and cut the swing.
xmbn1 vcasn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmbn2 vcasn vcasn casnx vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xmbn3 casnx vcasn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmbn4 vcasn vcasn casnx vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xmbn5 casnx vcasn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmbp1 vcasp vcasn sinkpx vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xmbp2 sinkpx vcasn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmbp3 vcasp vcasp caspx vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 as=2.784 ad=2.784 ps=19.78 pd=19.78
xmbp4 caspx vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 as=0.348 ad=0.348 ps=2.98 pd=2.98

* cm reference, one output-source unit under one cascode unit at 1 uA
xmrep1 cmref vcasn sinkrx vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 as=0.464 ad=0.464 ps=3.78 pd=3.78
xmrep2 sinkrx vcasn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmrep3 cmref vcasp topr vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 as=2.784 ad=2.784 ps=19.78 pd=19.78
xmrep4 topr cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2 as=1.392 ad=1.392 ps=10.18 pd=10.18

* sense and refresh capacitors, about 167 fF and 102 fF
* the small sense caps divide the cm return against the cmg gate load, for phase margin at ss_hot
xcsensep cmc outp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcsensen cmc outn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcrefreshp refreshcp refreshop sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrefreshn refreshcn refreshon sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* 0.5 pF on the control net divides the cm return further, for cm phase margin in the hold phase
xccontrol cmc vdd sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* refresh switches, minimum lvt transmission gates
xmsref1pn refreshop p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsref1pp refreshop p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmsref1nn refreshon p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsref1np refreshon p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmsbias1pn refreshcp p1 cmref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsbias1pp refreshcp p1b cmref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmsbias1nn refreshcn p1 cmref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsbias1np refreshcn p1b cmref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmsout2pn refreshop p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsout2pp refreshop p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmsout2nn refreshon p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsout2np refreshon p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmscmc2pn refreshcp p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmscmc2pp refreshcp p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmscmc2nn refreshcn p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmscmc2np refreshcn p2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends ota
