comparator decision time, offset and hysteresis at 1 MHz

.param common=0.9 span=3m step=1m
.param ramp_start=10.2u ramp_time=60u

.include "$ROOT/benches/comparator_fixture.spice"

* input steps of 1 mV, then the ramp up and down
vinp inp_source 0 pwl(0 {common-step/2} 4.19u {common-step/2} 4.2u {common+step/2} 6.19u {common+step/2} 6.2u {common-step/2}
+ 8.19u {common-step/2} 8.2u {common-span/2} {ramp_start} {common-span/2} {ramp_start+ramp_time} {common+span/2}
+ {ramp_start+2*ramp_time} {common-span/2})
vinn inn_source 0 pwl(0 {common+step/2} 4.19u {common+step/2} 4.2u {common-step/2} 6.19u {common-step/2} 6.2u {common+step/2}
+ 8.19u {common+step/2} 8.2u {common+span/2} {ramp_start} {common+span/2} {ramp_start+ramp_time} {common-span/2}
+ {ramp_start+2*ramp_time} {common+span/2})

* the project's reltol of 1e-3 leaves node voltages about 1.6 mV loose, which is more
* than the input step, so the decisions come out of solver error without this
.option reltol=1e-4

.save v(p1) v(q)
.tran 20n {ramp_start+2*ramp_time+0.8u}

* decisions on +1 mV after -1 mV and back
.meas tran decision_rise_s trig v(p1) val='vdd/2' rise=1 td=4.2u targ v(q) val='vdd/2' rise=1 td=4.2u
.meas tran decision_fall_s trig v(p1) val='vdd/2' rise=1 td=6.2u targ v(q) val='vdd/2' fall=1 td=6.2u
.meas tran decision_ns param='max(decision_rise_s, decision_fall_s)*1e9'

* trip points on the ramp
.meas tran trip_up_s when v(q)='vdd/2' rise=1 td={ramp_start}
.meas tran trip_down_s when v(q)='vdd/2' fall=1 td={ramp_start+ramp_time}
.meas tran trip_up_mv param='(-span + 2*span*(trip_up_s - ramp_start)/ramp_time)*1e3'
.meas tran trip_down_mv param='(span - 2*span*(trip_down_s - ramp_start - ramp_time)/ramp_time)*1e3'
.meas tran offset_mv param='(trip_up_mv + trip_down_mv)/2'
.meas tran hysteresis_mv param='abs(trip_up_mv - trip_down_mv)'
.end
