clock generator timing with its switch loads

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
csupply vdd 0 1n
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 50

* switch terminals held at mid-rail, since only the gate load matters here
vmid mid_source 0 0.9
rmid mid_source mid 100

xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clock_generator

* chop divider, chopping, with the eight large choppers of the first integrator
vchop chop_source 0 {vdd}
rchop chop_source chop 50
xchop p2 chop ca cab cb cbb cda cdab cdb cdbb vdd 0 chop_divider
xchopina0 mid mid ca cab vdd 0 transmission_gate_large
xchopina1 mid mid ca cab vdd 0 transmission_gate_large
xchopinb0 mid mid cb cbb vdd 0 transmission_gate_large
xchopinb1 mid mid cb cbb vdd 0 transmission_gate_large
xchopouta0 mid mid cda cdab vdd 0 transmission_gate_large
xchopouta1 mid mid cda cdab vdd 0 transmission_gate_large
xchopoutb0 mid mid cdb cdbb vdd 0 transmission_gate_large
xchopoutb1 mid mid cdb cdbb vdd 0 transmission_gate_large

* ground switches of four halves and the cmfb switches of both otas
xgroundl0 mid mid p1 p1b vdd 0 transmission_gate_large
xgroundl1 mid mid p1 p1b vdd 0 transmission_gate_large
xgrounds0 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds1 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds2 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds3 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds4 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds5 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds6 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds7 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds8 mid mid p1 p1b vdd 0 transmission_gate_small
xgrounds9 mid mid p1 p1b vdd 0 transmission_gate_small

* sum switches of four halves and the cmfb switches of both otas
xsuml0 mid mid p2 p2b vdd 0 transmission_gate_large
xsuml1 mid mid p2 p2b vdd 0 transmission_gate_large
xsums0 mid mid p2 p2b vdd 0 transmission_gate_small
xsums1 mid mid p2 p2b vdd 0 transmission_gate_small
xsums2 mid mid p2 p2b vdd 0 transmission_gate_small
xsums3 mid mid p2 p2b vdd 0 transmission_gate_small
xsums4 mid mid p2 p2b vdd 0 transmission_gate_small
xsums5 mid mid p2 p2b vdd 0 transmission_gate_small
xsums6 mid mid p2 p2b vdd 0 transmission_gate_small
xsums7 mid mid p2 p2b vdd 0 transmission_gate_small
xsums8 mid mid p2 p2b vdd 0 transmission_gate_small
xsums9 mid mid p2 p2b vdd 0 transmission_gate_small

* input switches
xinputl0 mid mid p1d p1db vdd 0 transmission_gate_large
xinputl1 mid mid p1d p1db vdd 0 transmission_gate_large
xinputs0 mid mid p1d p1db vdd 0 transmission_gate_small
xinputs1 mid mid p1d p1db vdd 0 transmission_gate_small

* dac switches
xhighl0 mid mid dp dpb vdd 0 transmission_gate_large
xhighl1 mid mid dp dpb vdd 0 transmission_gate_large
xhighs0 mid mid dp dpb vdd 0 transmission_gate_small
xhighs1 mid mid dp dpb vdd 0 transmission_gate_small
xlowl0 mid mid dn dnb vdd 0 transmission_gate_large
xlowl1 mid mid dn dnb vdd 0 transmission_gate_large
xlows0 mid mid dn dnb vdd 0 transmission_gate_small
xlows1 mid mid dn dnb vdd 0 transmission_gate_small

.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(ca) v(cab) v(cb) v(cbb) v(cda) v(cdab) v(cdb) v(cdbb)
* reltol 1e-4 with a 1 ns ceiling reads every delay within 0.01 ns of a run at reltol 1e-5 and
* 0.05 ns, for an eighth of the time that a 0.1 ns ceiling at reltol 1e-3 took
.option reltol=1e-4
.tran 0.1n 3.1u 0 1n

* third period: clk rises at 2.5 us and falls at 3 us
.meas tran td1_s trig v(p1) val='vdd/2' fall=1 td=2.6u targ v(p1d) val='vdd/2' fall=1 td=2.6u
.meas tran td2_s trig v(p2) val='vdd/2' fall=1 td=2.4u targ v(p2d) val='vdd/2' fall=1 td=2.4u
.meas tran nonoverlap12_s trig v(p1d) val='vdd/2' fall=1 td=2.6u targ v(p2) val='vdd/2' rise=1 td=2.6u
.meas tran nonoverlap21_s trig v(p2d) val='vdd/2' fall=1 td=2.4u targ v(p1) val='vdd/2' rise=1 td=2.4u

