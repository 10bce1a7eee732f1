comp ramp testbench
* ======================================================================
* comp.sp  ramp comparator delay, supply current and noise
* ======================================================================

.option method=gear reltol=1e-4 trtol=1

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------

VDD    vdd    0  {vdd}
VRUN   run    0  {vdd}
VRUNB  runb   0  0
VREF   vref   0  0.25

* reset edge through a bench buffer
VRST   rstin  0  pulse(0 {vdd} 0 100p 100p 5n 250n)
XB1    rstb   rstin vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u  pd=8.6u
XB2    rstb   rstin 0   0   sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u  pd=4.6u
XB3    rst    rstb  vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u
XB4    rst    rstb  0   0   sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u

* ----------------------------------------------------------------------
* Ramp, reference and comparator at one trim code
* ----------------------------------------------------------------------

.subckt ramp_copy vdd vddc run runb vref rst inp inm out pb pc
+ rset=231u

* mirror input branch stand-in, bench only
XP1    x      pb    vdd   vdd  sg13_lv_pmos w=100u l=1u   ng=10 as=30p ad=30p ps=206u pd=206u
XP2    pb     pc    x     vdd  sg13_lv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=206u pd=206u
XRB    pb     pc    0     rppd w=1u l=58u    b=0
XRS    pc     0     0     rppd w=1u l={rset} b=0

* ramp
XPR    source pb    vdd   vdd  sg13_lv_pmos w=100u l=1u   ng=10 as=30p ad=30p ps=206u pd=206u
XPC    inp    pc    source vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=206u pd=206u
XCR    inp    0     cap_cmim w=57.7u l=57.7u
XSW    inp    rst   0     0    sg13_lv_nmos w=10u  l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u

* filtered reference
XRV    vref   inm   0     rppd w=1u l=77.3u b=0
XCV    inm    0     cap_cmim w=36.5u l=36.5u

XC     vddc   0     inp   inm  out  pb  run  runb  comp
Xw     out    0     cparasitic c=10f
.ends ramp_copy

* codes 0, 64 and 127 (the stand-in resistor sets I_R)
VDDC0    vddc0    0  {vdd}
VDDC64   vddc64   0  {vdd}
VDDC127  vddc127  0  {vdd}
XR0    vdd vddc0   run runb vref rst inp0   inm0   out0   pb0   pc0   ramp_copy rset=308u
XR64   vdd vddc64  run runb vref rst inp64  inm64  out64  pb64  pc64  ramp_copy rset=231u
XR127  vdd vddc127 run runb vref rst inp127 inm127 out127 pb127 pc127 ramp_copy rset=176u

* ----------------------------------------------------------------------
* Noise copy
* ----------------------------------------------------------------------

* A very slow bench loop holds the third stage at VDD/2 for the .noise
* operating point. Its corner lies far below 1 kHz, so it does not shape
* the noise band.
XPN1   xn     pbn   vdd   vdd  sg13_lv_pmos w=100u l=1u   ng=10 as=30p ad=30p ps=206u pd=206u
XPN2   pbn    pcn   xn    vdd  sg13_lv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=206u pd=206u
XRBN   pbn    pcn   0     rppd w=1u l=58u    b=0
XRSN   pcn    0     0     rppd w=1u l=231u  b=0
XRVN   vref   inmn  0     rppd w=1u l=77.3u  b=0
XCVN   inmn   0     cap_cmim w=36.5u l=36.5u
BBAL   balance 0    v = 0.25 - 0.02*(v(xn.third) - {vdd/2})
RBAL   balance hold 1e9 noisy=0
CBAL   hold   0     1
VNI    inpn   hold  dc 0 ac 1
XN     vdd    0     inpn  inmn outn pbn run  runb  comp
Xwn    outn   0     cparasitic c=10f

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1

* delay after the second ramp, which follows one reset and recovery
tran 50p 500n
let vhalf = v(vdd)[0]/2
meas tran cross0   when v(inp0)=v(inm0)       rise=2
meas tran edge0    when v(out0)=$&vhalf       rise=2
meas tran cross64  when v(inp64)=v(inm64)     rise=2
meas tran edge64   when v(out64)=$&vhalf      rise=2
meas tran cross127 when v(inp127)=v(inm127)   rise=2
meas tran edge127  when v(out127)=$&vhalf     rise=2
meas tran low0     when v(inp0)=0.1           rise=2
meas tran high0    when v(inp0)=0.2           rise=2
meas tran low64    when v(inp64)=0.1          rise=2
meas tran high64   when v(inp64)=0.2          rise=2
meas tran low127   when v(inp127)=0.1         rise=2
meas tran high127  when v(inp127)=0.2         rise=2
meas tran ivdd64   avg i(VDDC64) from=5n to=255n
let delay_code0_ns   = (edge0 - cross0)*1e9
let delay_code64_ns  = (edge64 - cross64)*1e9
let delay_code127_ns = (edge127 - cross127)*1e9
let slope_code0      = 1e-7/(high0 - low0)
let slope_code64     = 1e-7/(high64 - low64)
let slope_code127    = 1e-7/(high127 - low127)
let idd_ua           = -ivdd64*1e6
echo "delay_code0_ns = $&delay_code0_ns"
echo "delay_code64_ns = $&delay_code64_ns"
echo "delay_code127_ns = $&delay_code127_ns"
echo "slope_code0_mv_ns = $&slope_code0"
echo "slope_code64_mv_ns = $&slope_code64"
echo "slope_code127_mv_ns = $&slope_code127"
echo "idd_ua = $&idd_ua"

* input-referred noise, third-stage output integrated from 1 kHz to 10 GHz
noise v(xn.third) VNI dec 20 1k 10g
setplot noise1
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
setplot noise2
let noise_uv = onoise_total/noise1.gain*1e6
echo "noise_uv = $&noise_uv"
.endc

.end
