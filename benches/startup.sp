* startup.sp  first full-swing clock edge after enable
.param code=66
.param ton=100n
.param toff=1
VDD vdd 0 {vdd}
VREFS vref_src 0 0.25
.include $ROOT/benches/wentrim_rig.inc

* transient
.tran 1n 2.5u 0 1n

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let high = v(vdd)[0]*0.9
meas tran t_enable when v(en)=$&half rise=1
meas tran t_edge when v(clk)=$&high rise=1
let first_edge_us = (t_edge-t_enable)*1e6
echo "first_edge_us = $&first_edge_us"
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(en) v(clk) v(xdut.ia) v(xdut.ib)
.endc
.end