* complement skew on every edge
.meas tran skew_p1_rise_s trig v(p1) val='vdd/2' rise=1 td=2.4u targ v(p1b) val='vdd/2' fall=1 td=2.4u
.meas tran skew_p1_fall_s trig v(p1) val='vdd/2' fall=1 td=2.4u targ v(p1b) val='vdd/2' rise=1 td=2.4u
.meas tran skew_p1d_rise_s trig v(p1d) val='vdd/2' rise=1 td=2.4u targ v(p1db) val='vdd/2' fall=1 td=2.4u
.meas tran skew_p1d_fall_s trig v(p1d) val='vdd/2' fall=1 td=2.4u targ v(p1db) val='vdd/2' rise=1 td=2.4u
.meas tran skew_p2_rise_s trig v(p2) val='vdd/2' rise=1 td=2.4u targ v(p2b) val='vdd/2' fall=1 td=2.4u
.meas tran skew_p2_fall_s trig v(p2) val='vdd/2' fall=1 td=2.4u targ v(p2b) val='vdd/2' rise=1 td=2.4u
.meas tran skew_p2d_rise_s trig v(p2d) val='vdd/2' rise=1 td=2.4u targ v(p2db) val='vdd/2' fall=1 td=2.4u
.meas tran skew_p2d_fall_s trig v(p2d) val='vdd/2' fall=1 td=2.4u targ v(p2db) val='vdd/2' rise=1 td=2.4u

* chop phases, which toggle as phi2 falls at 1.5 and 2.5 us
.meas tran chop_nonoverlap_ab_s trig v(ca) val='vdd/2' fall=1 td=1.4u targ v(cb) val='vdd/2' rise=1 td=1.4u
.meas tran chop_nonoverlap_ba_s trig v(cb) val='vdd/2' fall=1 td=1.4u targ v(ca) val='vdd/2' rise=1 td=1.4u
.meas tran chopd_nonoverlap_ab_s trig v(cda) val='vdd/2' fall=1 td=1.4u targ v(cdb) val='vdd/2' rise=1 td=1.4u
.meas tran chopd_nonoverlap_ba_s trig v(cdb) val='vdd/2' fall=1 td=1.4u targ v(cda) val='vdd/2' rise=1 td=1.4u
.meas tran chop_td_a_s trig v(ca) val='vdd/2' fall=1 td=1.4u targ v(cda) val='vdd/2' fall=1 td=1.4u
.meas tran chop_td_b_s trig v(cb) val='vdd/2' fall=1 td=1.4u targ v(cdb) val='vdd/2' fall=1 td=1.4u
.meas tran chop_break_a_s trig v(p2) val='vdd/2' fall=1 td=1.4u targ v(ca) val='vdd/2' fall=1 td=1.4u
.meas tran chop_break_b_s trig v(p2) val='vdd/2' fall=1 td=1.4u targ v(cb) val='vdd/2' fall=1 td=1.4u
.meas tran chop_settle_a_s trig v(p2) val='vdd/2' fall=1 td=1.4u targ v(cda) val='vdd/2' rise=1 td=1.4u
.meas tran chop_settle_b_s trig v(p2) val='vdd/2' fall=1 td=1.4u targ v(cdb) val='vdd/2' rise=1 td=1.4u

.meas tran td1_ns param='td1_s*1e9'
.meas tran td2_ns param='td2_s*1e9'
.meas tran nonoverlap12_ns param='nonoverlap12_s*1e9'
.meas tran nonoverlap21_ns param='nonoverlap21_s*1e9'
.meas tran td_ns param='min(td1_s, td2_s)*1e9'
.meas tran nonoverlap_ns param='min(nonoverlap12_s, nonoverlap21_s)*1e9'
.meas tran skew_ns param='max(max(max(max(max(max(max(abs(skew_p1_rise_s), abs(skew_p1_fall_s)), abs(skew_p1d_rise_s)), abs(skew_p1d_fall_s)), abs(skew_p2_rise_s)), abs(skew_p2_fall_s)), abs(skew_p2d_rise_s)), abs(skew_p2d_fall_s))*1e9'
.meas tran chop_nonoverlap_ns param='min(min(chop_nonoverlap_ab_s, chop_nonoverlap_ba_s), min(chopd_nonoverlap_ab_s, chopd_nonoverlap_ba_s))*1e9'
.meas tran chop_td_ns param='min(chop_td_a_s, chop_td_b_s)*1e9'
.meas tran chop_break_ns param='min(chop_break_a_s, chop_break_b_s)*1e9'
.meas tran chop_settle_ns param='min(chop_settle_a_s, chop_settle_b_s)*1e9'
.end
