* ======================================================================
* wentrim_rig.inc  bench sources and loads around the macro
* ======================================================================
* Needs: nodes vdd and vref_src, parameters code (0 to 127), ton and
* toff (enable rise and fall times).

.include $ROOT/spice/wentrim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* reference, 20 kOhm source
XRREF vref_src vref 0 rppd w=1u l=76.5u b=0

* enable and trim through kit buffers
VENS  en_src 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd} {toff} {vdd} {toff+0.1n} 0)
XBEN  en   en_src vdd 0 sg13g2_buf_1
VT0S  t0_src 0 {b0*vdd}
VT1S  t1_src 0 {b1*vdd}
VT2S  t2_src 0 {b2*vdd}
VT3S  t3_src 0 {b3*vdd}
VT4S  t4_src 0 {b4*vdd}
VT5S  t5_src 0 {b5*vdd}
VT6S  t6_src 0 {b6*vdd}
XBT0  t0 t0_src vdd 0 sg13g2_buf_1
XBT1  t1 t1_src vdd 0 sg13g2_buf_1
XBT2  t2 t2_src vdd 0 sg13g2_buf_1
XBT3  t3 t3_src vdd 0 sg13g2_buf_1
XBT4  t4 t4_src vdd 0 sg13g2_buf_1
XBT5  t5 t5_src vdd 0 sg13g2_buf_1
XBT6  t6 t6_src vdd 0 sg13g2_buf_1

* macro, with its own supply ammeter
VIDD  vdd vdd_macro 0
XDUT  vdd_macro 0 vref en t0 t1 t2 t3 t4 t5 t6 clk wentrim

* clock load
XBCLK clk_out clk vdd 0 sg13g2_buf_4
XWCLK clk 0 cparasitic c=20f
* Tighter truncation control: with the default trtol about one transient
* in four stopped on a too-small timestep at the VREF node.
.option method=gear reltol=1e-4 trtol=1
