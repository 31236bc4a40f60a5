vesdm2 loop with a dc input
.param chop=1
.include "$ROOT/benches/loop_run.spice"
.end
