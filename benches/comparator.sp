comparator decision time, offset and hysteresis at 1 MHz

.param common=0.9 span=3m step=1m
.param ramp_start=10.2u ramp_time=30u

* each ramp crosses +-window in steps of fine a clock and the rest of its span in steps of
* coarse, so trip points near zero are read to 5 uV and the ramp keeps ramp_time. over 30 us
* with 0.5 mV coarse steps the window is +-45 uV (design notes, Cheaper block benches)
.param fine=5u coarse=0.5m
.param window='(ramp_time/1u - 2*span/coarse)/(2/fine - 2/coarse)'
.param outer='(span - window)/coarse*1u'

.include "$ROOT/benches/comparator_fixture.spice"

* input steps of 1 mV, then the ramp up and down
vinp inp_source 0 pwl(0 {common-step/2} 4.19u {common-step/2} 4.2u {common+step/2} 6.19u {common+step/2} 6.2u {common-step/2}
+ 8.19u {common-step/2} 8.2u {common-span/2} {ramp_start} {common-span/2} {ramp_start+outer} {common-window/2}
+ {ramp_start+ramp_time-outer} {common+window/2} {ramp_start+ramp_time} {common+span/2}
+ {ramp_start+ramp_time+outer} {common+window/2} {ramp_start+2*ramp_time-outer} {common-window/2}
+ {ramp_start+2*ramp_time} {common-span/2})
vinn inn_source 0 pwl(0 {common+step/2} 4.19u {common+step/2} 4.2u {common-step/2} 6.19u {common-step/2} 6.2u {common+step/2}
+ 8.19u {common+step/2} 8.2u {common+span/2} {ramp_start} {common+span/2} {ramp_start+outer} {common+window/2}
+ {ramp_start+ramp_time-outer} {common-window/2} {ramp_start+ramp_time} {common-span/2}
+ {ramp_start+ramp_time+outer} {common-window/2} {ramp_start+2*ramp_time-outer} {common+window/2}
+ {ramp_start+2*ramp_time} {common+span/2})

* trap at reltol 1e-4 read the trip points up to 18 uV off a tight run. gear with chgtol 1e-15
* reads them within a fine step of it and keeps the sr latch from flipping in a quiet step
.option method=gear reltol=1e-4 chgtol=1e-15 bypass=1

.save v(p1) v(q) v(inp_source) v(inn_source)
.tran 20n {ramp_start+2*ramp_time+0.8u}

* decisions on +1 mV after -1 mV and back
.meas tran decision_rise_s trig v(p1) val='vdd/2' rise=1 td=4.2u targ v(q) val='vdd/2' rise=1 td=4.2u
.meas tran decision_fall_s trig v(p1) val='vdd/2' rise=1 td=6.2u targ v(q) val='vdd/2' fall=1 td=6.2u
.meas tran decision_ns param='max(decision_rise_s, decision_fall_s)*1e9'

* trip points: the ramp's input at the first decision of each new sign, which lies at most
* one step past its threshold
.meas tran trip_up_v find par('v(inp_source)-v(inn_source)') when v(q)='vdd/2' rise=1 td={ramp_start}
.meas tran trip_down_v find par('v(inp_source)-v(inn_source)') when v(q)='vdd/2' fall=1 td={ramp_start+ramp_time}
.meas tran trip_up_mv param='trip_up_v*1e3'
.meas tran trip_down_mv param='trip_down_v*1e3'
.meas tran offset_mv param='(trip_up_mv + trip_down_mv)/2'
.meas tran hysteresis_mv param='abs(trip_up_mv - trip_down_mv)'
.meas tran resolution_mv param='(abs(trip_up_v) < window - fine && abs(trip_down_v) < window - fine ? fine : coarse)*1e3'
.end
