comp ramp testbench
* ======================================================================
* comp.sp  ramp comparator delay, threshold, current and noise
* ======================================================================

.option method=gear reltol=1e-4 trtol=1

* ----------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------

VDD    vdd    0  {vdd}
VEN    en     0  pwl(0 0 10n 0 10.1n {vdd})
VBG    bg     0  {vdd}
VREFS  vref_src 0 0.25

* ----------------------------------------------------------------------
* Two-phase core at one ramp slope
* ----------------------------------------------------------------------

* Each core is the macro without its V-to-I loop: the real ramp cell,
* both comparators and the latch, with the macro's wire loads. The
* charge currents are bench sources, as the trim sets I_R, so the slope
* is the same at every corner. A first run measures the slope that a
* nominal 4.36 pF gives on the real ramp node, and cal then scales every
* current to the slope asked for. The comparators take their tail bias
* from a copy of the mirror's input branch, which carries 20/19 of a
* charge current as in the macro.

.param cal    = 1
.param cnom   = 4.36p

.subckt core vdd vddc vref_src en bg ia ib cah cbh vref clk slope=2.1
XRREF  vref_src vref 0 rppd w=1u l=76.5u b=0
XCDEC  vref 0 cap_cmim w=36.5u l=36.5u

* mirror input branch
IR     pc     0     {cal*slope*cnom*1e6*20/19}
XM1    x      pb    vdd   vdd  sg13_lv_pmos w=200u l=2u   ng=20 as=60p ad=60p ps=412u pd=412u
XM2    pb     pc    x     x    sg13_lv_pmos w=200u l=0.5u ng=20 as=60p ad=60p ps=412u pd=412u
XRB    pb     pc    0     rppd w=1u l=62u b=0

* charge outputs
* They start with EN. The latch may rest in either state at the DC
* point, and with its reset off an ideal source held on there charged
* the ramp to 4.2 V, which shifted the phase count of the measures. The
* first phase can be A or B, so the clock fall is taken after clk1.
IA     vdd    ia    pwl(0 0 10n 0 10.1n {cal*slope*cnom*1e6})
IB     vdd    ib    pwl(0 0 10n 0 10.1n {cal*slope*cnom*1e6})

XRAMP  0      ia    ib    rsta rstb ramp
XCMPA  vddc   0     ia    vref cah  pb   run  runb comp
XCMPB  vdd    0     ib    vref cbh  pb   run  runb comp
XLAT   vdd    0     en    bg   cah  cbh  rsta rstb clk run runb latch

XWIA   ia     0     cparasitic c=40f
XWIB   ib     0     cparasitic c=40f
XWREF  vref   0     cparasitic c=60f
XWPB   pb     0     cparasitic c=80f
XWCAH  cah    0     cparasitic c=10f
XWCBH  cbh    0     cparasitic c=10f
XWRSA  rsta   0     cparasitic c=15f
XWRSB  rstb   0     cparasitic c=15f
XWRUN  run    0     cparasitic c=30f
XWRUNB runb   0     cparasitic c=30f
XWCLK  clk    0     cparasitic c=20f
.ends core

* slopes of codes 0, 64 and 127 at the trimmed point, in mV/ns
VDDC0    vddc0    0  {vdd}
VDDC64   vddc64   0  {vdd}
VDDC127  vddc127  0  {vdd}
XR0    vdd vddc0   vref_src en bg ia0   ib0   cah0   cbh0   vref0   clk0   core slope=1.7
XR64   vdd vddc64  vref_src en bg ia64  ib64  cah64  cbh64  vref64  clk64  core slope=2.1
XR127  vdd vddc127 vref_src en bg ia127 ib127 cah127 cbh127 vref127 clk127 core slope=2.6

* ----------------------------------------------------------------------
* Noise copy
* ----------------------------------------------------------------------

