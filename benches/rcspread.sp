* rcspread.sp  R x C of the trim resistor and timing capacitor
VDD vdd 0 {vdd}
VR  vr 0 0.25
VT05 t05 0 0
VT6  t6 0 0
XDAC vr 0 vdd t05 t05 t05 t05 t05 t05 t6 rdac
VCA  ca 0 dc 0 ac 1
XRAMP 0 ca cb 0 0 ramp

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let resistance = -0.25/i(vr)
set low_code = "$&resistance"
alter vt05 dc = $supply
alter vt6 dc = $supply
op
let resistance = -0.25/i(vr)
set high_code = "$&resistance"
ac lin 1 1meg 1meg
let capacitance = real(mag(i(vca))/(2*pi*1e6))
let c_ramp_pf = capacitance*1e12
let r_code0_kohm = $low_code/1e3
let r_code127_kohm = $high_code/1e3
let rc_code0_ns = $low_code*capacitance*1e9
let rc_code127_ns = $high_code*capacitance*1e9
echo "c_ramp_pf = $&c_ramp_pf"
echo "r_code0_kohm = $&r_code0_kohm"
echo "r_code127_kohm = $&r_code127_kohm"
echo "rc_code0_ns = $&rc_code0_ns"
echo "rc_code127_ns = $&rc_code127_ns"
.endc
.end
