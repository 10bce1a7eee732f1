* osc.sp  free run of the whole oscillator at the tt trim code
.param code=67
.param ton=50n
.param toff=1
VDD vdd 0 {vdd}
VREFS vref_src 0 0.25
.include $ROOT/benches/wentrim_rig.inc

* transient
* The first cycles after start-up still run about 0.4 % fast while the
* mirror's gates settle, so the period is taken from the fourth rise.
.tran 1n 3.2u 0 1n

.control
set num_threads=1
run
let half = v(vdd)[0]/2
meas tran t_rise1 when v(clk)=$&half rise=4
meas tran t_fall1 when v(clk)=$&half fall=4
meas tran t_rise2 when v(clk)=$&half rise=7
let period_ns = (t_rise2-t_rise1)/3*1e9
let freq_mhz = 1e3/period_ns
let error_pct = (freq_mhz/4-1)*100
let duty_pct = (t_fall1-t_rise1)*1e9/period_ns*100
echo "period_ns = $&period_ns"
echo "freq_mhz = $&freq_mhz"
echo "error_pct = $&error_pct"
echo "duty_pct = $&duty_pct"
.endc
.end
