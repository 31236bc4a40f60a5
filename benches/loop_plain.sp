vesdm2 loop with a dc input, choppers parked
.param chop=0
.include "$ROOT/benches/loop_run.spice"
.end
