* powerup.sp  self-biased start after a 10 us supply ramp, enable high
.param code=66
.param ton=1n
.param toff=1
VDD vdd 0 pwl(0 0 10u {vdd})
VREFS vref_src 0 0.25
.include $ROOT/benches/wentrim_rig.inc

* transient
.tran 1n 12.5u 0 1n

.control
set num_threads=1
run
let top = v(vdd)[length(v(vdd))-1]
let high = top*0.9
meas tran t_edge when v(clk)=$&high rise=1 from=10u
let first_edge_us = t_edge*1e6-10
echo "first_edge_us = $&first_edge_us"
.endc
.end
