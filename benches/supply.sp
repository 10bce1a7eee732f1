* supply.sp  average supply current of the running macro
.param code=66
.param ton=50n
.param toff=1
VDD vdd 0 {vdd}
VREFS vref_src 0 0.25
.include $ROOT/benches/wentrim_rig.inc

* transient
.tran 1n 3.6u 0 1n

.control
set num_threads=1
run
* about ten periods after start-up, from the macro supply pin
meas tran charge integ i(vidd) from=1u to=3.5u
let idd_ua = charge/2.5u*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
