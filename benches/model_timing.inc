* ======================================================================
* model_timing.inc  ramp, comparators and latch at one charge current
* ======================================================================
* Each phase core is the macro without its V-to-I core: the ramp cell,
* both comparators and the latch with the macro's wire loads. The charge
* currents are bench sources, and the comparators take their tail bias
* from a copy of the mirror's input branch at 20/19 of a charge current,
* as in the macro.

VDD    vdd      0  {vdd}
VEN    en       0  pwl(0 0 10n 0 10.1n {vdd})
VBG    bg       0  {vdd}
VREFS  vref_src 0  0.25

.subckt phase_core vdd vref_src en bg ia ib cah cbh rsta rstb vref clk charge=10u
XRREF  vref_src vref 0 rppd w=1u l=76.5u b=0
XCDEC  vref 0 cap_cmim w=36.5u l=36.5u

* mirror input branch
* The bias current rises over the first 2 ns. Started at full current,
* the operating point at slow ran into NaN at the 20 kOhm VREF source.
IR     pc     0     pwl(0 0 2n {charge*20/19})
XM1    x      pb    vdd   vdd  sg13_lv_pmos w=200u l=2u   ng=20 as=60p ad=60p ps=412u pd=412u
XM2    pb     pc    x     x    sg13_lv_pmos w=200u l=0.5u ng=20 as=60p ad=60p ps=412u pd=412u
XRB    pb     pc    0     rppd w=1u l=62u b=0

* charge outputs, on with EN
IA     vdd    ia    pwl(0 0 10n 0 10.1n {charge})
IB     vdd    ib    pwl(0 0 10n 0 10.1n {charge})

XRAMP  0      ia    ib    rsta rstb ramp
XCMPA  vdd    0     ia    vref cah  pb   run  runb comp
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
.ends phase_core

.option method=gear reltol=1e-4 trtol=1
