* ======================================================================
* model_core.inc  V-to-I core loaded by the ramps and comparators
* ======================================================================
* Needs: parameter code (0 to 127), and sources for the charge outputs
* ia and ib and for the reset drivers rsta_src and rstb_src.

VDD   vdd 0 {vdd}

.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* reference, 20 kOhm source, macro decoupling
VREFS vref_src 0 dc 0.25 ac 0
XRREF vref_src vref 0 rppd w=1u l=76.5u b=0
XCDEC vref 0 cap_cmim w=36.5u l=36.5u

* enables, resets and trim through kit cells
VRUNS run_src 0 {vdd}
XBRUN run  run_src vdd 0 sg13g2_buf_1
XIRUN runb run_src vdd 0 sg13g2_inv_1
XBRSA rsta rsta_src vdd 0 sg13g2_buf_1
XBRSB rstb rstb_src vdd 0 sg13g2_buf_1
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

* macro without its latch
* The instances and wire loads repeat those of spice/wentrim.spice and
* must follow it.
XCORE  vdd 0 vref ia ib bg run runb pb pc t0 t1 t2 t3 t4 t5 t6 vtoi
XRAMP  0 ia ib rsta rstb ramp
XCMPA  vdd 0 ia vref cah pb run runb comp
XCMPB  vdd 0 ib vref cbh pb run runb comp
XWIA   ia   0 cparasitic c=40f
XWIB   ib   0 cparasitic c=40f
XWREF  vref 0 cparasitic c=60f
XWPB   pb   0 cparasitic c=80f
XWCAH  cah  0 cparasitic c=10f
XWCBH  cbh  0 cparasitic c=10f
XWBG   bg   0 cparasitic c=10f
XWRSA  rsta 0 cparasitic c=15f
XWRSB  rstb 0 cparasitic c=15f

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The operating point starts near the running state, because at slow the
* core can settle in its self-biased state with no current.
.nodeset v(pb)=0.5