* A very slow bench loop holds the third stage at VDD/2 for the .noise
* operating point. Its corner lies far below 1 kHz, so it does not shape
* the noise band. The loop resistor is kept at 1 MOhm because the input
* pair's gate leakage through 1 GOhm moves the point off balance. The
* loop gain is 1 V/V because the third stage settles the input trip
* offset divided by that gain away from VDD/2, and at 0.02 V/V a 10 mV
* offset put it at the rail, where its gain collapses.
IRN    pcn    0     {cal*2.1*cnom*1e6*20/19}
XPN1   xn     pbn   vdd   vdd  sg13_lv_pmos w=200u l=2u   ng=20 as=60p ad=60p ps=412u pd=412u
XPN2   pbn    pcn   xn    xn   sg13_lv_pmos w=200u l=0.5u ng=20 as=60p ad=60p ps=412u pd=412u
XRBN   pbn    pcn   0     rppd w=1u l=62u b=0
XRVN   vref_src inmn 0    rppd w=1u l=76.5u b=0
XCVN   inmn   0     cap_cmim w=36.5u l=36.5u
BBAL   balance 0    v = 0.25 - 1*(v(xn.third) - {vdd/2})
RBAL   balance hold 1e6 noisy=0
CBAL   hold   0     1
VNI    inpn   hold  dc 0 ac 1
XN     vdd    0     inpn  inmn outn pbn vdd  0     comp
Xwn    outn   0     cparasitic c=10f

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set num_threads=1

* slope calibration on the ramp that the delay is measured on, in two
* passes because the node's capacitance moves by about 1 % with the
* current
tran 0.1n 560n
meas tran lowcal   when v(ia64)=0.1           rise=2
meas tran highcal  when v(ia64)=0.2           rise=2
let scale = 2.1*(highcal - lowcal)/1e-7
set first_scale = "$&scale"
alterparam cal = $first_scale
reset
tran 0.1n 560n
meas tran lowcal   when v(ia64)=0.1           rise=2
meas tran highcal  when v(ia64)=0.2           rise=2
let scale = $first_scale*2.1*(highcal - lowcal)/1e-7
set slope_scale = "$&scale"
alterparam cal = $slope_scale
reset

* second ramp of phase A, after one whole period
tran 0.1n 560n
let vhalf = v(vdd)[0]/2
meas tran cross0   when v(ia0)=v(vref0)       rise=2
meas tran edge0    when v(cah0)=$&vhalf       rise=2
meas tran cross64  when v(ia64)=v(vref64)     rise=2
meas tran edge64   when v(cah64)=$&vhalf      rise=2
meas tran cross127 when v(ia127)=v(vref127)   rise=2
meas tran edge127  when v(cah127)=$&vhalf     rise=2
meas tran low0     when v(ia0)=0.1            rise=2
meas tran high0    when v(ia0)=0.2            rise=2
meas tran low64    when v(ia64)=0.1           rise=2
meas tran high64   when v(ia64)=0.2           rise=2
meas tran low127   when v(ia127)=0.1          rise=2
meas tran high127  when v(ia127)=0.2          rise=2
meas tran ramp64   find v(ia64)   at=edge64
meas tran ref64    find v(vref64) at=edge64
meas tran clk1     when v(clk64)=$&vhalf      rise=1
meas tran clk2     when v(clk64)=$&vhalf      rise=2
meas tran clkf     when v(clk64)=$&vhalf      fall=1 td=$&clk1
meas tran ivdd64   avg i(VDDC64) from=clk1 to=clk2
let delay_code0_ns   = (edge0 - cross0)*1e9
let delay_code64_ns  = (edge64 - cross64)*1e9
let delay_code127_ns = (edge127 - cross127)*1e9
let slope_code0      = 1e-7/(high0 - low0)
let slope_code64     = 1e-7/(high64 - low64)
let slope_code127    = 1e-7/(high127 - low127)
let threshold_mv     = (ramp64 - ref64)*1e3
let period_ns        = (clk2 - clk1)*1e9
let duty_pct         = (clkf - clk1)/(clk2 - clk1)*100
let idd_ua           = -ivdd64*1e6
echo "delay_code0_ns = $&delay_code0_ns"
echo "delay_code64_ns = $&delay_code64_ns"
echo "delay_code127_ns = $&delay_code127_ns"
echo "slope_code0_mv_ns = $&slope_code0"
echo "slope_code64_mv_ns = $&slope_code64"
echo "slope_code127_mv_ns = $&slope_code127"
echo "threshold_mv = $&threshold_mv"
echo "period_ns = $&period_ns"
echo "duty_pct = $&duty_pct"
echo "slope_scale = $slope_scale"
echo "idd_ua = $&idd_ua"

* input-referred noise, third-stage output integrated from 1 kHz to 10 GHz
noise v(xn.third) VNI dec 20 1k 10g
setplot previous
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
set low_gain = "$&gain"
setplot next
let noise_uv = onoise_total/$low_gain*1e6
echo "noise_uv = $&noise_uv"
.endc

.end
